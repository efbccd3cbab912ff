# layout_lib.tcl -- procs every cell's Magic layout script uses (sourced inside Magic, sky130A tech).
#
# Floorplan every cell follows: two rows of kit-generated devices (sky130::*_01v8 gencells) facing
# a met2 routing channel between them. The bottom row stands on its supply rail (gate contacts
# on top, towards the channel); the top row hangs from its rail (gate contacts below, towards the
# channel). Within a row, devices form groups on the substrate or in an n-well; supply stripes run
# to the row's own rail (substrate-tap guard ring and p-tap strips = VSS, n-tap strips = VDD), every
# other stripe and every gate strap reaches its net's met2 track in the channel on a met1 riser.
# A net used by one row only gets a track next to that row, so its risers are short.
# lay::check_columns proves that no two risers of different nets come closer than met1 spacing.
#
# All coordinates are Magic internal units (sky130A: 1 unit = 0.005 um), snap internal.

namespace eval lay {
    variable dev      ;# dev(<inst>,...) geometry of placed devices
    variable insts {}
    variable taps  {}  ;# list of {net x} taps onto tracks
    variable cols  {}  ;# every riser drawn: {net x ylo yhi}
    # design-rule derived dimensions (internal units)
    variable M1W 46        ;# met1 riser width (0.23 um, = kit stripe width)
    variable V1 52         ;# via1 drawn size in Magic (0.26 um incl. metal)
    variable TRW 28        ;# met2 track width (0.14 um, minimum: least area capacitance)
    variable TRP 84        ;# met2 track pitch (0.42 um: 0.26 pad + 0.14 space + slack)
    variable STRIP_HALF 41 ;# tap strip: diffusion half-height (0.205 um)
    variable trackw        ;# trackw(<net>): a wider track than TRW (a net carrying DC current)
    variable GAP 60        ;# between the drawn extents of neighbouring devices (diff.3 0.27 um)
    variable GAPW 300      ;# between a substrate group and an n-well group; the well edge sits midway
}

proc lay::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Read the geometry the kit generator drew: finger stripes (diffusion contacts), gate
# contacts, diffusion extent. Parsed from the written .mag of the generated cell.
proc lay::read_devcell {cellname dir} {
    set f [open [file join $dir $cellname.mag]]
    set layer ""
    set stripes {}; set pcs {}; set gy {}; set bx {}; set by {}; set ex {}; set ey {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$layer ne "checkpaint"} { lappend bx $x1 $x2; lappend by $y1 $y2 }
        # the device's own extent: a pfet's cell also draws an n-well around it, which merges
        # with the group's well and sets no spacing to the next device
        if {$layer ni {checkpaint nwell}} { lappend ex $x1 $x2; lappend ey $y1 $y2 }
        switch -- $layer {
            viali    { if {$y2 - $y1 > 40} { lappend stripes [list [expr {($x1+$x2)/2}] $y1 $y2] } }
            polycont { lappend pcs [list $x1 $y1 $x2 $y2] }
            nmos - pmos { lappend gy $y1 $y2 }
        }
    }
    close $f
    return [list [lsort -integer -index 0 $stripes] $pcs [tcl::mathfunc::min {*}$gy] [tcl::mathfunc::max {*}$gy] \
                [tcl::mathfunc::min {*}$bx] [tcl::mathfunc::min {*}$by]  [tcl::mathfunc::min {*}$ex] [tcl::mathfunc::min {*}$ey] [tcl::mathfunc::max {*}$ex] [tcl::mathfunc::max {*}$ey]]
}

