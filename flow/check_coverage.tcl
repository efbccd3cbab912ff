#!/usr/bin/env tclsh
# check_coverage.tcl -tests FILE ?-coverage FILE? ?-unmet FILE? ?-spec FILE? ?-runs DIR? ?-tier ci|full? ?-specification FILE?
# Is every item of the specification either proven by a passing check or in the unmet list?
# Reads spec/coverage.md (one line per item: where it is built, or -, and its proof: row:<id> and
# test:<glob> tokens), the unmet list's three tables (spec/unmet.md) and this run: the row verdicts
# of the spec checker (flow/check_spec.tcl -gates on RUNS, tier ci by default: the runs of make test) and the test results of `make test`
# (FILE: "PASS <name>" / "FAIL <name>" / "MISS <name>" lines, written by tests/run_tests.sh; MISS:
# a planted fault's test that fails and stands in the unmet list's table of planted faults not
# caught).
# An item's proof holds when every token does: a binding row's verdict is PASS (a stretch row's
# PASS or MISS: measured and printed, it gates nothing), and every test the glob names ran and
# passed (at least one) but those that are listed misses, each in the unmet list's planted faults not caught (a
# glob that names only listed misses proves nothing). Then, per item:
#   where -   it must be in the unmet list's items; its proof must not hold (then it is built)
#   where set proven: it must not be in the unmet list; not proven: it must be listed, as an item
#             or through its rows (every failing row reads UNMET: its lines are listed figures)
# Also: the rows of the specification's tables (items of its "binding rows" and "stretch rows") hold
# its words: op, figure in `specified`, a limit not eased, kind binding for a binding row; every
# item of the unmet list is an item here, and every row of the spec table for which
# the specification gives a figure (`specified` not -) is named by some item's proof.
# Prints | item | section | where | proof | status | and the unmet list's items; exits 1 when an
# item is neither proven nor listed, or listed and proven; 2 on bad input (file and line named).
set repo [file dirname [file dirname [file normalize [info script]]]]
proc die {msg} { puts stderr "check_coverage: error: $msg"; exit 2 }
array set opt [list -coverage $repo/spec/coverage.md -unmet $repo/spec/unmet.md \
    -spec $repo/spec/spec_table.md -runs $repo/runs -tests {} -tier ci \
    -specification [file join [file dirname $repo] shared specification.md]]
foreach {k v} $argv {
    if {![info exists opt($k)] || $v eq ""} { die "bad option '$k' (usage: -tests FILE ?-coverage FILE? ?-unmet FILE? ?-spec FILE? ?-runs DIR? ?-tier ci|full? ?-specification FILE?)" }
    set opt($k) $v
}
if {[llength $argv] % 2} { die "options come in pairs: $argv" }
if {$opt(-tests) eq ""} { die "-tests FILE is required: the results of this run's tests (\"PASS <name>\" lines)" }
source [file join $repo flow md_table.tcl]
proc table {file head ncol} {
    if {[catch {md::read_table $file $head $ncol} rows]} { die $rows }
    return $rows
}

# the spec table's rows (the checker below validates the table whole): kind, specified, op, limit
set errs {}
foreach r [table $opt(-spec) "| id |" 12] {
    lassign [lindex $r 1] id - - - kind op limit - - - specified
    set RK($id) $kind; set RS($id) $specified; set RO($id) $op; set RL($id) $limit
}
# the specification's own words, to hold the rows' limits against (whitespace made single)
if {![file readable $opt(-specification)]} { die "$opt(-specification): cannot read the specification" }
set f [open $opt(-specification)]; set spectext [regsub -all {\s+} [read $f] " "]; close $f

# this run's tests
if {![file readable $opt(-tests)]} { die "$opt(-tests): cannot read the test results" }
set f [open $opt(-tests)]; set n 0
foreach line [split [read $f] \n] {
    incr n
    if {[string trim $line] eq ""} continue
    if {![regexp {^(PASS|FAIL|MISS) (\S+)$} $line -> st name]} { close $f; die "$opt(-tests):$n: expected 'PASS|FAIL|MISS <name>', got '$line'" }
    set TEST($name) $st
}
close $f

