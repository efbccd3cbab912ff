# comparator.tcl -- Magic layout of cell `comparator` (StrongARM latch + inverters + hold latch
# with a push-pull overwrite). Run by flow/magic_steps.tcl (STEP=layout) inside Magic; writes
# comparator.mag and its device cells into $outdir.
#
# Floorplan: two rows facing one met2 channel, mirror-symmetric about the latch core's centre
# line (the left half carries the inp-side devices: dn, xn, sn, snb; the right half their mirror
# images: dp, xp, sp, spb).
# Bottom row: the input stage in the middle, tail M0A | dummy | M1A M2A M2B M1B (ABBA: one
# centroid, both end fingers with the same neighbours) | dummy | tail M0B, the two input gate
# straps of each half side by side (inp's and inn's strap see the same neighbours: a tail stripe
# and each other); the output stage's NMOS beside it (M22 M19 M17 | ... | M18 M20 M24).
# Top row: the latch core in the middle, one n-well holding the regenerating PMOS pair M5|M6 at
# the centre with the resets and inverter PMOS outside them, the NMOS latch and inverter NMOS
# (M12 M3 | ... | M4 M14) just outside the well; the output stage's PMOS in a well at each end.
# The channel holds the bottom row's own nets at the bottom (tail, wide: it carries the pair's
# current; inp, inn), the top row's own at the top (xn and xp next to the latch), the nets both
# rows use in the middle; mirror partners' tracks are mirror images, pairs sit between grounded
# shield tracks, and nets that never cross the axis share a slot (sn|sp, snb|spb). Where risers
# of the two rows would meet, the script moves devices apart (symmetrically) until they clear.
# Guard ring (VSS) around the cell; p-tap strips under/over the NMOS, n-tap strips in the wells.

source [file join $flowdir layout_lib.tcl]

# device: inst model w(per finger) l nf strap-side gate {stripe nets, left to right}
set bottom {
    {sub {
        M0A  nfet_01v8 3   0.15 2 l clk  {VSS tail VSS}
        MD1  nfet_01v8 3   0.15 1 l VSS  {VSS VSS}
        M1A  nfet_01v8 3   0.15 4 r inp  {tail dn tail dn tail}
        M2A  nfet_01v8 3   0.15 4 l inn  {tail dp tail dp tail}
        M2B  nfet_01v8 3   0.15 4 r inn  {tail dp tail dp tail}
        M1B  nfet_01v8 3   0.15 4 l inp  {tail dn tail dn tail}
        MD2  nfet_01v8 3   0.15 1 r VSS  {VSS VSS}
        M0B  nfet_01v8 3   0.15 2 r clk  {VSS tail VSS}
    }}
}
set bottom_left {
    {sub {
        M22  nfet_01v8 2   0.15 1 l sn   {VSS snb}
        M19  nfet_01v8 2   0.15 2 l sn   {VSS outn VSS}
        M17  nfet_01v8 1   0.15 1 l outn {VSS outp}
    }}
}
set bottom_right {
    {sub {
        M18  nfet_01v8 1   0.15 1 r outp {outn VSS}
        M20  nfet_01v8 2   0.15 2 r sp   {VSS outp VSS}
        M24  nfet_01v8 2   0.15 1 r sp   {spb VSS}
    }}
}
set top {
    {well {
        M21  pfet_01v8 2   0.15 1 l sn   {VDD snb}
        M25  pfet_01v8 2   0.15 2 l snb  {VDD outp VDD}
        M15  pfet_01v8 2   0.15 1 l outn {VDD outp}
    }}
    {sub {
        M12  nfet_01v8 1   0.15 1 l xn   {VSS sn}
        M3   nfet_01v8 2   0.15 2 l xp   {dn xn dn}
    }}
    {well {
        M11  pfet_01v8 2   0.15 1 l xn   {VDD sn}
        M9   pfet_01v8 2   0.15 1 l clk  {VDD dn}
        M7   pfet_01v8 0.5 0.15 1 l clk  {VDD xn}
        M5   pfet_01v8 2   0.15 1 l xp   {VDD xn}
        M6   pfet_01v8 2   0.15 1 r xn   {xp VDD}
        M8   pfet_01v8 0.5 0.15 1 r clk  {xp VDD}
        M10  pfet_01v8 2   0.15 1 r clk  {dp VDD}
        M13  pfet_01v8 2   0.15 1 r xp   {sp VDD}
    }}
    {sub {
        M4   nfet_01v8 2   0.15 2 r xn   {dp xp dp}
        M14  nfet_01v8 1   0.15 1 r xp   {sp VSS}
    }}
    {well {
        M16  pfet_01v8 2   0.15 1 r outp {outn VDD}
        M26  pfet_01v8 2   0.15 2 r spb  {VDD outn VDD}
        M23  pfet_01v8 2   0.15 1 r sp   {spb VDD}
    }}
}
# met2 channel, bottom to top, "|" = grounded shield track (the first one also takes the
# dummies' gates). Pairs sit side by side between shields: each net of a pair has the same
# neighbours (a shield and its partner). sn runs beside outp and sp beside outn: those move the
# same way when they move.
if {![info exists chan]} { set chan {tail | inp inn | dn dp | clk | outp outn | snb/spb sn/sp | xn | xp |} }
set pairs {xn xp dn dp inp inn sn sp}
# the tail track carries both halves' current from the tail devices at the ends to the input pair:
# wide, so its drop does not favour the outer (inp) devices over the inner (inn) ones
set lay::trackw(tail) 160

