#!/usr/bin/env tclsh
# worst_items.tcl -- a bench's worst value against the items it takes it over (tests/run_tests.sh
# runs it on every case of each block's worst.md).
#   tclsh tests/worst_items.tcl -log LOG -row ROW -items PATTERNS -worse GLOB ?-spec FILE?
# LOG      a bench run's ngspice.log, which prints "RESULT ROW <value>" once
# PATTERNS one or more Tcl regular expressions, separated by " ;; ", each matching a line of LOG
#          that holds one item the bench takes its worst over (a decision, a polarity at a common
#          mode, an output): every group but the last names the item (joined by a space), the
#          last is its figure
# GLOB     the item(s) the case makes worst (string match on the name)
# The row's op in the spec table says which item is the worst: the greatest for "<=", the least
# for ">=". Verdict:
#   - at least two items, each with a number for its figure;
#   - the worst item's name matches GLOB, and it is worse than every item whose name does not by
#     at least 2 % of its own size: the inputs are unequal, as the case says (else the case cannot
#     tell the worst from the best, and fails);
#   - RESULT equals the worst item within 0.1 % of its size (a figure printed to six digits); the
#     best item or any other reported instead fails.
# Prints the items in the order the log holds them (line, then place in the line), "worst item
# NAME at position I of N" and "worst ROW: PASS ..." or "worst ROW: FAIL ...". Exit 0 PASS, 1 FAIL,
# 2 when it cannot decide (no log, no RESULT or two, a figure not a number, fewer than two items,
# a bad pattern, a row not in the spec table).
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow md_table.tcl]
proc die {msg} { puts "worst_items: cannot decide: $msg"; exit 2 }
array set opt [list -spec [file join [file dirname $here] spec spec_table.md] -log {} -row {} -items {} -worse {}]
if {[llength $argv] % 2} { die "usage: tclsh tests/worst_items.tcl -log LOG -row ROW -items PATTERNS -worse GLOB ?-spec FILE?" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option $k" }
    set opt($k) $v
}
foreach k {-log -row -items -worse} { if {$opt($k) eq ""} { die "no $k given" } }
# the row's op
if {[catch {md::read_table $opt(-spec) "| id |" 12} rows]} { die $rows }
set op ""
foreach r $rows { lassign [lindex $r 1] id - - - - o; if {$id eq $opt(-row)} { set op $o } }
if {$op ni {<= >=}} { die "row $opt(-row): no line in the spec table's Rows with op <= or >= ($opt(-spec))" }
set sense [expr {$op eq "<=" ? 1 : -1}]   ;# worse = sense x figure greater
# the patterns
set pats {}
foreach p [split [string map [list " ;; " \x01] $opt(-items)] \x01] {
    set p [string trim $p]
    if {$p eq ""} continue
    if {[catch {regexp -- $p ""} e]} { die "pattern '$p': $e" }
    lappend pats $p
}
if {![llength $pats]} { die "no item pattern in '$opt(-items)'" }
if {![file readable $opt(-log)]} { die "no log $opt(-log)" }
set f [open $opt(-log)]; set lines [split [read $f] \n]; close $f
set items {}; set results {}; set n 0
foreach line $lines {
    incr n
    if {[regexp "^RESULT [string map {. \\.} $opt(-row)] (\\S+)\\s*\$" $line -> v]} { lappend results $v }
    foreach p $pats {
        set m [regexp -inline -indices -- $p $line]
        if {![llength $m]} continue
        if {[llength $m] < 3} { die "pattern '$p' has fewer than two groups (a name and a figure)" }
        set parts {}
        foreach g [lrange $m 1 end] { lappend parts [string range $line [lindex $g 0] [lindex $g 1]] }
        set fig [lindex $parts end]; set name [join [lrange $parts 0 end-1] " "]
        if {![string is double -strict $fig]} { die "line $n: item '$name' has figure '$fig', not a number: $line" }
        lappend items [list $n [lindex $m end 0] $name $fig]
    }
}
if {[llength $results] != 1} { die "[llength $results] RESULT lines of $opt(-row) in $opt(-log) (one expected)" }
set res [lindex $results 0]
if {![string is double -strict $res]} { die "RESULT $opt(-row) '$res' is not a number" }
if {[llength $items] < 2} { die "[llength $items] item(s) matched in $opt(-log): a worst needs two at least" }
set items [lsort -integer -index 0 [lsort -integer -index 1 $items]]
set i 0; set wi -1
foreach it $items {
    lassign $it ln - name fig
    puts "item [incr i]: $name $fig (line $ln)"
    if {$wi < 0 || $sense * $fig > $sense * $wfig} { set wi $i; set wname $name; set wfig $fig }
}
set N [llength $items]
puts "worst item $wname at position $wi of $N"
set why {}
if {![string match $opt(-worse) $wname]} {
    lappend why "the worst item is '$wname', not one the case makes worst ('$opt(-worse)'): the case does not hold the unequal inputs it says"
}
set gap [expr {0.02 * abs($wfig)}]
set i 0
foreach it $items {
    lassign $it - - name fig
    if {[incr i] == $wi || [string match $opt(-worse) $name]} continue
    if {$sense * ($wfig - $fig) < $gap} {
        lappend why "item '$name' ($fig) is within 2 % of the worst '$wname' ($wfig): the inputs are not unequal enough to tell the worst from another"
    }
}
if {[llength $why]} {
    puts "worst $opt(-row): FAIL [join $why {; }]"
    exit 1
}
if {abs($res - $wfig) > 0.001 * abs($wfig)} {
    set bi ""
    foreach it $items { lassign $it - - name fig; if {abs($res - $fig) <= 0.001 * abs($fig)} { set bi $name } }
    set which [expr {$bi eq "" ? "no item's figure" : "item '$bi'"}]
    puts "worst $opt(-row): FAIL reports $res ($which), not the worst item '$wname' ($wfig, op $op)"
    exit 1
}
puts "worst $opt(-row): PASS reports $res, the worst of $N items ('$wname', position $wi of $N, op $op)"
exit 0