# Place device <inst> in row b (bottom: diffusion bottom at yref, gate contacts above it) or t
# (top: diffusion top at yref, gate contacts below it), its leftmost drawn shape (strap and via
# pads included) at x0. stripenets: one net per diffusion stripe, left to right. side: where the
# gate strap goes, r (right of the last stripe) or l (left of the first): mirror partners are
# drawn with opposite sides, so both see the same neighbours. Only records the geometry: the
# strap and risers are drawn by lay::route, after every move. Returns the rightmost drawn x.
proc lay::place {inst model w l nf row x0 yref gate stripenets workdir {side r}} {
    variable dev; variable insts
    if {[llength $stripenets] != $nf + 1} { error "layout: $inst has nf=$nf but [llength $stripenets] stripe nets" }
    if {$side ni {r l}} { error "layout: $inst: gate strap side '$side' is not r or l" }
    if {$row ni {b t}} { error "layout: $inst: row '$row' is not b or t" }
    box values $x0 0 $x0 0
    set tc [expr {$row eq "b"}]
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf guard 0 \
        topc $tc botc [expr {!$tc}] viagate 0 full_metal 1 viasrc 100 viadrn 100
    set cd [instance list celldef $inst]
    pushbox; select cell $inst; set bb [box values]; popbox
    # write the new child so its geometry can be read back
    set here [pwd]; cd $workdir; writeall force $cd; cd $here
    lassign [read_devcell $cd $workdir] stripes pcs dylo dyhi cx0 cy0 ex0 ey0 ex1 ey1
    # placed coordinates = cell coordinates + (ox, oy)
    set ox [expr {[lindex $bb 0] - $cx0}]
    set oy [expr {[lindex $bb 1] - $cy0}]
    set xs [lmap s $stripes {expr {$ox + [lindex $s 0]}}]
    # gate strap: mcon (34 wide) 62 units beyond the outer stripe's centre; its riser at gx
    set xm [expr {$side eq "r" ? [lindex $xs end] + 62 : [lindex $xs 0] - 62 - 34}]
    set gx [expr {$xm + 17}]
    # drawn extent: the device, the strap and every via pad (met2 pad half-width 32)
    set xmin [tcl::mathfunc::min [expr {$ox + $ex0}] $xm [expr {$gx - 32}] [expr {[lindex $xs 0] - 32}]]
    set xmax [tcl::mathfunc::max [expr {$ox + $ex1}] [expr {$xm + 34}] [expr {$gx + 32}] [expr {[lindex $xs end] + 32}]]
    set dx [expr {$x0 - $xmin}]
    set dy [expr {$row eq "b" ? $yref - ($oy + $dylo) : $yref - ($oy + $dyhi)}]
    select cell $inst
    if {$dy != 0} { move n $dy }
    if {$dx != 0} { move e $dx }
    select clear
    set ox [expr {$ox + $dx}]; set oy [expr {$oy + $dy}]
    set dev($inst,row) $row
    set dev($inst,side) $side
    set dev($inst,gate) $gate
    set dev($inst,stripes) {}
    foreach s $stripes n $stripenets {
        lassign $s xc y1 y2
        lappend dev($inst,stripes) [list [expr {$ox+$xc}] [expr {$oy+$y1-12}] [expr {$oy+$y2+12}] $n]
    }
    set dev($inst,pcs) [lmap p $pcs { lassign $p a b c d; list [expr {$ox+$a}] [expr {$oy+$b}] [expr {$ox+$c}] [expr {$oy+$d}] }]
    set dev($inst,xm) [expr {$xm + $dx}]
    set dev($inst,ymid) [expr {$oy + ($dylo + $dyhi) / 2}]
    set dev($inst,xmin) $x0
    set dev($inst,xmax) [expr {$xmax + $dx}]
    set dev($inst,ylo) [expr {$oy + $ey0}]
    set dev($inst,yhi) [expr {$oy + $ey1}]
    lappend insts $inst
    return $dev($inst,xmax)
}

