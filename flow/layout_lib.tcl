# layout_lib.tcl -- procs every cell's Magic layout script uses (sourced inside Magic, sky130A tech).
#
# Floorplan every cell follows: one row of kit-generated devices (sky130::*_01v8 gencells) in
# groups on the substrate or in n-wells; supplies run below the row (substrate-tap guard ring and
# p-tap strips = VSS, n-tap strips = VDD); every signal net gets one met2 track in a channel
# above the row, reached by met1 risers (source/drain stripes and gate straps).
# Risers of different nets never share an x column, so the channel needs no other router.
#
# All coordinates are Magic internal units (sky130A: 1 unit = 0.005 um), snap internal.

namespace eval lay {
    variable dev      ;# dev(<inst>,...) geometry of placed devices
    variable insts {}
    variable taps  {}  ;# list of {net x} taps onto tracks
    # design-rule derived dimensions (internal units)
    variable M1W 46        ;# met1 riser width (0.23 um, = kit stripe width)
    variable V1 52         ;# via1 drawn size in Magic (0.26 um incl. metal)
    variable TRW 28        ;# met2 track width (0.14 um, minimum: least area capacitance)
    variable TRP 84        ;# met2 track pitch (0.42 um: 0.26 + 0.14 space + slack)
    variable STRIP_HALF 41 ;# tap strip: diffusion half-height (0.205 um)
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
    set stripes {}; set pcs {}; set gy {}; set bx {}; set by {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$layer ne "checkpaint"} { lappend bx $x1 $x2; lappend by $y1 $y2 }
        switch -- $layer {
            viali    { if {$y2 - $y1 > 40} { lappend stripes [list [expr {($x1+$x2)/2}] $y1 $y2] } }
            polycont { lappend pcs [list $x1 $y1 $x2 $y2] }
            nmos - pmos { lappend gy $y1 $y2 }
        }
    }
    close $f
    return [list [lsort -integer -index 0 $stripes] $pcs [tcl::mathfunc::min {*}$gy] [tcl::mathfunc::max {*}$gy] \
                [tcl::mathfunc::min {*}$bx] [tcl::mathfunc::min {*}$by]]
}

