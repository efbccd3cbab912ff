#!/usr/bin/env tclsh
# rcx_gate.tcl RCX_SPICE SCH_LVS_SPICE CELL OUTDIR RC -- is the R+C netlist really the extracted
# circuit of RC corner RC with its parasitics? The rcx view replaces the schematic in every bench, so a netlist
# that lost its parasitics (or a device, or its pin order) would pass the spec rows silently.
# Pass only when
#   - .subckt CELL has the schematic's pins in the schematic's order (benches connect by position),
#   - every (model, L) has the schematic's total W (fingers and m summed), so no device is lost,
#   - the netlist holds parasitic resistors, and every signal net of the schematic carries
#     capacitance (supplies are not asked: they get no resistor network, see magic_steps.tcl),
#   - the extraction beside it (CELL.ext in the netlist's folder) ran in RC's style, ngspice(RC)
#     (nom: ngspice()), so a corner's benches never get another corner's parasitics,
#   - every net carries the capacitance of the capacitance-only netlist of the same extraction
#     beside it (CELL_conly.spice) within 1 %, coupling counted on both nets: splitting a net into
#     a resistor network moves its capacitance and adds none (flow/magic_steps.tcl,
#     rcx_caps_once, on the capacitance extresist counted twice); the same nets in both.
# Writes OUTDIR/rcx.gate ("rcx_RC PASS|FAIL <detail>"), OUTDIR/rcx_caps.txt (total C per net,
# fF: coupling counted on both nets) and OUTDIR/rcx_totals.txt (total R in ohm, total C in fF);
# exits 1 on FAIL, 2 on bad input.

proc die {msg} { puts stderr "rcx_gate: error: $msg"; exit 2 }
if {[llength $argv] != 5} { die "usage: tclsh rcx_gate.tcl RCX_SPICE SCH_LVS_SPICE CELL OUTDIR RC" }
lassign $argv rcx sch cell outdir rc
if {$rc ni {nom hrhc lrlc hrlc lrhc}} { die "unknown RC corner '$rc' (known: nom hrhc lrlc hrlc lrhc)" }

# SPICE lines of one .subckt, continuation lines joined; returns {pins cards}
proc read_subckt {file cell} {
    if {![file readable $file]} { die "netlist not found: $file" }
    set f [open $file]; set text [read $f]; close $f
    set cards {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend cards $line
    }
    set pins {}; set body {}; set in 0
    foreach c $cards {
        set w [regexp -all -inline {\S+} $c]
        if {!$in} {
            if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $cell} {
                set in 1; set pins [lrange $w 2 end]
            }
            continue
        }
        if {[string equal -nocase [lindex $w 0] .ends]} break
        lappend body $w
    }
    if {!$in} { die "$file: no '.subckt $cell'" }
    return [list $pins $body]
}

# number with a SPICE scale suffix -> value in the suffix-free unit
proc num {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumk]?)} $s -> v u]} { return "" }
    set k [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 a 1e-18} [string tolower $u]]
    return [expr {$v * $k}]
}
proc param {words name} {
    foreach w $words { if {[regexp -nocase "^${name}=(.+)\$" $w -> v]} { return $v } }
    return ""
}
proc root {net} { return [lindex [split $net .] 0] }
# the cards of BODY whose name starts with LETTER, each with its value (a number, else the gate
# stops naming FILE and WHAT the card is): a flat list {words value ...}
proc valued_cards {file body letter what} {
    set out {}
    foreach w $body {
        if {![string match -nocase ${letter}* [lindex $w 0]]} continue
        set v [num [lindex $w 3]]
        if {$v eq ""} { die "$file: $what value '[lindex $w 3]' is not a number" }
        lappend out $w $v
    }
    return $out
}
# capacitance per net of the capacitor cards of BODY (a net's own sub-nodes joined by a capacitor
# count it once) into array ARR; returns {count total}
proc caps_per_net {file body arr} {
    upvar $arr C
    set nc 0; set ctot 0.0
    foreach {w v} [valued_cards $file $body c capacitor] {
        incr nc; set ctot [expr {$ctot + $v}]
        foreach n [lsort -unique [list [root [lindex $w 1]] [root [lindex $w 2]]]] {
            if {$n eq "0"} continue
            if {![info exists C($n)]} { set C($n) 0 }
            set C($n) [expr {$C($n) + $v}]
        }
    }
    return [list $nc $ctot]
}

lassign [read_subckt $sch $cell] spins sbody
lassign [read_subckt $rcx $cell] rpins rbody
set why {}
if {$rpins ne $spins} { lappend why "pins '$rpins' differ from the schematic's '$spins'" }

