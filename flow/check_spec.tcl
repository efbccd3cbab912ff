#!/usr/bin/env tclsh
# check_spec.tcl - compare measured results against spec/spec_table.md.
#
# usage: tclsh flow/check_spec.tcl ?-spec FILE? ?-unmet FILE? ?-runs DIR?
#            ?-block NAME? ?-rows GLOB? ?-corners LIST? ?-views LIST? ?-gates?
#        or: tclsh flow/check_spec.tcl -runlist BLOCK   (the runs the table asks of a block)
# Exit 0 = all binding rows pass, 1 = a failure, 2 = bad input (the
# message names the file and line so CI logs point straight at it).

set repo [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh flow/check_spec.tcl ?-spec FILE? ?-unmet FILE? ?-runs DIR?\
?-block NAME? ?-rows GLOB? ?-corners LIST? ?-views LIST? ?-gates? | -runlist BLOCK"

proc die {msg} { puts stderr "check_spec: error: $msg"; exit 2 }

# Option lists may come from CI as "tt,ss" or "tt ss"; accept both.
proc splitlist {s} { return [regexp -all -inline {[^\s,]+} $s] }

array set opt [list -spec $repo/spec/spec_table.md -unmet $repo/spec/unmet.md \
    -runs $repo/runs -rows * -corners {} -views {} -gates 0 -runlist {} -block {}]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-gates"} { set opt(-gates) 1; continue }
    if {![info exists opt($a)] || $i + 1 >= [llength $argv]} {
        puts stderr "check_spec: error: bad option '$a'\n$usage"; exit 2
    }
    set opt($a) [lindex $argv [incr i]]
}

# Read the first pipe table whose header starts with $head. Escaped pipes
# (\|) are swapped for a control char before splitting so that quantity
# text like |outp-outn| never shifts columns, then restored for display.
# Returns a list of {lineno cells}.
proc read_table {file head ncol} {
    if {![file readable $file]} { die "$file: cannot read file" }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set rows {}; set in 0; set n 0
    foreach line $lines {
        incr n; set t [string trim $line]
        if {!$in} { if {[string match "$head*" $t]} { set in 1 }; continue }
        if {![string match |* $t]} break                  ;# table ended
        if {[regexp {^\|[\s|:-]*$} $t]} continue           ;# |---| rule
        set t [string map [list \\| \x01] $t]
        if {![string match *| $t]} { die "$file:$n: table line does not end in '|'" }
        set cells {}
        foreach c [lrange [split $t |] 1 end-1] {
            lappend cells [string map [list \x01 |] [string trim $c]]
        }
        if {[llength $cells] != $ncol} {
            die "$file:$n: expected $ncol cells, found [llength $cells]"
        }
        lappend rows [list $n $cells]
    }
    if {!$in} { die "$file: no table header '$head'" }
    return $rows
}

# --- spec table: validate every row, even those filtered out, so a broken
# row cannot hide behind a -rows filter.
set spec {}; set blocks {}
foreach r [read_table $opt(-spec) "| id |" 12] {
    lassign $r n cells
    lassign $cells id block bench qty kind op limit unit corners views brief reason
    set where "$opt(-spec):$n: row '$id'"
    if {$id eq "" || [info exists S($id)]} { die "$where: empty or duplicate id" }
    if {$kind ni {binding stretch}} { die "$where: kind '$kind' not binding|stretch" }
    if {$op ni {<= >=}} { die "$where: op '$op' not <= or >=" }
    if {![string is double -strict $limit]} { die "$where: limit '$limit' not a number" }
    if {$brief ne "-" && ![string is double -strict $brief]} { die "$where: brief '$brief' not a number or -" }
    if {$bench eq "" || [string match *-* $bench]} { die "$where: bench '$bench' empty or contains '-'" }
    if {![llength $corners] || ![llength $views]} { die "$where: empty corners or views" }
    set S($id) [list $bench $kind $op $limit $unit $corners $views $brief]
    lappend blocks $block
    set B($id) $block
    lappend spec $id
}

