# comparator.tcl -- Magic layout of cell `comparator` (StrongARM latch + inverters + hold latch).
# Run by flow/magic_steps.tcl (STEP=layout) inside Magic; writes comparator.mag and its device
# cells into $outdir.
#
# Floorplan: two rows facing one met2 channel, mirror-symmetric about the vertical centre line.
# Bottom row: the input stage, tail M0A | dummy | M1A M2A M2B M1B (ABBA: one centroid, both end
# fingers with the same neighbours) | dummy | tail M0B, the two input gate straps of each half
# side by side (inp's and inn's strap see the same neighbours: a tail stripe and each other).
# Top row: the latch and output stage, one n-well in the middle holding the regenerating PMOS
# pair M5|M6 at the centre with the resets and inverter PMOS outside them, the NMOS latch M3 / M4
# just outside the well, then the inverter NMOS and the hold latch. The left half carries the
# inp-side devices (dn, xn, sn), the right half their mirror images (dp, xp, sp).
# The channel holds the bottom row's own nets at the bottom (tail, inp, inn), the top row's own
# at the top (xn xp next to the latch, then the output nets), the nets both rows use in the
# middle: every latch riser is a short drop from the top row. Guard ring (VSS) around the cell.

source [file join $flowdir layout_lib.tcl]

# device: inst model w(per finger) l nf strap-side gate {stripe nets, left to right}
set bottom {
    {sub {
        M0A  nfet_01v8 2   0.15 2 r clk  {VSS tail VSS}
        MD1  nfet_01v8 2   0.3  1 l VSS  {VSS VSS}
        M1A  nfet_01v8 2   0.3  4 r inp  {tail dn tail dn tail}
        M2A  nfet_01v8 2   0.3  4 l inn  {tail dp tail dp tail}
        M2B  nfet_01v8 2   0.3  4 r inn  {tail dp tail dp tail}
        M1B  nfet_01v8 2   0.3  4 l inp  {tail dn tail dn tail}
        MD2  nfet_01v8 2   0.3  1 r VSS  {VSS VSS}
        M0B  nfet_01v8 2   0.15 2 l clk  {VSS tail VSS}
    }}
}
set top {
    {sub {
        M17  nfet_01v8 1   0.15 1 l outn {VSS outp}
        M19  nfet_01v8 2   0.15 2 l sn   {VSS outn VSS}
        M12  nfet_01v8 1   0.15 1 l xn   {VSS sn}
        M3   nfet_01v8 2   0.15 1 l xp   {dn xn}
    }}
    {well {
        M15  pfet_01v8 2   0.15 2 l outn {VDD outp VDD}
        M11  pfet_01v8 2   0.15 1 l xn   {VDD sn}
        M9   pfet_01v8 0.5 0.15 1 l clk  {VDD dn}
        M7   pfet_01v8 0.5 0.15 1 l clk  {VDD xn}
        M5   pfet_01v8 2   0.15 1 l xp   {VDD xn}
        M6   pfet_01v8 2   0.15 1 r xn   {xp VDD}
        M8   pfet_01v8 0.5 0.15 1 r clk  {xp VDD}
        M10  pfet_01v8 0.5 0.15 1 r clk  {dp VDD}
        M13  pfet_01v8 2   0.15 1 r xp   {sp VDD}
        M16  pfet_01v8 2   0.15 2 r outp {VDD outn VDD}
    }}
    {sub {
        M4   nfet_01v8 2   0.15 1 r xn   {xp dp}
        M14  nfet_01v8 1   0.15 1 r xp   {sp VSS}
        M20  nfet_01v8 2   0.15 2 r sp   {VSS outp VSS}
        M18  nfet_01v8 1   0.15 1 r outp {outn VSS}
    }}
}
# met2 channel, bottom to top, "|" = grounded shield track (the first one also takes the
# dummies' gates). Pairs sit side by side between shields: each net of a pair has the same
# neighbours (a shield and its partner). sn runs beside outp and sp beside outn: those move the
# same way when they move.
if {![info exists chan]} { set chan {tail | inp inn | dn dp | clk | sn outp | sp outn | xn | xp |} }
set pairs {xn xp dn dp sn sp outp outn inp inn}

# vertical plan (internal units, 1 = 5 nm)
set y_ring   41     ;# bottom guard-ring centre line
set y_tap    259    ;# bottom tap strip's centre line
set y_diff   460    ;# diffusion bottom of the bottom row
set x0       400

snap internal
cellname rename (UNNAMED) comparator
load comparator