# Place device <inst>: diffusion bottom at ydiff, leftmost drawn shape at x0. stripenets: one net
# per diffusion stripe, left to right. side: where the gate strap goes, r (right of the last
# stripe) or l (left of the first): a half-circuit pair is drawn as mirror images (strap r, then
# strap l), so both nets of the pair see the same neighbours. Returns where the next may start.
proc lay::place {inst model w l nf x0 ydiff gate stripenets workdir {side r}} {
    variable dev; variable insts
    if {[llength $stripenets] != $nf + 1} { error "layout: $inst has nf=$nf but [llength $stripenets] stripe nets" }
    if {$side ni {r l}} { error "layout: $inst: gate strap side '$side' is not r or l" }
    box values $x0 0 $x0 0
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf guard 0 \
        topc 1 botc 0 viagate 0 full_metal 1 viasrc 100 viadrn 100
    set cd [instance list celldef $inst]
    pushbox; select cell $inst; set bb [box values]; popbox
    # write the new child so its geometry can be read back
    set here [pwd]; cd $workdir; writeall force $cd; cd $here
    lassign [read_devcell $cd $workdir] stripes pcs dylo dyhi cx0 cy0
    # instance origin = placed bbox corner minus the cell's own bbox corner
    set ox [expr {[lindex $bb 0] - $cx0}]
    set oy [expr {[lindex $bb 1] - $cy0}]
    # shift: diffusion bottom to ydiff; with the strap on the left, the strap starts at x0
    # (its mcon 105 units left of the first stripe)
    set dy [expr {$ydiff - ($oy + $dylo)}]
    set dx [expr {$side eq "l" ? ($x0 + 105) - ($ox + [lindex $stripes 0 0]) : 0}]
    select cell $inst
    if {$dy != 0} { move n $dy }
    if {$dx != 0} { move e $dx }
    select clear
    set ox [expr {$ox + $dx}]
    set oy [expr {$oy + $dy}]
    set dev($inst,stripes) {}
    foreach s $stripes n $stripenets {
        lassign $s xc y1 y2
        lappend dev($inst,stripes) [list [expr {$ox+$xc}] [expr {$oy+$y1-12}] [expr {$oy+$y2+12}] $n]
    }
    set dev($inst,pcs) {}
    foreach p $pcs { lassign $p a b c d; lappend dev($inst,pcs) [list [expr {$ox+$a}] [expr {$oy+$b}] [expr {$ox+$c}] [expr {$oy+$d}]] }
    set dev($inst,gate) $gate
    set dev($inst,top) [expr {[lindex $bb 3] + $dy}]
    # gate strap: li bar through every gate contact, out past the outer stripe, where an mcon
    # lands it on a met1 riser (xm = left edge of the mcon)
    if {$side eq "r"} {
        set xm [expr {[lindex $dev($inst,stripes) end 0] + 62}]
    } else {
        set xm [expr {[lindex $dev($inst,stripes) 0 0] - 62 - 34}]
    }
    # at L = 0.15 um the kit alternates gate contacts above and below the fingers (their poly
    # pads do not fit side by side): a second li bar joins the lower ones, and an li strap at
    # xm ties the two bars
    set ymid [expr {$oy + ($dylo + $dyhi) / 2}]
    set top {}; set bot {}
    foreach p $dev($inst,pcs) { if {[lindex $p 1] > $ymid} { lappend top $p } else { lappend bot $p } }
    lassign [lindex $top 0] - py1 - py2
    set xs [lmap p $top {lindex $p 0}]
    lappend xs [expr {$xm+34}] $xm {*}[lmap p $top {lindex $p 2}]
    paint_box locali [tcl::mathfunc::min {*}$xs] $py1 [tcl::mathfunc::max {*}$xs] $py2
    paint_box mcon $xm $py1 [expr {$xm+34}] $py2
    if {[llength $bot]} {
        lassign [lindex $bot 0] - by1 - by2
        set xs [lmap p $bot {lindex $p 0}]
        lappend xs [expr {$xm+34}] $xm {*}[lmap p $bot {lindex $p 2}]
        paint_box locali [tcl::mathfunc::min {*}$xs] $by1 [tcl::mathfunc::max {*}$xs] $by2
        paint_box locali $xm $by1 [expr {$xm+34}] $py2
    }
    set dev($inst,gx) [expr {$xm+17}]
    set dev($inst,gy) [expr {$py1-12}]
    lappend insts $inst
    if {$side eq "r"} { return [expr {$xm + 72}] }
    # strap on the left: the next device keeps diffusion spacing from this one's right edge
    return [expr {[lindex $bb 2] + $dx + 60}]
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

# Route every placed device: stripes on a supply net drop to that supply's rail (top edge
# ydown(net)); every other stripe and every gate riser climbs to its net's track, ytrack(net).
proc lay::route {ydown_list ytrack_list {pairs {}}} {
    variable dev; variable insts; variable taps; variable M1W
    array set ydown $ydown_list
    array set ytrack $ytrack_list
    # riser tops: both nets of a pair climb to the higher of their two tracks, so each net's
    # risers are as long as its partner's and pass under the partner's track as often
    foreach n [array names ytrack] { set ytop($n) $ytrack($n) }
    foreach {a b} $pairs { set ytop($a) [set ytop($b) [expr {max($ytrack($a), $ytrack($b))}]] }
    set hw [expr {$M1W/2}]
    foreach i $insts {
        foreach s $dev($i,stripes) {
            lassign $s xc y1 y2 net
            if {[info exists ydown($net)]} {
                paint_box metal1 [expr {$xc-$hw}] $ydown($net) [expr {$xc+$hw}] $y2
            } else {
                if {![info exists ytrack($net)]} { error "layout: no track for net $net ($i)" }
                paint_box metal1 [expr {$xc-$hw}] $y1 [expr {$xc+$hw}] [expr {$ytop($net)+26}]
                via1 $xc $ytrack($net)
                lappend taps [list $net $xc]
            }
        }
        set net $dev($i,gate)
        if {![info exists ytrack($net)]} { error "layout: no track for gate net $net ($i)" }
        set gx $dev($i,gx)
        paint_box metal1 [expr {$gx-23}] $dev($i,gy) [expr {$gx+23}] [expr {$ytop($net)+26}]
        via1 $gx $ytrack($net)
        lappend taps [list $net $gx]
    }
}

# Draw each met2 track from its leftmost to its rightmost tap, also reaching the point
# xend(net) where one is given (a pin or a landing on the guard ring).
proc lay::tracks {ytrack_list {xend_list {}}} {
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
    set h [expr {$TRW/2}]
    foreach net [array names ytrack] {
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