# the row verdicts of this run (the checker exits 1 on a failing line: its table still prints)
set rc [catch {exec tclsh $repo/flow/check_spec.tcl -spec $opt(-spec) -unmet $opt(-unmet) -runs $opt(-runs) -tier $opt(-tier) -gates 2>@1} out]
if {$rc && ([lindex $::errorCode 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] != 1)} { die "check_spec: $out" }
if {[catch {md::parse_table $out "| row | kind | lines |" 6 "check_spec's output"} vrows]} { die "check_spec printed no row verdicts: $vrows" }
foreach r $vrows { set RV([lindex $r 1 0]) [lindex $r 1 5] }
foreach id [array names RK] { if {![info exists RV($id)]} { die "check_spec printed no verdict for row '$id'" } }

# the unmet list's planted faults not caught (its table between the figures and the items)
foreach r [table $opt(-unmet) "| fault test |" 2] { set LFAULT([lindex $r 1 0]) [lindex $r 0] }
# the unmet list's items
foreach r [table $opt(-unmet) "| item |" 2] {
    lassign $r n cells
    set it [lindex $cells 0]
    if {[info exists LISTED($it)]} { die "$opt(-unmet):$n: item '$it' listed twice" }
    set LISTED($it) $n
}

# the coverage table
set items {}
foreach r [table $opt(-coverage) "| item |" 5] {
    lassign $r n cells
    lassign $cells it sec words where proof
    set at "$opt(-coverage):$n: item '$it'"
    if {$it eq "" || [info exists C($it)]} { die "$at: empty or duplicate" }
    if {$sec eq "" || $words eq ""} { die "$at: no section or words" }
    if {$where ne "-" && $proof eq "-"} { die "$at: built ($where) but no proof: name the row or test that shows it" }
    if {$proof ne "-"} {
        foreach tok $proof {
            if {[regexp {^row:(.+)$} $tok -> id]} {
                if {![info exists RK($id)]} { die "$at: proof '$tok': no row '$id' in $opt(-spec)" }
            } elseif {![regexp {^test:\S+$} $tok]} { die "$at: proof token '$tok' is not row:<id> or test:<name>" }
        }
    }
    set C($it) [list $sec $words $where $proof]
    lappend items $it
}
if {![llength $items]} { die "$opt(-coverage): no item" }
foreach it [array names LISTED] {
    if {![info exists C($it)]} { die "$opt(-unmet):$LISTED($it): item '$it' is not an item of $opt(-coverage)" }
}
# a row of the specification's tables (use case 2 and 5: "binding rows", "stretch rows"): the
# item's words are the specification's own, and every spec row its proof names has that op, that
# figure in `specified`, a limit that does not ease it, and (a binding row) kind binding; so a row
# cannot be eased by writing `-` in `specified`, by changing limit and `specified` together, or by
# turning a binding row into a stretch one
foreach it $items {
    lassign $C($it) sec words where proof
    if {![regexp {(binding|stretch) rows} $sec -> bkind]} continue
    if {[string first [regsub -all {\s+} $words " "] $spectext] < 0} { lappend errs "$it: its words '$words' are not the specification's ($opt(-specification))"; continue }
    set ops [regexp -all -inline {(<=|>=) (-?[0-9.]+)} $words]
    if {[llength $ops] != 3} { lappend errs "$it: its words give no single limit (op and figure): '$words'"; continue }
    lassign $ops - sop sfig
    set rows [lmap tok $proof {expr {[regexp {^row:(.+)$} $tok -> id] ? $id : [continue]}}]
    if {![llength $rows]} { lappend errs "$it: a row of the specification with no row: in its proof" }
    foreach id $rows {
        set why {}
        if {$RO($id) ne $sop} { lappend why "op $RO($id), not $sop" }
        if {$RS($id) eq "-" || ![string is double -strict $RS($id)] || $RS($id) != $sfig} { lappend why "specified '$RS($id)', not $sfig" }
        if {($sop eq "<=" && $RL($id) > $sfig) || ($sop eq ">=" && $RL($id) < $sfig)} { lappend why "limit $RO($id) $RL($id) eases $sop $sfig" }
        if {$bkind eq "binding" && $RK($id) ne "binding"} { lappend why "kind $RK($id), not binding" }
        if {[llength $why]} { lappend errs "$it: row $id does not hold the specification's '$words': [join $why {; }]" }
    }
}
# every row for which the specification gives a figure stays covered
foreach id [lsort [array names RS]] {
    if {$RS($id) eq "-"} continue
    set named 0
    foreach it $items { if {"row:$id" in [lindex $C($it) 3]} { set named 1; break } }
    if {!$named} { lappend errs "row $id (specified $RS($id)) is named by no item of $opt(-coverage): every row of the specification stays" }
}