# -runlist BLOCK: print the runs the spec asks of one block, "<bench> <corner> <view>" a line
# (the cell Makefile builds its simulation targets from this, so the table is the only list).
if {$opt(-runlist) ne ""} {
    foreach id $spec {
        lassign $S($id) bench - - - - corners views
        if {$B($id) ne $opt(-runlist)} continue
        foreach c $corners { foreach v $views { puts "$bench $c $v" } }
    }
    exit 0
}

# --- unmet list: each entry must name a real binding row and a corner/view
# that row is measured at, else it could never match and never shrink.
set unmet {}
foreach r [read_table $opt(-unmet) "| row |" 4] {
    lassign $r n cells
    lassign $cells id c v why
    set where "$opt(-unmet):$n"
    if {![info exists S($id)]} { die "$where: row '$id' is not in the spec table" }
    lassign $S($id) - kind - - - corners views
    if {$kind ne "binding"} { die "$where: row '$id' is a stretch row; only binding rows belong here" }
    if {$c ne "*" && $c ni $corners} { die "$where: row '$id' has no corner '$c'" }
    if {$v ne "*" && $v ni $views} { die "$where: row '$id' has no view '$v'" }
    lappend unmet [list $id $c $v $why]
}

if {![file isdirectory $opt(-runs)]} { puts stderr "check_spec: warning: runs folder $opt(-runs) not found; every value is missing" }

