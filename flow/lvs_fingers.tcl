#!/usr/bin/env tclsh
# lvs_fingers.tcl IN OUT -- the schematic's LVS netlist written finger by finger: a kit MOSFET
# with nf=N (W is its total width, as the kit's xschem symbols write it) and m=M becomes N x M
# devices of W/N, nf=1, m=1, which is how Magic extracts a gencell device (one device per
# finger). With netgen's parallel merging off (flow/lvs_setup.tcl) the two sides then compare
# finger by finger, so a change of nf at equal total W is a mismatch, as it is in silicon
# (diffusion sharing, gate resistance, matching).
proc die {msg} { puts stderr "lvs_fingers: error: $msg"; exit 2 }
if {[llength $argv] != 2} { die "usage: tclsh lvs_fingers.tcl IN OUT" }
lassign $argv in out
if {![file readable $in]} { die "netlist not found: $in" }
set f [open $in]; set text [read $f]; close $f
set cards [split [string map {"\n+" " "} $text] \n]
set o {}
set n 0
foreach c $cards {
    set w [regexp -all -inline {\S+} $c]
    if {![string match -nocase x* [lindex $w 0]] || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $w 5]]} { lappend o $c; continue }
    set nf 1; set m 1; set W ""
    foreach p [lrange $w 6 end] {
        if {[regexp -nocase {^nf=(.+)$} $p -> v]} { set nf $v }
        if {[regexp -nocase {^m=(.+)$} $p -> v]} { set m $v }
        if {[regexp -nocase {^w=(.+)$} $p -> v]} { set W $v }
    }
    foreach {name v} [list nf $nf m $m] {
        if {![string is integer -strict $v] || $v < 1} { die "$in: [lindex $w 0]: $name '$v' is not a positive integer" }
    }
    if {![string is double -strict $W] || $W <= 0} { die "$in: [lindex $w 0]: W '$W' is not a positive number (in um)" }
    # a finger's W to 12 significant digits: the quotient as exact as the netlist's W (6 digits
    # would move a 3.000303 um finger to 3.0003, by 1e-4, the tolerance of flow/lvs_setup.tcl itself)
    set wf [format %.12g [expr {double($W) / $nf}]]
    set k 0
    for {set i 0} {$i < $nf * $m} {incr i} {
        set nw [list "[lindex $w 0]_f[incr k]" {*}[lrange $w 1 5]]
        foreach p [lrange $w 6 end] {
            if {[regexp -nocase {^(nf|m)=} $p]} continue
            if {[regexp -nocase {^w=} $p]} { set p "W=$wf" }
            lappend nw $p
        }
        lappend o [join $nw " "]
    }
    incr n
}
set f [open $out w]; puts $f [join $o \n]; close $f
puts "lvs_fingers: $n MOSFETs written finger by finger to $out"