# a token's verdict: {1 why} when it holds, {0 why} when not; a row token whose lines are all
# listed reads UNMET
proc token {tok} {
    if {[regexp {^row:(.+)$} $tok -> id]} {
        set v $::RV($id)
        set ok [expr {$v eq "PASS" || ($::RK($id) eq "stretch" && $v eq "MISS")}]
        return [list $ok "$id $v" [expr {$v eq "UNMET"}]]
    }
    set g [string range $tok 5 end]
    set names [lsort [array names ::TEST $g]]
    if {![llength $names]} { return [list 0 "test $g never ran" 0] }
    set bad [lmap t $names {expr {$::TEST($t) in {PASS MISS} ? [continue] : $t}}]
    if {[llength $bad]} { return [list 0 "test [join $bad {, }] FAIL" 0] }
    # a listed miss must stand in the unmet list's planted faults not caught; it proves nothing, the others must
    set miss [lmap t $names {expr {$::TEST($t) eq "MISS" ? $t : [continue]}}]
    set unl [lmap t $miss {expr {[info exists ::LFAULT($t)] ? [continue] : $t}}]
    if {[llength $unl]} { return [list 0 "test [join $unl {, }] MISS but not in the unmet list's planted faults" 0] }
    set np [expr {[llength $names] - [llength $miss]}]
    if {!$np} { return [list 0 "test [join $miss {, }] not caught (listed)" 1] }
    return [list 1 "$np test[expr {$np > 1 ? "s" : ""}] PASS[expr {[llength $miss] ? ", [llength $miss] listed as not caught ([join $miss {, }])" : ""}]" 0]
}

set nb 0; set nn 0; set np 0
puts "| item | section | where | proof | status |\n|---|---|---|---|---|"
foreach it $items {
    lassign $C($it) sec words where proof
    set listed [info exists LISTED($it)]
    set proven [expr {$proof ne "-"}]; set unmet_rows [expr {$proof ne "-"}]; set why {}
    if {$proof ne "-"} {
        foreach tok $proof {
            lassign [token $tok] ok w um
            if {!$ok} { set proven 0; lappend why $w; if {!$um} { set unmet_rows 0 } }
        }
    }
    if {$where eq "-"} {
        incr nn
        if {!$listed} { set st "ERROR: not built and not in the unmet list"; lappend errs "$it: not built (where -) and not in the unmet list ($opt(-unmet))" } \
        elseif {$proven} { set st "ERROR: its proof holds, yet where is -"; lappend errs "$it: its proof ($proof) holds: say where it is built and remove it from the unmet list" } \
        else { set st "not built (listed)" }
    } else {
        incr nb
        if {$proven && $listed} { set st "ERROR: proven, yet listed"; lappend errs "$it: built and proven, yet in the unmet list: remove it from $opt(-unmet)" } \
        elseif {$proven} { set st PASS; incr np } \
        elseif {$listed} { set st "listed: [join $why {; }]" } \
        elseif {$unmet_rows} { set st "UNMET (rows listed): [join $why {; }]" } \
        else { set st "ERROR: neither proven nor listed: [join $why {; }]"; lappend errs "$it: neither proven by a passing check nor in the unmet list ([join $why {; }])" }
    }
    puts "| $it | $sec | $where | $proof | $st |"
}
puts ""
if {![array size LISTED]} { puts "Unmet list, items of the specification not built: empty" } else {
    puts "Unmet list, items of the specification not built ([array size LISTED]):"
    foreach it $items { if {[info exists LISTED($it)]} { puts "- $it ([lindex $C($it) 0]): [lindex $C($it) 1]" } }
}
foreach e $errs { puts "error: $e" }
puts "\ncheck_coverage: [llength $items] items, $nb built ($np proven), $nn not built, [array size LISTED] in the unmet list, [llength $errs] errors"
exit [expr {[llength $errs] > 0}]
