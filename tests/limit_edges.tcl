#!/usr/bin/env tclsh
# limit_edges.tcl ?-spec FILE? ?-both? ?-single? ?-checker FILE? OUTDIR -- every limit of a spec
# table, tested at its edge. Generated from the table (check_spec.tcl -lines), not hand-listed: it
# writes synthetic results into runs trees under OUTDIR and runs the checker on each.
# All lines at once (default):
#   past     each value one step past its limit on the failing side (op <=: limit + step,
#            op >=: limit - step); each cross-check's second value one step past its tolerance
#            above the first        -> gating lines FAIL, other lines MISS (<role>), exit 1
#   past_lo  the same with the cross-checks' second values below the first -> as past
#   inside   one step inside on the passing side, cross-checks inside from above -> all PASS, exit 0
#   inside_lo  cross-checks inside from below                               -> all PASS, exit 0
#   at       exactly at the limit (limits are inclusive), cross-checks equal -> all PASS, exit 0
# One item among passing ones (-single): a checker that reports a row's best corner, or lets one
# good view cover a bad one, passes the cases above but fails these:
#   one line   for every row checked on several lines (corners x views), each line in turn one step
#              past its limit while every other line of the table sits one step inside -> that line
#              FAIL (MISS where it does not gate), every other line PASS, the row's verdict FAIL with
#              that line as its worst, checker exit 1 (a line that does not gate: row verdict as its
#              gating lines read, exit 0); its twin, that line one step inside and the row's other
#              lines exactly at their limits -> all PASS, exit 0
#   one xc     every cross-check line in turn past its tolerance, above and below the first value,
#              every spec line inside and every other cross-check equal -> that cross-check FAIL,
#              all else PASS, the row's verdict FAIL, exit 1; its twin just inside -> all PASS
#   listed     for every row with two gating lines or more, its first one listed in an unmet list:
#              past -> UNMET, row UNMET, exit 0; past with the second one past too -> row FAIL,
#              exit 1; inside while listed -> PASS-BUT-LISTED, row FAIL, exit 1
# step = 0.5 % of |limit| (1e-3 for a zero limit); for a cross-check, its allowed difference
# (tol x |first| + its absolute floor, if the table gives one) x (1 +/- 0.5 %), or where that
# difference is 0 (a first value of 0 without a floor) 1e-3 past either side and equal inside.
# The unmet list is an empty one here, so every gating line meets its plain verdict. Prints one
# line per case; exits 1 if any line of any case has the wrong status, 2 on bad input. With
# -both it also fails when the table has no line with op <= or none with op >= (with -single: no
# several-line row of either op). -checker runs another checker (the tests hand it broken copies,
# which must fail here).
set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo flow md_table.tcl]
proc die {msg} { puts stderr "limit_edges: error: $msg"; exit 2 }
set spec $repo/spec/spec_table.md
set cover 0
set single 0
set checker $repo/flow/check_spec.tcl
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -spec  { set spec [lindex $argv 1]; set argv [lrange $argv 2 end] }
        -both  { set cover 1; set argv [lrange $argv 1 end] }
        -single { set single 1; set argv [lrange $argv 1 end] }
        -checker { set checker [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
        default { die "bad option '[lindex $argv 0]'" }
    }
}
if {[llength $argv] != 1} { die "usage: tclsh limit_edges.tcl ?-spec FILE? ?-both? ?-single? ?-checker FILE? OUTDIR" }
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
# a spec line's value: past, inside or at its limit
proc value {where op limit} {
    set s [step $limit]
    switch -- $where {
        past   { return [expr {$op eq "<=" ? $limit + $s : $limit - $s}] }
        inside { return [expr {$op eq "<=" ? $limit - $s : $limit + $s}] }
        at     { return $limit }
    }
}
# a cross-check's second value against its first a: past or inside its band above or below, or equal
proc xvalue {where a tol atol} {
    set d [expr {abs($a) * $tol + $atol}]
    switch -- $where {
        past      { return [expr {$a + ($d > 0 ? $d * 1.005 : 1e-3)}] }
        past_lo   { return [expr {$a - ($d > 0 ? $d * 1.005 : 1e-3)}] }
        inside    { return [expr {$d > 0 ? $a + $d * 0.995 : $a}] }
        inside_lo { return [expr {$d > 0 ? $a - $d * 0.995 : $a}] }
        at        { return $a }
    }
}