# --- results: key by bench,row,corner,view so a number written by the wrong
# bench (e.g. a stale copy) is never credited to a row measured elsewhere.
# only the folders of cells the table names: runs/tests/ holds planted faults, never credited
set celldirs [lmap b [lsort -unique $blocks] {file join $opt(-runs) $b}]
foreach rf [lsort [concat {*}[lmap d $celldirs {glob -nocomplain -types f $d/*/results.txt}]]] {
    set dir [file tail [file dirname $rf]]
    if {![regexp {^(.+)-([^-]+)-([^-]+)$} $dir -> b c v]} continue
    set f [open $rf]; set n 0
    foreach line [split [read $f] \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> rid rv] || ![string is double -strict $rv]} {
            close $f; die "$rf:$n: expected '<row-id> <number>', got '$line'"
        }
        set key [list $b $rid $c $v]
        if {[info exists R($key)]} { puts stderr "check_spec: warning: $rf:$n: duplicate result for $key, keeping the first" } \
        else { set R($key) $rv }
    }
    close $f
}

proc unmet_match {id c v} {
    foreach u $::unmet {
        lassign $u uid uc uv
        if {$uid eq $id && ($uc eq "*" || $uc eq $c) && ($uv eq "*" || $uv eq $v)} { return 1 }
    }
    return 0
}

set fcorn [splitlist $opt(-corners)]; set fview [splitlist $opt(-views)]
set nl 0; set np 0; set nf 0; set nu 0; set errs {}
puts "| row | corner | view | value | limit | margin | status |"
puts "|---|---|---|---|---|---|---|"
foreach id $spec {
    set keep 0
    foreach g [splitlist $opt(-rows)] { if {[string match $g $id]} { set keep 1 } }
    if {$opt(-block) ne "" && $B($id) ne $opt(-block)} continue
    if {!$keep} continue
    lassign $S($id) bench kind op limit unit corners views brief
    set lim "$op $limit $unit"
    if {$brief ne "-" && $brief != $limit} { append lim " (brief $brief)" }
    foreach c $corners {
        if {[llength $fcorn] && $c ni $fcorn} continue
        foreach v $views {
            if {[llength $fview] && $v ni $fview} continue
            incr nl
            set key [list $bench $id $c $v]
            if {[info exists R($key)]} {
                set x $R($key)
                set m [expr {$op eq "<=" ? $limit - $x : $x - $limit}]
                set val "[format %.4g $x] $unit"
                set mar "[format %+.4g $m] $unit"
                # A zero limit has no meaningful relative margin.
                if {$limit != 0} { append mar [format " (%.1f %%)" [expr {100.0 * $m / abs($limit)}]] }
                set ok [expr {$m >= 0}]
            } else {
                set val missing; set mar ""; set ok 0
            }
            if {$kind eq "stretch"} {
                # Stretch rows are reported but never gate CI.
                set st [expr {$ok ? "PASS" : ($val eq "missing" ? "missing (stretch)" : "MISS (stretch)")}]
            } elseif {[unmet_match $id $c $v]} {
                # The unmet list may only shrink: a listed row that passes
                # is a failure until someone deletes its line.
                if {$ok} {
                    set st PASS-BUT-LISTED; incr nf
                    lappend errs "unmet list: $id $c $v now passes: remove it from spec/unmet.md"
                } else { set st UNMET; incr nu }
            } else {
                set st [expr {$ok ? "PASS" : "FAIL"}]
                if {!$ok} { incr nf }
            }
            if {$st eq "PASS"} { incr np }
            set ST($id,$c,$v) $st
            puts "| $id | $c | $v | $val | $lim | $mar | $st |"
        }
    }
}

# A typo in -rows must not turn into a silent green run.
if {$nl == 0} { die "no spec line matches -rows '$opt(-rows)' -corners '$opt(-corners)' -views '$opt(-views)'" }
puts ""
if {![llength $unmet]} { puts "Unmet list: empty" } else {
    puts "Unmet list (spec/unmet.md):"
    foreach u $unmet {
        lassign $u id c v why
        set now {}
        foreach k [lsort [array names ST $id,*]] {
            lassign [split $k ,] - kc kv
            if {($c eq "*" || $c eq $kc) && ($v eq "*" || $v eq $kv)} { lappend now "$kc/$kv $ST($k)" }
        }
        if {![llength $now]} { set now "not checked (filtered out)" } else { set now [join $now ", "] }
        puts "- $id $c $v: $why -- now: $now"
    }
}
foreach e $errs { puts "error: $e" }

# Gate files (<runs>/<cell>/<step>/<gate>.gate: DRC, LVS, rcx) are per cell; a FAIL there blocks
# like a spec FAIL, and so does a sign-off gate that never ran for a cell the spec table names.
if {$opt(-gates)} {
    puts "\n| cell | gate | status | detail |\n|---|---|---|---|"
    set seen {}
    foreach gf [lsort [concat {*}[lmap d $celldirs {glob -nocomplain -types f $d/*/*.gate}]]] {
        set cell [file tail [file dirname [file dirname $gf]]]
        if {$opt(-block) ne "" && $cell ne $opt(-block)} continue
        lappend seen $cell,[file rootname [file tail $gf]]
        set f [open $gf]; set n 0
        foreach line [split [read $f] \n] {
            incr n
            if {[string trim $line] eq ""} continue
            if {![regexp {^\s*(\S+)\s+(PASS|FAIL)\s*(.*)$} $line -> g s d]} {
                close $f; die "$gf:$n: expected '<gate> PASS|FAIL <detail>', got '$line'"
            }
            incr nl
            if {$s eq "PASS"} { incr np } else { incr nf }
            puts "| $cell | $g | $s | [string map {| \\|} [string trim $d]] |"
        }
        close $f
    }
    foreach cell [expr {$opt(-block) ne "" ? [list $opt(-block)] : [lsort -unique $blocks]}] {
        foreach g {drc_magic drc_klayout lvs rcx} {
            if {"$cell,$g" ni $seen} { incr nl; incr nf; puts "| $cell | $g | FAIL | never ran (no $g.gate under $opt(-runs)/$cell) |" }
        }
    }
}

# N counts every printed line (spec and gate); P and F likewise.
puts "\ncheck_spec: $nl lines, $np pass, $nf fail, $nu unmet"
exit [expr {$nf > 0}]
