#!/usr/bin/env tclsh
# limit_edges.tcl ?-spec FILE? ?-both? ?-checker FILE? OUTDIR -- every limit of a spec table, tested at its edge. Generated
# from the table (check_spec.tcl -lines), not hand-listed: for every spec line and every
# cross-check line it writes synthetic results into runs trees under OUTDIR and runs the checker:
#   past     each value one step past its limit on the failing side (op <=: limit + step,
#            op >=: limit - step); each cross-check's second value one step past its tolerance
#            above the first        -> gating lines FAIL, other lines MISS (<role>), exit 1
#   past_lo  the same with the cross-checks' second values below the first -> as past
#   inside   one step inside on the passing side, cross-checks inside from above -> all PASS, exit 0
#   inside_lo  cross-checks inside from below                               -> all PASS, exit 0
#   at       exactly at the limit (limits are inclusive), cross-checks equal -> all PASS, exit 0
# step = 0.5 % of |limit| (1e-3 for a zero limit); for a cross-check, its allowed difference
# (tol x |first| + its absolute floor, if the table gives one) x (1 +/- 0.5 %), or where that
# difference is 0 (a first value of 0 without a floor) 1e-3 past either side and equal inside.
# The unmet list is an empty one here, so every gating line meets its plain verdict. Prints one
# line per case; exits 1 if any line of any case has the wrong status, 2 on bad input. With
# -both it also fails when the table has no line with op <= or none with op >=. -checker runs
# another checker (the tests hand it a broken copy, which must fail here).
set repo [file dirname [file dirname [file normalize [info script]]]]
proc die {msg} { puts stderr "limit_edges: error: $msg"; exit 2 }
set spec $repo/spec/spec_table.md
set cover 0
set checker $repo/flow/check_spec.tcl
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -spec  { set spec [lindex $argv 1]; set argv [lrange $argv 2 end] }
        -both  { set cover 1; set argv [lrange $argv 1 end] }
        -checker { set checker [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
        default { die "bad option '[lindex $argv 0]'" }
    }
}
if {[llength $argv] != 1} { die "usage: tclsh limit_edges.tcl ?-spec FILE? ?-both? ?-checker FILE? OUTDIR" }
set out [file normalize [lindex $argv 0]]

if {[catch {exec tclsh $checker -spec $spec -lines *} lines]} { die "check_spec -lines: $lines" }
set slines {}; set xlines {}
foreach l [split $lines \n] {
    switch -- [lindex $l 0] {
        spec { lappend slines [lrange $l 1 end] }
        xc   { lappend xlines [lrange $l 1 end] }
    }
}
if {![llength $slines]} { die "$spec defines no spec line" }
set ops [lsort -unique [lmap l $slines {lindex $l 3}]]

# the bench and block of every row id, as the checker reads the Rows table
if {[catch {exec tclsh $checker -spec $spec -info rows} rows]} { die "check_spec -info rows: $rows" }
foreach l [split $rows \n] { lassign $l id block bench; set BENCH($id) $bench; set BLOCK($id) $block }

proc step {limit} { return [expr {$limit == 0 ? 1e-3 : 0.005 * abs($limit)}] }
proc write_result {root block bench c v id x} {
    set d [file join $root $block $bench-$c-$v]
    file mkdir $d
    set f [open $d/results.txt a]; puts $f "$id [format %.10g $x]"; close $f
}

file delete -force $out
file mkdir $out
set empty $out/unmet_empty.md
set f [open $empty w]; puts $f "| row | corner | view | reason |\n|---|---|---|---|"; close $f

