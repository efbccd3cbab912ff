# comparator.tcl -- Magic layout of cell `comparator` (StrongARM latch + inverters + hold latch).
# Run by flow/magic_steps.tcl (STEP=layout) inside Magic; writes comparator.mag and its device
# cells into $outdir.
#
# Floorplan: one row, mirror-symmetric about its centre. The input pair sits in the middle as
# dummy|1A|2A|2B|1B|dummy (ABBA: one centroid, both end fingers with the same neighbours),
# flanked by the split tail. Outwards follow the half-circuits: the left half carries the
# inp-side devices (dn, xn, sn), the right half their mirror images (dp, xp, sp), each as
# NMOS latch | PMOS in an n-well | NMOS inverter and hold latch. Mirror images keep every
# parasitic of a net equal to its partner's, so the layout adds no systematic offset; the
# gate straps sit on the outer side of each device. A substrate-tap guard ring (VSS) surrounds
# the cell; tap strips run under every group (p-taps = VSS, n-taps in the wells = VDD).

source [file join $flowdir layout_lib.tcl]

# Groups left to right: {well devices}; a device is
#   inst model w(per finger) l nf strap-side gate {stripe nets, left to right}
# Right-half devices repeat their left partners mirrored: strap side swapped, stripe nets
# reversed and mapped inp->inn, dn->dp, xn->xp, sn->sp, outn->outp.
set groups {
    {sub {
        M17  nfet_01v8 1   0.15 1 l outn {VSS outp}
        M19  nfet_01v8 2   0.15 2 l sn   {VSS outn VSS}
        M12  nfet_01v8 1   0.15 1 l xn   {VSS sn}
    }}
    {well {
        M15  pfet_01v8 2   0.15 2 l outn {VDD outp VDD}
        M11  pfet_01v8 2   0.15 1 l xn   {VDD sn}
        M5   pfet_01v8 2   0.15 1 l xp   {VDD xn}
        M7   pfet_01v8 0.5 0.15 1 l clk  {VDD xn}
        M9   pfet_01v8 0.5 0.15 1 l clk  {VDD dn}
    }}
    {sub {
        M3   nfet_01v8 2   0.15 1 l xp   {xn dn}
        M0A  nfet_01v8 2   0.15 2 l clk  {VSS tail VSS}
        MD1  nfet_01v8 2   0.3  1 l VSS  {VSS VSS}
        M1A  nfet_01v8 2   0.3  4 l inp  {tail dn tail dn tail}
        M2A  nfet_01v8 2   0.3  4 l inn  {tail dp tail dp tail}
        M2B  nfet_01v8 2   0.3  4 r inn  {tail dp tail dp tail}
        M1B  nfet_01v8 2   0.3  4 r inp  {tail dn tail dn tail}
        MD2  nfet_01v8 2   0.3  1 r VSS  {VSS VSS}
        M0B  nfet_01v8 2   0.15 2 r clk  {VSS tail VSS}
        M4   nfet_01v8 2   0.15 1 r xn   {dp xp}
    }}
    {well {
        M10  pfet_01v8 0.5 0.15 1 r clk  {dp VDD}
        M8   pfet_01v8 0.5 0.15 1 r clk  {xp VDD}
        M6   pfet_01v8 2   0.15 1 r xn   {xp VDD}
        M13  pfet_01v8 2   0.15 1 r xp   {sp VDD}
        M16  pfet_01v8 2   0.15 2 r outp {VDD outn VDD}
    }}
    {sub {
        M14  nfet_01v8 1   0.15 1 r xp   {sp VSS}
        M20  nfet_01v8 2   0.15 2 r sp   {VSS outp VSS}
        M18  nfet_01v8 1   0.15 1 r outp {outn VSS}
    }}
}
# met2 channel, bottom to top, "|" = grounded shield track. The latch and input nodes have a
# shield on both sides: no coupling between a pair's two nodes (they swing apart, so coupling
# would count twice) and the same neighbours for both. sn runs beside outp and sp beside outn:
# those move the same way when they move. The regenerating nodes sit lowest (shortest risers).
set chan {VSS VDD tail | xn | xp | dn | dp | sn outp | sp outn | inp | inn | clk |}
set pairs {xn xp dn dp sn sp outp outn inp inn}