# vertical plan (internal units, 1 = 5 nm)
set y_ring   41     ;# bottom guard-ring centre line
set y_tap    259    ;# bottom tap strip's centre line
set y_diff   460    ;# diffusion bottom of the bottom row
set x0       400

snap internal
cellname rename (UNNAMED) comparator
load comparator

# rows: the bottom one at its final height, the top one hung from y = 0 for now, then centred
set igroups [lay::place_row $bottom b $x0 $y_diff $outdir]
set lgroups [lay::place_row $bottom_left b $x0 $y_diff $outdir]
set rgroups [lay::place_row $bottom_right b $x0 $y_diff $outdir]
set tgroups [lay::place_row $top t $x0 0 $outdir]
proc members {groups} { concat {*}[lmap g $groups {lindex $g 1}] }
set iinsts [members $igroups]
set linsts [members $lgroups]
set rinsts [members $rgroups]
set tinsts [members $tgroups]
# mirror axes: the top row's between M5 and M6, the input stage's between M2A and M2B
set axt [expr {($lay::dev(M5,xmax) + $lay::dev(M6,xmin)) / 2}]
set axb [expr {($lay::dev(M2A,xmax) + $lay::dev(M2B,xmin)) / 2}]
set dxb [expr {max(0, $axt - $axb)}]
set dxt [expr {max(0, $axb - $axt)}]
set xc [expr {$axt + $dxt}]           ;# the cell's mirror axis

# channel above the bottom row
set ybtop [tcl::mathfunc::max {*}[lmap i [concat $iinsts $linsts $rinsts] {set lay::dev($i,yhi)}]]
set y0 [expr {$ybtop + 60 + 32}]
set shields {}
foreach {n y} [lay::channel $chan $y0] {
    if {$n eq "|"} { lappend shields $y } else { set ytr($n) $y }
}
set ytr(VSS) [lindex $shields 0]
set ylast $y
# top row: its lowest shape 60 above the last track's via pads
set ytlo [tcl::mathfunc::min {*}[lmap i $tinsts {set lay::dev($i,ylo)}]]
set dyt [expr {$ylast + 32 + 60 - $ytlo}]
foreach i $iinsts { if {$dxb} { lay::shift $i $dxb 0 } }
foreach i $tinsts { lay::shift $i $dxt $dyt }
set y_tdiff $dyt                        ;# diffusion top of the top row
set y_ttap  [expr {$y_tdiff + 201}]     ;# top tap strips' centre line
set y_ring2 [expr {$y_ttap + 218}]      ;# top guard-ring centre line
set rails [list b,VSS [expr {$y_ring + 29}] t,VSS [expr {$y_ring2 - 29}] t,VDD [expr {$y_ttap - 29}]]

# the nets both rows reach (dn dp clk) have risers from above and below in the same band of the
# channel: spread the top row's halves apart about the axis until no top riser meets a bottom one
set tl [lmap i $tinsts {expr {$lay::dev($i,xmax) <= $xc ? $i : [continue]}}]
set tr [lmap i $tinsts {expr {$lay::dev($i,xmin) >= $xc ? $i : [continue]}}]
set d [lay::spread $tl $tr [concat $tinsts $iinsts] 2000 "no spread of the top row clears the input stage's risers" $rails [array get ytr] $pairs]
puts "LAYOUT top-row spread [expr {2 * $d}]"
# the tail devices' clock risers climb past the dn/dp tracks, which the top row's dn/dp risers
# reach from above: move M0A out (and M0B mirrored) until its riser clears every one of them
lay::spread M0A M0B [concat $tinsts M0A M0B] 2000 "no room for the tail devices' clock risers" $rails [array get ytr] $pairs
# the output stage's NMOS beside the input stage, mirror images of each other, moved outwards
# until none of their risers meets one of the top row's (their nets use tracks both rows reach)
lassign [lay::span $iinsts] ix1 ix2
set dl [expr {$ix1 - $lay::GAP - [lindex [lay::span $linsts] 1]}]
foreach i $linsts { lay::shift $i $dl 0 }
foreach i $rinsts { lay::shift $i [expr {$ix2 + $lay::GAP - $x0}] 0 }
lay::spread $linsts $rinsts [concat $tinsts $linsts $rinsts M0A M0B] 4000 "no placement of the output NMOS clears the top row's risers" $rails [array get ytr] $pairs