# total W per model and L; schematic W is a device's total over its fingers (kit symbols)
foreach {body arr} [list $sbody SW $rbody RW] {
    foreach w $body {
        if {![string match -nocase x* [lindex $w 0]]} continue
        set model [lindex $w 5]
        if {![string match sky130_fd_pr__* $model]} continue
        set m 1
        foreach p {m mult} { set v [param $w $p]; if {$v ne "" && [string is double -strict $v]} { set m [expr {$m * $v}] } }
        set key "$model L=[format %.3f [num [param $w l]]]"
        set W [num [param $w w]]
        if {$W eq ""} { die "device without W: [join $w]" }
        if {![info exists ${arr}($key)]} { set ${arr}($key) 0 }
        set ${arr}($key) [expr {[set ${arr}($key)] + $W * $m}]
    }
}
foreach key [lsort -unique [concat [array names SW] [array names RW]]] {
    foreach a {SW RW} { if {![info exists ${a}($key)]} { set ${a}($key) 0 } }
    if {abs($SW($key) - $RW($key)) > 1e-3 * max($SW($key), $RW($key))} {
        lappend why "$key: total W [format %g $RW($key)] um extracted vs [format %g $SW($key)] um in the schematic"
    }
}

# signal nets of the schematic: every net a device or pin touches, but the supplies
set supplies {VDD VSS vdd vss}
set nets {}
foreach p $spins { if {$p ni $supplies} { lappend nets $p } }
foreach w $sbody {
    if {![string match -nocase x* [lindex $w 0]]} continue
    foreach n [lrange $w 1 4] { if {$n ni $supplies && $n ni $nets} { lappend nets $n } }
}
set nr 0; set rtot 0.0
foreach {w v} [valued_cards $rcx $rbody r resistor] {
    incr nr; set rtot [expr {$rtot + $v}]
}
lassign [caps_per_net $rcx $rbody C] nc ctot
if {$nr == 0} { lappend why "no parasitic resistor" }
set bare {}
foreach n $nets { if {![info exists C($n)] || $C($n) <= 0} { lappend bare $n } }
if {[llength $bare]} { lappend why "no capacitance on [join $bare {, }]" }

# each net's capacitance against the capacitance-only netlist of the same extraction, counted alike
set conlyf [file join [file dirname $rcx] ${cell}_conly.spice]
set worst ""
if {![file readable $conlyf]} {
    lappend why "no capacitance-only netlist $conlyf (capacitance per net not checked)"
} else {
    lassign [read_subckt $conlyf $cell] opins obody
    caps_per_net $conlyf $obody CO
    if {![array size CO]} { lappend why "$conlyf holds no capacitor (capacitance per net not checked)" }
    set off {}
    foreach n [lsort [array names CO]] {
        if {![info exists C($n)]} { lappend off "net $n: no capacitance in the R+C netlist, [format %.3f [expr {$CO($n) * 1e15}]] fF in the capacitance-only one"; continue }
        set d [expr {$C($n) - $CO($n)}]
        set pct [expr {$CO($n) > 0 ? 100.0 * $d / $CO($n) : ($d == 0 ? 0.0 : 1e9)}]
        if {$worst eq "" || abs($pct) > abs([lindex $worst 1])} { set worst [list $n $pct] }
        if {abs($d) > 0.01 * $CO($n) + 1e-19} {
            lappend off "net $n: [format %.3f [expr {$C($n) * 1e15}]] fF in the R+C netlist, [format %.3f [expr {$CO($n) * 1e15}]] fF in the capacitance-only one ([format %+.2f $pct] %, limit 1 %)"
        }
    }
    foreach n [lsort [array names C]] {
        if {![info exists CO($n)]} { lappend off "net $n: [format %.3f [expr {$C($n) * 1e15}]] fF in the R+C netlist, not in the capacitance-only one" }
    }
    if {[llength $off]} { lappend why "capacitance per net: [join $off {; }]" }
}

# the extraction style of the .ext the netlist was written from
set style [expr {$rc eq "nom" ? "ngspice()" : "ngspice($rc)"}]
set extf [file join [file dirname $rcx] $cell.ext]
if {![file readable $extf]} {
    lappend why "no extraction record $extf (style unknown)"
} else {
    set f [open $extf]; set ext [read $f]; close $f
    if {![regexp -line {^style (\S+)$} $ext -> got]} { set got ? }
    if {$got ne $style} { lappend why "extracted in style $got, not $style (RC corner $rc)" }
}

file mkdir $outdir
set f [open [file join $outdir rcx_caps.txt] w]
foreach n [lsort [array names C]] { puts $f "$n [format %.2f [expr {$C($n) * 1e15}]]" }
close $f
set f [open [file join $outdir rcx_totals.txt] w]
puts $f "R_ohm [format %.1f $rtot]\nC_fF [format %.2f [expr {$ctot * 1e15}]]"
close $f
if {![llength $why]} {
    set verdict "PASS $style: [llength [array names RW]] device kinds with the schematic's W, $nr R ([format %.0f $rtot] ohm), $nc C ([format %.1f [expr {$ctot * 1e15}]] fF), all [llength $nets] signal nets loaded, each net's C within 1 % of the capacitance-only extraction (largest off: [lindex $worst 0] [format %+.3f [lindex $worst 1]] %)"
} else {
    set verdict "FAIL [join $why {; }]"
}
set f [open [file join $outdir rcx.gate] w]; puts $f "rcx_$rc $verdict"; close $f
puts "rcx_$rc $cell: $verdict"
exit [expr {[llength $why] > 0}]