# Shift a placed device (and its recorded geometry) by dx, dy.
proc lay::shift {inst dx dy} {
    variable dev
    select cell $inst
    if {$dy != 0} { move n $dy }
    if {$dx != 0} { move e $dx }
    select clear
    set dev($inst,stripes) [lmap s $dev($inst,stripes) { lassign $s x a b n; list [expr {$x+$dx}] [expr {$a+$dy}] [expr {$b+$dy}] $n }]
    set dev($inst,pcs) [lmap p $dev($inst,pcs) { lassign $p a b c d; list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}] }]
    foreach k {xm xmin xmax} { incr dev($inst,$k) $dx }
    foreach k {ymid ylo yhi} { incr dev($inst,$k) $dy }
}

# Place a row: a list of groups {kind {inst model w l nf side gate {stripe nets} ...}}, kind sub
# or well, left to right from x0, GAP between devices and GAPW between groups of different kinds.
# Returns the groups as placed, {kind {inst ...}} each; lay::span gives a group's extent wherever
# its devices have moved since.
proc lay::place_row {groups row x0 yref workdir} {
    variable GAP; variable GAPW
    set placed {}
    set x $x0
    set prev ""
    foreach grp $groups {
        lassign $grp kind devs
        if {$kind ni {sub well}} { error "layout: group kind '$kind' is not sub or well" }
        if {$prev ne ""} { set x [expr {$x + ($prev eq $kind ? $GAP : $GAPW)}] }
        set members {}
        foreach {i m w l nf sd g s} $devs {
            if {[llength $members]} { set x [expr {$x + $GAP}] }
            set x [place $i $m $w $l $nf $row $x $yref $g $s $workdir $sd]
            lappend members $i
        }
        lappend placed [list $kind $members]
        set prev $kind
    }
    return $placed
}

# Drawn extent {x1 x2} of a set of placed devices (a group, a row)
proc lay::span {insts} {
    variable dev
    return [list [tcl::mathfunc::min {*}[lmap i $insts {set dev($i,xmin)}]] [tcl::mathfunc::max {*}[lmap i $insts {set dev($i,xmax)}]]]
}

# Move the devices of left by -5 and those of right by +5 units at a time until the risers of the
# devices in check meet no other net's (lay::plan, lay::conflicts); more than limit units apart
# is an error naming what. Returns how far each side moved.
proc lay::spread {left right check limit what rail_list ytrack_list {pairs {}}} {
    set d 0
    while {[llength [conflicts [plan $rail_list $ytrack_list $pairs $check]]]} {
        foreach i $left { shift $i -5 0 }
        foreach i $right { shift $i 5 0 }
        incr d 5
        if {$d > $limit} { error "layout: $what" }
    }
    return $d
}

# Tap strip (diffusion + licon + li + mcon + met1) on a horizontal (y1 = y2) or vertical (x1 = x2)
# centre line. Per layer: half-width across the strip, extension beyond its ends (li passes the
# contact by 0.08 um along the strip, li.5).
proc lay::tap_strip {type x1 y1 x2 y2} {
    variable STRIP_HALF
    set df [expr {$type eq "psub" ? "psubdiff" : "nsubdiff"}]
    set ct [expr {$type eq "psub" ? "psubdiffcont" : "nsubdiffcont"}]
    foreach {layer across along} [list $df $STRIP_HALF $STRIP_HALF $ct 17 17 locali 25 33 mcon 17 17 metal1 29 29] {
        if {$y1 == $y2} { set ex $along; set ey $across } else { set ex $across; set ey $along }
        paint_box $layer [expr {$x1-$ex}] [expr {$y1-$ey}] [expr {$x2+$ex}] [expr {$y2+$ey}]
    }
}

# Guard ring of substrate taps (centre line rectangle) = VSS
proc lay::guard_ring {x1 y1 x2 y2} {
    tap_strip psub $x1 $y1 $x2 $y1
    tap_strip psub $x1 $y2 $x2 $y2
    tap_strip psub $x1 $y1 $x1 $y2
    tap_strip psub $x2 $y1 $x2 $y2
}