lassign [lay::span $lay::insts] xlo xhi
set xl [expr {$xlo - 100 - 41 - 160}]   ;# guard ring, left centre line (room for the input pins)
set xr [expr {$xhi + 100 + 41 + 160}]
lay::guard_ring $xl $y_ring $xr $y_ring2

# tap strips: bottom p-taps under the input stage; top: p-taps over the NMOS groups, n-taps (VDD)
# inside the well over the PMOS group
foreach g [concat $lgroups $igroups $rgroups] {
    lassign [lay::span [lindex $g 1]] x1 x2
    lay::tap_strip psub [expr {$x1 + 50}] $y_tap [expr {$x2 - 50}] $y_tap
}
set xw {}                               ;# the wells' spans
foreach g $tgroups {
    lassign $g kind insts
    lassign [lay::span $insts] x1 x2
    if {$kind eq "well"} {
        set wlo [tcl::mathfunc::min {*}[lmap i $insts {set lay::dev($i,ylo)}]]
        set h [expr {$lay::GAPW / 2}]
        lay::paint_box nwell [expr {$x1 - $h}] [expr {int($wlo) - 40}] [expr {$x2 + $h}] [expr {$y_ttap + 41 + 36}]
        lay::tap_strip nsub $x1 $y_ttap $x2 $y_ttap
        set x_vdd [expr {($x1 + $x2) / 2}]
        lappend xw [list $x1 $x2]
    } else {
        lay::tap_strip psub [expr {$x1 + 50}] $y_ttap [expr {$x2 - 50}] $y_ttap
    }
}

lay::route $rails [array get ytr] $pairs
lay::check_columns
# the wells' n-tap strips are one VDD: a met2 strap along them (over the p-tap strips between),
# landed on each strip by a via1 at its first and last x clear of every riser; the via's met1
# pad lies along the strip, inside its height
if {[llength $xw] > 1} {
    proc clear_at {x y} { foreach c $lay::cols { lassign $c n cx lo hi; if {abs($cx - $x) < 23 + 28 + 32 && $lo < $y + 26 + 28 && $hi > $y - 26 - 28} { return 0 } }; return 1 }
    set vx {}
    foreach w $xw {
        lassign $w x1 x2
        for {set x $x1} {$x <= $x2 && ![clear_at $x $y_ttap]} {incr x 5} {}
        for {set y $x2} {$y >= $x1 && ![clear_at $y $y_ttap]} {incr y -5} {}
        if {$x > $x2} { error "layout: no room for a VDD via on the well strip $x1..$x2" }
        lappend vx $x $y
    }
    lay::paint_box metal2 [expr {[lindex $vx 0] - 32}] [expr {$y_ttap - 26}] [expr {[lindex $vx end] + 32}] [expr {$y_ttap + 26}]
    foreach x $vx {
        lay::paint_box via1 [expr {$x - 26}] [expr {$y_ttap - 26}] [expr {$x + 26}] [expr {$y_ttap + 26}]
        lay::paint_box metal1 [expr {$x - 32}] [expr {$y_ttap - 26}] [expr {$x + 32}] [expr {$y_ttap + 26}]
    }
}
# inputs and clock enter on the left, outputs leave on the right
set xpin [expr {$xl + 41 + 100}]
set xout [expr {$xr - 41 - 100}]
# mirror partners' tracks as mirror images, the inputs' tracks of equal length
lay::tracks [array get ytr] [list inp $xpin inn $xpin clk $xpin outp $xout outn $xout VSS $xr]  {dn dp xn xp sn sp snb spb outp outn} {inp inn} $xc
foreach y $shields { lay::shield $y $xl $xr }

# ports in subckt pin order: inp inn clk outp outn VDD VSS
foreach p {inp inn clk} { lay::pin $p metal2 [expr {$xpin - 20}] $ytr($p) }
foreach p {outp outn} { lay::pin $p metal2 [expr {$xout + 20}] $ytr($p) }
lay::pin VDD metal1 $x_vdd $y_ttap
lay::pin VSS metal1 [expr {$xl + 200}] $y_ring