set bad 0
foreach case {past past_lo inside inside_lo at} {
    set root $out/$case
    file mkdir $root
    foreach l $slines {
        lassign $l id c v op limit gate
        set s [step $limit]
        switch -glob -- $case {
            past*   { set x [expr {$op eq "<=" ? $limit + $s : $limit - $s}] }
            inside* { set x [expr {$op eq "<=" ? $limit - $s : $limit + $s}] }
            at      { set x $limit }
        }
        write_result $root $BLOCK($id) $BENCH($id) $c $v $id $x
        set VAL($case,$id,$c,$v) $x
    }
    foreach l $xlines {
        lassign $l id xb c v tol atol
        if {$atol eq ""} { set atol 0 }
        set key $case,$id,$c,$v
        # the first value is the row's own result at that line (written above when the row is
        # measured there; else a stand-in of 1)
        if {[info exists VAL($key)]} { set a $VAL($key) } else {
            set a 1.0
            write_result $root $BLOCK($id) $BENCH($id) $c $v $id $a
        }
        # the allowed difference: tol x |first| plus the absolute floor, if any; a first value of 0
        # (a zero limit met exactly) with no floor has no band at all: the checker passes only an
        # equal second value, so one step (1e-3) either side must fail and an equal one pass
        set d [expr {abs($a) * $tol + $atol}]
        switch -- $case {
            past      { set x [expr {$a + ($d > 0 ? $d * 1.005 : 1e-3)}] }
            past_lo   { set x [expr {$a - ($d > 0 ? $d * 1.005 : 1e-3)}] }
            inside    { set x [expr {$d > 0 ? $a + $d * 0.995 : $a}] }
            inside_lo { set x [expr {$d > 0 ? $a - $d * 0.995 : $a}] }
            at        { set x $a }
        }
        write_result $root $BLOCK($id) $xb $c $v $id $x
    }
    set rc [catch {exec tclsh $checker -spec $spec -unmet $empty -runs $root 2>@1} res]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    if {$rc && [lindex $::errorCode 0] ne "CHILDSTATUS"} { die "checker: $res" }
    set f [open $root/checker.txt w]; puts $f $res; close $f
    # expected status of every line
    set why {}
    set ngate 0
    foreach l $slines {
        lassign $l id c v op limit gate
        if {$gate} { incr ngate }
        set want [expr {[string match past* $case] ? ($gate ? "FAIL" : "MISS *") : "PASS"}]
        set pat "| $id | $c | $v | *"
        set got ""
        foreach r [split $res \n] { if {[string match $pat $r] && [llength [split $r |]] == 9} { set got [string trim [lindex [split $r |] 7]] } }
        if {![string match $want $got]} { lappend why "$id $c $v: '$got', expected '$want'" }
    }
    set xgot {}
    set in 0
    foreach r [split $res \n] {
        if {[string match "Cross-checks*" $r]} { set in 1; continue }
        if {$in && [regexp {^\| (\S+) \| (\S+) \| (\S+) \|.*\| (PASS|FAIL) \|$} $r -> id c v st]} { dict set xgot "$id $c $v" $st }
    }
    foreach l $xlines {
        lassign $l id xb c v tol
        set want [expr {[string match past* $case] ? "FAIL" : "PASS"}]
        set got [expr {[dict exists $xgot "$id $c $v"] ? [dict get $xgot "$id $c $v"] : "not printed"}]
        if {$got ne $want} { lappend why "cross-check $id $c $v: '$got', expected '$want'" }
    }
    set want_code [expr {[string match past* $case] && ($ngate || [llength $xlines]) ? 1 : 0}]
    if {$code != $want_code} { lappend why "checker exit $code, expected $want_code" }
    set n [expr {[llength $slines] + [llength $xlines]}]
    if {[llength $why]} {
        incr bad
        puts "limit_edges $case: FAIL ([llength $why] of $n lines wrong; checker output: $root/checker.txt)"
        foreach w [lrange $why 0 9] { puts "  $w" }
    } else {
        puts "limit_edges $case: ok, $n lines ([llength $slines] spec, $ngate gating, [llength $xlines] cross-check), checker exit $code"
    }
}
foreach op [expr {$cover ? {<= >=} : {}}] {
    if {$op ni $ops} { incr bad; puts "limit_edges: FAIL $spec has no row with op $op: that side is not covered" }
}
exit [expr {$bad > 0}]