proc lay::via1 {xc yc} {
    variable V1
    set h [expr {$V1/2}]
    paint_box via1 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
    # met1 must pass the via by 0.03 um on one side pair (via.5a): a pad, not the narrower riser
    paint_box metal1 [expr {$xc-$h}] [expr {$yc-$h-6}] [expr {$xc+$h}] [expr {$yc+$h+6}]
    # and met2 likewise along the (narrower) track
    paint_box metal2 [expr {$xc-$h-6}] [expr {$yc-$h}] [expr {$xc+$h+6}] [expr {$yc+$h}]
}

# met1 riser of net at x from ylo to yhi (width M1W), recorded for lay::check_columns
proc lay::riser {net x ylo yhi} {
    variable M1W; variable cols
    set hw [expr {$M1W/2}]
    paint_box metal1 [expr {$x-$hw}] $ylo [expr {$x+$hw}] $yhi
    lappend cols [list $net $x [expr {min($ylo,$yhi)}] [expr {max($ylo,$yhi)}]]
}

# Gate contacts of a device: those next to the channel (near) and those on the far side
proc lay::gate_contacts {i} {
    variable dev
    set near {}; set far {}
    foreach p $dev($i,pcs) {
        set above [expr {[lindex $p 1] > $dev($i,ymid)}]
        if {$above == ($dev($i,row) eq "b")} { lappend near $p } else { lappend far $p }
    }
    if {![llength $near]} { error "layout: $i has no gate contact on the channel side" }
    return [list $near $far]
}
# the y where a device's gate riser starts (the near contacts' edge, met1 past the mcon)
proc lay::gate_y {i} {
    lassign [lindex [gate_contacts $i] 0 0] - py1 - py2
    return [expr {$::lay::dev($i,row) eq "b" ? $py1 - 12 : $py2 + 12}]
}

# Gate strap of a device: an li bar through the gate contacts next to the channel, out past the
# outer stripe to an mcon at xm. At L = 0.15 um the kit alternates gate contacts on both sides of
# the fingers (their poly pads do not fit side by side): a second li bar joins the far ones, and an
# li strap at xm ties the two bars.
proc lay::strap {i} {
    variable dev
    set xm $dev($i,xm)
    lassign [gate_contacts $i] near far
    lassign [lindex $near 0] - py1 - py2
    set xs [concat [lmap p $near {lindex $p 0}] [lmap p $near {lindex $p 2}] $xm [expr {$xm+34}]]
    paint_box locali [tcl::mathfunc::min {*}$xs] $py1 [tcl::mathfunc::max {*}$xs] $py2
    paint_box mcon $xm $py1 [expr {$xm+34}] $py2
    if {[llength $far]} {
        lassign [lindex $far 0] - fy1 - fy2
        set xs [concat [lmap p $far {lindex $p 0}] [lmap p $far {lindex $p 2}] $xm [expr {$xm+34}]]
        paint_box locali [tcl::mathfunc::min {*}$xs] $fy1 [tcl::mathfunc::max {*}$xs] $fy2
        paint_box locali $xm [expr {min($fy1,$py1)}] [expr {$xm+34}] [expr {max($fy2,$py2)}]
    }
}