file delete -force $out
file mkdir $out
set empty $out/unmet_empty.md
set f [open $empty w]
puts $f "| row | corner | view | reason | out of reach |\n|---|---|---|---|---|\n\n| item | reason |\n|---|---|\n\n| fault test | reason |\n|---|---|"
close $f

# fill ROOT SPECWHERE XCWHERE: write every line's result under ROOT. SPECWHERE and XCWHERE are
# dicts from "<id> <corner> <view>" (a cross-check: "xc <id> <corner> <view>") to a position,
# with the key "*" for every line not named. Returns the spec values written (a dict).
proc fill {root specwhere xcwhere} {
    global slines xlines BLOCK BENCH
    file mkdir $root
    set vals {}
    set files {}
    foreach l $slines {
        lassign $l id c v op limit gate
        set w [expr {[dict exists $specwhere "$id $c $v"] ? [dict get $specwhere "$id $c $v"] : [dict get $specwhere *]}]
        set x [value $w $op $limit]
        dict set vals "$id $c $v" $x
        dict lappend files [file join $root $BLOCK($id) $BENCH($id)-$c-$v] "$id [format %.10g $x]"
    }
    foreach l $xlines {
        lassign $l id xb c v tol atol
        if {$atol eq ""} { set atol 0 }
        # the first value is the row's own result at that line (written above when the row is
        # measured there; else a stand-in of 1)
        if {[dict exists $vals "$id $c $v"]} { set a [dict get $vals "$id $c $v"] } else {
            set a 1.0
            dict lappend files [file join $root $BLOCK($id) $BENCH($id)-$c-$v] "$id [format %.10g $a]"
        }
        set w [expr {[dict exists $xcwhere "xc $id $c $v"] ? [dict get $xcwhere "xc $id $c $v"] : [dict get $xcwhere *]}]
        dict lappend files [file join $root $BLOCK($id) $xb-$c-$v] "$id [format %.10g [xvalue $w $a $tol $atol]]"
    }
    dict for {d ls} $files {
        file mkdir $d
        set f [open $d/results.txt a]; puts $f [join $ls \n]; close $f
    }
    return $vals
}

# run the checker on ROOT; returns {exit-code output} and keeps the output in ROOT/checker.txt
proc check {root {unmet ""}} {
    global checker spec empty
    if {$unmet eq ""} { set unmet $empty }
    set rc [catch {exec tclsh $checker -spec $spec -unmet $unmet -runs $root 2>@1} res]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    if {$rc && [lindex $::errorCode 0] ne "CHILDSTATUS"} { die "checker: $res" }
    set f [open $root/checker.txt w]; puts $f $res; close $f
    return [list $code $res]
}
# the statuses the checker printed: "spec <id> <c> <v>", "xc <id> <c> <v>", "row <id>" -> status;
# "worst <id>" -> the row's worst line
# (read with the project's table reader; a table the checker did not print leaves its lines "not printed")
proc statuses {res} {
    set st {}
    foreach {head ncol} {"| row | corner | view | value |" 7 "| row | corner | view | first |" 8 "| row | kind | lines |" 6} {
        if {[catch {md::parse_table $res $head $ncol "checker output"} rows]} continue
        foreach r $rows {
            set c [lindex $r 1]
            switch -- $ncol {
                7 { dict set st "spec [lrange $c 0 2]" [lindex $c 6] }
                8 { dict set st "xc [lrange $c 0 2]" [lindex $c 7] }
                6 { dict set st "row [lindex $c 0]" [lindex $c 5]; dict set st "worst [lindex $c 0]" [lindex $c 3] }
            }
        }
    }
    return $st
}
proc got {st key} { return [expr {[dict exists $st $key] ? [dict get $st $key] : "not printed"}] }