# rows: the bottom one at its final height, the top one hung from y = 0 for now, then centred
set bspans [lay::place_row $bottom b $x0 $y_diff $outdir]
set tspans [lay::place_row $top t $x0 0 $outdir]
set bw [expr {[lindex $bspans end 2] - $x0}]
set tw [expr {[lindex $tspans end 2] - $x0}]
set binsts [lmap i $lay::insts {if {$lay::dev($i,row) eq "b"} {set i} else continue}]
set tinsts [lmap i $lay::insts {if {$lay::dev($i,row) eq "t"} {set i} else continue}]
set dxb [expr {max(0, ($tw - $bw) / 2)}]
set dxt [expr {max(0, ($bw - $tw) / 2)}]

# channel above the bottom row
set ybtop [tcl::mathfunc::max {*}[lmap i $binsts {set lay::dev($i,yhi)}]]
set y0 [expr {$ybtop + 60 + 32}]
set k 0
set shields {}
foreach n $chan {
    set y [expr {$y0 + $k*$lay::TRP}]
    if {$n eq "|"} { lappend shields $y } else { set ytr($n) $y }
    incr k
}
set ytr(VSS) [lindex $shields 0]
set ylast $y
# top row: its lowest shape 60 above the last track's via pads
set ytlo [tcl::mathfunc::min {*}[lmap i $tinsts {set lay::dev($i,ylo)}]]
set dyt [expr {$ylast + 32 + 60 - $ytlo}]
foreach i $binsts { if {$dxb} { lay::shift $i $dxb 0 } }
foreach i $tinsts { lay::shift $i $dxt $dyt }
set bspans [lmap s $bspans {lassign $s k a b; list $k [expr {$a+$dxb}] [expr {$b+$dxb}]}]
set tspans [lmap s $tspans {lassign $s k a b; list $k [expr {$a+$dxt}] [expr {$b+$dxt}]}]
set y_tdiff $dyt                        ;# diffusion top of the top row
set y_ttap  [expr {$y_tdiff + 201}]     ;# top tap strips' centre line
set y_ring2 [expr {$y_ttap + 218}]      ;# top guard-ring centre line

set xl [expr {$x0 - 100 - 41 - 160}]    ;# guard ring, left centre line (room for the input pins)
set xr [expr {$x0 + max($bw, $tw) + 100 + 41 + 160}]
lay::guard_ring $xl $y_ring $xr $y_ring2

# tap strips: bottom p-taps under the input stage; top: p-taps over the NMOS groups, n-taps (VDD)
# inside the well over the PMOS group
foreach sp $bspans {
    lassign $sp kind x1 x2
    lay::tap_strip psub [expr {$x1 + 50}] $y_tap [expr {$x2 - 50}] $y_tap
}
foreach sp $tspans {
    lassign $sp kind x1 x2
    if {$kind eq "well"} {
        set wlo [tcl::mathfunc::min {*}[lmap i $tinsts {expr {$lay::dev($i,xmin) >= $x1 && $lay::dev($i,xmax) <= $x2 ? $lay::dev($i,ylo) : 1e9}}]]
        set h [expr {$lay::GAPW / 2}]
        lay::paint_box nwell [expr {$x1 - $h}] [expr {int($wlo) - 40}] [expr {$x2 + $h}] [expr {$y_ttap + 41 + 36}]
        lay::tap_strip nsub $x1 $y_ttap $x2 $y_ttap
        set x_vdd [expr {($x1 + $x2) / 2}]
    } else {
        lay::tap_strip psub [expr {$x1 + 50}] $y_ttap [expr {$x2 - 50}] $y_ttap
    }
}

lay::route [list b,VSS [expr {$y_ring + 29}] t,VSS [expr {$y_ring2 - 29}] t,VDD [expr {$y_ttap - 29}]] [array get ytr] $pairs
lay::check_columns
# inputs and clock enter on the left, outputs leave on the right
set xpin [expr {$xl + 41 + 100}]
set xout [expr {$xr - 41 - 100}]
# mirror partners' tracks as mirror images, the inputs' tracks of equal length
lay::tracks [array get ytr] [list inp $xpin inn $xpin clk $xpin outp $xout outn $xout VSS $xr]  {dn dp xn xp sn sp outp outn} {inp inn} [expr {($xl + $xr) / 2}]
foreach y $shields { lay::shield $y $xl $xr }

# ports in subckt pin order: inp inn clk outp outn VDD VSS
foreach p {inp inn clk} { lay::pin $p metal2 [expr {$xpin - 20}] $ytr($p) }
foreach p {outp outn} { lay::pin $p metal2 [expr {$xout + 20}] $ytr($p) }
lay::pin VDD metal1 $x_vdd $y_ttap
lay::pin VSS metal1 [expr {$xl + 200}] $y_ring