# The risers route would draw, as {net x ylo yhi}: supply stripes run to their row's rail
# (rail(<row>,<net>): the rail edge facing the row); every other stripe and every gate strap
# reaches its net's track ytrack(net). A pair's two nets reach the farther of their two tracks
# (bottom row: the higher, top row: the lower), so each net's risers are as long as its
# partner's and pass the same tracks. Draws nothing: a script can try placements with it.
proc lay::plan {rail_list ytrack_list {pairs {}} {only {}}} {
    variable dev; variable insts
    array set rail $rail_list
    array set ytrack $ytrack_list
    foreach n [array names ytrack] { set yb($n) [set yt($n) $ytrack($n)] }
    foreach {a b} $pairs {
        set yb($a) [set yb($b) [expr {max($ytrack($a), $ytrack($b))}]]
        set yt($a) [set yt($b) [expr {min($ytrack($a), $ytrack($b))}]]
    }
    set out {}
    foreach i [expr {[llength $only] ? $only : $insts}] {
        set row $dev($i,row)
        foreach s $dev($i,stripes) {
            lassign $s xc y1 y2 net
            if {[info exists rail($row,$net)]} {
                lappend out [expr {$row eq "b" ? [list $net $xc $rail($row,$net) $y2 rail] : [list $net $xc $y1 $rail($row,$net) rail]}]
                continue
            }
            if {![info exists ytrack($net)]} { error "layout: no track for net $net ($i)" }
            lappend out [expr {$row eq "b" ? [list $net $xc $y1 [expr {$yb($net)+26}] track] : [list $net $xc [expr {$yt($net)-26}] $y2 track]}]
        }
        set net $dev($i,gate)
        if {![info exists ytrack($net)]} { error "layout: no track for gate net $net ($i)" }
        set gy [gate_y $i]
        set gx [expr {$dev($i,xm) + 17}]
        lappend out [expr {$row eq "b" ? [list $net $gx $gy [expr {$yb($net)+26}] track] : [list $net $gx [expr {$yt($net)-26}] $gy track]}]
    }
    return $out
}

proc lay::route {rail_list ytrack_list {pairs {}}} {
    variable insts; variable taps
    array set ytrack $ytrack_list
    foreach i $insts { strap $i }
    foreach r [plan $rail_list $ytrack_list $pairs] {
        lassign $r net x lo hi kind
        riser $net $x $lo $hi
        if {$kind eq "track"} {
            via1 $x $ytrack($net)
            lappend taps [list $net $x]
        }
    }
}

# Pairs of risers {net x ylo yhi} of different nets closer than met1 spacing (0.14 um = 28): a
# riser (46 wide) beside another net's riser or via pad (52 wide, 6 past the riser's end) needs
# 77 between centres where their heights overlap. Two rows share x columns, so the channel's
# one-net-per-column rule alone cannot promise it.
proc lay::conflicts {risers} {
    set n [llength $risers]
    set out {}
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $risers $a] na xa la ha
        for {set b [expr {$a+1}]} {$b < $n} {incr b} {
            lassign [lindex $risers $b] nb xb lb hb
            if {$na eq $nb || abs($xa - $xb) >= 23 + 28 + 26} continue
            if {$la - 6 < $hb + 6 + 28 && $lb - 6 < $ha + 6 + 28} {
                lappend out "riser of $na at x=$xa (y $la..$ha) too close to riser of $nb at x=$xb (y $lb..$hb)"
            }
        }
    }
    return $out
}
proc lay::check_columns {} {
    variable cols
    set c [conflicts $cols]
    if {[llength $c]} { error "layout: [lindex $c 0]" }
}