# vertical plan (internal units, 1 = 5 nm)
set y_ring   41     ;# guard-ring bottom centre line
set y_tap    259    ;# tap strips' centre line (n-taps inside the wells)
set y_nw     182    ;# n-well bottom
set y_diff   460    ;# diffusion bottom of every device (room for lower gate contacts)
set x_ring   41     ;# guard-ring left centre line

snap internal
cellname rename (UNNAMED) comparator
load comparator

# place the groups; a well group gets an n-well with 0.6 um clearance to the NMOS beside it
set x [expr {$x_ring + 41 + 160}]
set spans {}
foreach grp $groups {
    lassign $grp kind devs
    if {$kind eq "well"} { set x [expr {$x + 220}] }
    set x1 $x
    foreach {i m w l nf sd g s} $devs { set x [lay::place $i $m $w $l $nf $x $y_diff $g $s $outdir $sd] }
    lappend spans [list $kind $x1 $x]
    if {$kind eq "well"} { set x [expr {$x + 200}] }
}
set x_ring2 [expr {$x + 100 + 41}]

# channel above the tallest device
set ytop [tcl::mathfunc::max {*}[lmap i $lay::insts {set lay::dev($i,top)}]]
set y0 [expr {$ytop + 60 + 26}]
set k 0
set shields {}
foreach n $chan {
    set y [expr {$y0 + $k*$lay::TRP}]
    if {$n eq "|"} { lappend shields $y } else { set ytr($n) $y }
    incr k
}
set y_ring2 [expr {$y + 26 + 100 + 41}]

lay::guard_ring $x_ring $y_ring $x_ring2 $y_ring2
# wells and tap strips: every device has its body tie right under it, the input pair's bodies
# all the same short path to VSS
foreach sp $spans {
    lassign $sp kind x1 x2
    if {$kind eq "well"} {
        lay::paint_box nwell [expr {$x1 - 180}] $y_nw [expr {$x2 + 40}] [expr {$ytop + 40}]
        lay::tap_strip nsub [expr {$x1 - 100}] $y_tap [expr {$x2 - 60}] $y_tap
        # the two wells' tap strips meet on a VDD track: a riser left of the first device
        set xv [expr {$x1 - 75}]
        lay::paint_box metal1 [expr {$xv - 23}] $y_tap [expr {$xv + 23}] [expr {$ytr(VDD) + 26}]
        lay::via1 $xv $ytr(VDD)
        lappend lay::taps [list VDD $xv]
    } else {
        lay::tap_strip psub [expr {$x1 + 40}] $y_tap [expr {$x2 - 100}] $y_tap
    }
}
set x_vdd [expr {[lindex $spans 1 1] - 40}]

lay::route [list VSS [expr {$y_ring + 29}] VDD [expr {$y_tap + 29}]] [array get ytr] $pairs
# VSS track lands on the guard ring at both ends
lay::via1 $x_ring $ytr(VSS)
lappend lay::taps [list VSS $x_ring]
# inputs and clock enter on the left, outputs leave on the right
set xpin [expr {$x_ring + 41 + 100}]
set xout [expr {$x_ring2 - 41 - 100}]
lay::tracks [array get ytr] [list inp $xpin inn $xpin clk $xpin outp $xout outn $xout VSS $x_ring2]
foreach y $shields { lay::shield $y $x_ring $x_ring2 }
lay::via1 $x_ring2 $ytr(VSS)

# ports in subckt pin order: inp inn clk outp outn VDD VSS
foreach p {inp inn clk} { lay::pin $p metal2 [expr {$xpin - 20}] $ytr($p) }
foreach p {outp outn} { lay::pin $p metal2 [expr {$xout + 20}] $ytr($p) }
lay::pin VDD metal1 $x_vdd $y_tap
lay::pin VSS metal1 [expr {$x_ring + 200}] $y_ring