set bad 0
if {!$single} {
foreach case {past past_lo inside inside_lo at} {
    set root $out/$case
    set sw [dict create * [expr {[string match past* $case] ? "past" : $case eq "at" ? "at" : "inside"}]]
    set xw [dict create * $case]
    fill $root $sw $xw
    lassign [check $root] code res
    set st [statuses $res]
    # expected status of every line
    set why {}
    set ngate 0
    foreach l $slines {
        lassign $l id c v op limit gate
        if {$gate} { incr ngate }
        set want [expr {[string match past* $case] ? ($gate ? "FAIL" : "MISS *") : "PASS"}]
        set g [got $st "spec $id $c $v"]
        if {![string match $want $g]} { lappend why "$id $c $v: '$g', expected '$want'" }
    }
    foreach l $xlines {
        lassign $l id xb c v tol
        set want [expr {[string match past* $case] ? "FAIL" : "PASS"}]
        set g [got $st "xc $id $c $v"]
        if {$g ne $want} { lappend why "cross-check $id $c $v: '$g', expected '$want'" }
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
}

# --- one item among passing ones
# verify a checker output: every line PASS but those WANTS names (a dict "spec|xc <id> <c> <v>" ->
# status pattern), the row's verdict RVWANT and worst line WORST (- to skip), the exit CODE; returns
# the list of what is wrong
proc verify {code st wants row rvwant worst wantcode} {
    global slines xlines
    set why {}
    foreach l $slines {
        lassign $l id c v
        set k "spec $id $c $v"
        set w [expr {[dict exists $wants $k] ? [dict get $wants $k] : "PASS"}]
        if {![string match $w [got $st $k]]} { lappend why "$id $c $v: '[got $st $k]', expected '$w'" }
    }
    foreach l $xlines {
        lassign $l id xb c v
        set k "xc $id $c $v"
        set w [expr {[dict exists $wants $k] ? [dict get $wants $k] : "PASS"}]
        if {![string match $w [got $st $k]]} { lappend why "cross-check $id $c $v: '[got $st $k]', expected '$w'" }
    }
    foreach r [lsort -unique [lmap l $slines {lindex $l 0}]] {
        set w [expr {$r eq $row ? $rvwant : "PASS"}]
        if {[got $st "row $r"] ne $w} { lappend why "row $r verdict '[got $st "row $r"]', expected '$w'" }
    }
    if {$worst ne "-" && [got $st "worst $row"] ne $worst} { lappend why "row $row worst line '[got $st "worst $row"]', expected '$worst'" }
    if {$code != $wantcode} { lappend why "checker exit $code, expected $wantcode" }
    return $why
}
proc report {name root why okmsg} {
    if {[llength $why]} {
        incr ::bad
        puts "single $name: FAIL ([llength $why] wrong; checker output: $root/checker.txt)"
        foreach w [lrange $why 0 5] { puts "  $w" }
        return 0
    }
    puts "single $name: ok, $okmsg"
    return 1
}

# the rows checked on several lines, their lines in table order, and each line's kind
set multi {}
foreach l $slines {
    lassign $l id c v op limit gate
    dict lappend RL $id $l
}
dict for {id ls} $RL { if {[llength $ls] > 1} { lappend multi $id } }
set kinds {}
foreach id $multi {
    set gl [lmap l [dict get $RL $id] {expr {[lindex $l 5] ? $l : [continue]}}]
    set op [lindex [dict get $RL $id] 0 3]
    if {$op ni $kinds} { lappend kinds $op }
    set n 0; set okn 0
    foreach l [dict get $RL $id] {
        lassign $l - c v op limit gate
        incr n
        set key "$id $c $v"
        # past: this line one step past, every other line of the table one step inside
        set root $out/single/$id-$c-$v-past
        fill $root [dict create * inside $key past] [dict create * at]
        lassign [check $root] code res
        if {$gate} {
            set why [verify $code [statuses $res] [dict create "spec $key" FAIL] $id FAIL "$c/$v" 1]
            set msg "FAIL, row FAIL with worst $c/$v, exit 1"
        } else {
            # a line that gates nothing: MISS, the row as its gating lines read (a row with none: MISS)
            set rv [expr {[llength $gl] ? "PASS" : "MISS"}]
            set why [verify $code [statuses $res] [dict create "spec $key" "MISS *"] $id $rv - 0]
            set msg "MISS (gates nothing), row $rv, exit 0"
        }
        set a [report "$id $c $v one step past" $root $why $msg]
        # twin: this line one step inside, the row's other lines exactly at their limits
        set root $out/single/$id-$c-$v-twin
        set sw [dict create * inside]
        foreach o [dict get $RL $id] { dict set sw "[lrange $o 0 2]" at }
        dict set sw $key inside
        fill $root $sw [dict create * at]
        lassign [check $root] code res
        set b [report "$id $c $v twin one step inside" $root [verify $code [statuses $res] {} $id PASS - 0] "all PASS, exit 0"]
        if {$a && $b} { incr okn }
    }
    puts "single_row $id ([lindex [dict get $RL $id] 0 3]): $okn of $n lines ([llength $gl] gating) each alone one step past -> [expr {[llength $gl] ? "FAIL the row and the sign-off" : "MISS, gates nothing"}], twin one step inside -> PASS"
}
# each cross-check line alone past its tolerance, above and below the first value
foreach l $xlines {
    lassign $l id xb c v tol atol
    set key "xc $id $c $v"
    set okn 0
    foreach side {past past_lo} {
        set root $out/single/xc-$id-$c-$v-$side
        fill $root [dict create * inside] [dict create * at $key $side]
        lassign [check $root] code res
        incr okn [report "cross-check $id $c $v $side" $root [verify $code [statuses $res] [dict create $key FAIL] $id FAIL - 1] "FAIL, row FAIL, exit 1"]
    }
    foreach side {inside inside_lo} {
        set root $out/single/xc-$id-$c-$v-$side
        fill $root [dict create * inside] [dict create * at $key $side]
        lassign [check $root] code res
        incr okn [report "cross-check $id $c $v twin $side" $root [verify $code [statuses $res] {} $id PASS - 0] "all PASS, exit 0"]
    }
    puts "single_xc $id $c $v: $okn of 4 (past its tolerance above and below -> FAIL the row and the sign-off; just inside either side -> PASS)"
}
# the unmet list against a row's verdict: for every row with two gating lines or more, its first
# gating line L1 listed in an unmet list of its own:
#   listed      L1 one step past, all else inside -> L1 UNMET, row UNMET, exit 0
#   listed+one  L1 past and the row's second gating line L2 past, not listed -> L1 UNMET, L2 FAIL,
#               row FAIL, exit 1 (a listed line never hides another failing one)
#   listed_ok   L1 one step inside while still listed -> L1 PASS-BUT-LISTED, row FAIL, exit 1
set nlisted 0
foreach id $multi {
    set gl [lmap l [dict get $RL $id] {expr {[lindex $l 5] ? $l : [continue]}}]
    if {[llength $gl] < 2} continue
    lassign [lindex $gl 0] - c1 v1; lassign [lindex $gl 1] - c2 v2
    set um $out/single/unmet-$id.md
    set f [open $um w]
    puts $f "| row | corner | view | reason | out of reach |\n|---|---|---|---|---|\n| $id | $c1 | $v1 | listed by the test | - |\n\n| item | reason |\n|---|---|\n\n| fault test | reason |\n|---|---|"
    close $f
    set k1 "spec $id $c1 $v1"; set k2 "spec $id $c2 $v2"
    set root $out/single/listed-$id
    fill $root [dict create * inside "$id $c1 $v1" past] [dict create * at]
    lassign [check $root $um] code res
    set ok [report "$id $c1 $v1 listed, one step past" $root [verify $code [statuses $res] [dict create $k1 UNMET] $id UNMET - 0] "UNMET, row UNMET, exit 0"]
    set root $out/single/listed_plus-$id
    fill $root [dict create * inside "$id $c1 $v1" past "$id $c2 $v2" past] [dict create * at]
    lassign [check $root $um] code res
    incr ok [report "$id $c1 $v1 listed and $c2 $v2 not, both past" $root [verify $code [statuses $res] [dict create $k1 UNMET $k2 FAIL] $id FAIL - 1] "UNMET and FAIL, row FAIL, exit 1"]
    set root $out/single/listed_ok-$id
    fill $root [dict create * inside] [dict create * at]
    lassign [check $root $um] code res
    incr ok [report "$id $c1 $v1 listed, one step inside" $root [verify $code [statuses $res] [dict create $k1 PASS-BUT-LISTED] $id FAIL - 1] "PASS-BUT-LISTED, row FAIL, exit 1"]
    puts "single_listed $id: $ok of 3 (a listed line past: UNMET; with another line past: FAIL; a listed line that passes: FAIL)"
    incr nlisted
}
if {![llength $multi]} { incr bad; puts "limit_edges: FAIL $spec has no row checked on several lines" }
if {!$nlisted} { incr bad; puts "limit_edges: FAIL $spec has no row with two gating lines: the unmet list's cases are not covered" }
foreach op [expr {$cover ? {<= >=} : {}}] {
    if {$op ni $kinds} { incr bad; puts "limit_edges: FAIL $spec has no several-line row with op $op: that side is not covered" }
}
exit [expr {$bad > 0}]