# Draw each met2 track from its leftmost to its rightmost tap, also reaching the point
# xend(net) where one is given (a pin or a landing on the guard ring). Tracks of a pair get
# equal lengths: mirror partners (mirror: a list of pairs, e.g. dn dp, about the cell's centre
# line xc) span mirror images of the union of their spans; two self-symmetric nets (same: e.g.
# the two inputs of an ABBA pair) span the union of their spans.
proc lay::tracks {ytrack_list {xend_list {}} {mirror {}} {same {}} {xc 0}} {
    variable taps; variable TRW
    array set ytrack $ytrack_list
    array set xend $xend_list
    foreach net [array names ytrack] {
        set xs [lmap t $taps {if {[lindex $t 0] eq $net} {lindex $t 1} else continue}]
        if {[info exists xend($net)]} { lappend xs $xend($net) }
        if {[llength $xs] < 2} { error "layout: net $net has [llength $xs] tap(s): a track needs two ends" }
        # two vias of one net close together: fill the notch between their met2 pads
        set xs [lsort -integer $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 64 + 28} { paint_box metal2 [expr {$a-32}] [expr {$ytrack($net)-26}] [expr {$b+32}] [expr {$ytrack($net)+26}] }
        }
        set x1($net) [expr {[tcl::mathfunc::min {*}$xs]-40}]
        set x2($net) [expr {[tcl::mathfunc::max {*}$xs]+40}]
    }
    foreach {a b} $mirror {
        set u1 [expr {min($x1($a), 2*$xc - $x2($b))}]
        set u2 [expr {max($x2($a), 2*$xc - $x1($b))}]
        set x1($a) $u1; set x2($a) $u2
        set x1($b) [expr {2*$xc - $u2}]; set x2($b) [expr {2*$xc - $u1}]
    }
    foreach {a b} $same {
        set x1($a) [set x1($b) [expr {min($x1($a), $x1($b))}]]
        set x2($a) [set x2($b) [expr {max($x2($a), $x2($b))}]]
    }
    # two nets in one slot must stay met2 spacing (0.14 um) apart, pads included
    set nets [lsort [array names ytrack]]
    foreach a $nets {
        foreach b $nets {
            if {[string compare $a $b] >= 0 || $ytrack($a) != $ytrack($b)} continue
            if {$x1($a) < $x2($b) + 28 && $x1($b) < $x2($a) + 28} {
                error "layout: tracks of $a ($x1($a)..$x2($a)) and $b ($x1($b)..$x2($b)) share a slot and meet"
            }
        }
    }
    foreach net [array names ytrack] {
        set h [expr {[width $net] / 2}]
        paint_box metal2 $x1($net) [expr {$ytrack($net)-$h}] $x2($net) [expr {$ytrack($net)+$h}]
        # name internal nets too: extracted netlists then read like the schematic
        if {![info exists xend($net)]} {
            box values [expr {$x1($net)+20}] [expr {$ytrack($net)-10}] [expr {$x1($net)+40}] [expr {$ytrack($net)+10}]
            label $net c metal2
        }
    }
}

# Grounded met2 shield track between x1 and x2 (guard-ring centre lines), landed on the ring
# at both ends: keeps differential pairs' tracks from coupling to other signals.
proc lay::shield {y x1 x2} {
    variable TRW
    set h [expr {$TRW/2}]
    paint_box metal2 [expr {$x1-40}] [expr {$y-$h}] [expr {$x2+40}] [expr {$y+$h}]
    via1 $x1 $y
    via1 $x2 $y
}

# Label + port on a layer at a point; call in subckt pin order (port make numbers in call order).
proc lay::pin {name layer x y} {
    box values [expr {$x-10}] [expr {$y-10}] [expr {$x+10}] [expr {$y+10}]
    label $name c $layer
    port make
}

# Track width of a net: TRW unless the cell gives trackw(<net>)
proc lay::width {net} {
    variable trackw; variable TRW
    return [expr {[info exists trackw($net)] ? $trackw($net) : $TRW}]
}

# Centre lines of a channel: a list of slots, bottom to top, starting at y0: a net, "|" (a
# grounded shield track) or "a/b", two nets sharing one slot side by side (mirror partners that
# never cross the cell's axis: lay::tracks proves their spans apart). Neighbours sit TRP apart,
# more where a track is wider. Returns {net y ...} in channel order ("|" for each shield).
proc lay::channel {chan y0} {
    variable TRP; variable TRW
    set out {}
    set y $y0
    set prev ""
    foreach slot $chan {
        set w [tcl::mathfunc::max {*}[lmap n [split $slot /] {width $n}]]
        if {$prev ne ""} { set y [expr {$y + $TRP + ($prev - $TRW) / 2 + ($w - $TRW) / 2}] }
        foreach n [split $slot /] { lappend out $n $y }
        set prev $w
    }
    return $out
}
