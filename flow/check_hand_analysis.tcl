#!/usr/bin/env tclsh
# check_hand_analysis.tcl -- holds the first milestone's hand analysis (spec/hand_analysis.md) and
# the spec table (spec/spec_table.md) to each other:
#   1. every row the specification gives (`specified` not -) stands once in the document's table
#      of Sec. 12 ("| row | specification | limit | verdict | reason |") with the table's limit
#      (op, figure, unit) and a verdict `confirmed` or `tightened`; a `tightened` row's limit is
#      strictly tighter than the specification's figure; the row's reason in the spec table says
#      the same ("Confirmed by the hand analysis" or "Tightened by the hand analysis"); the
#      document names no row the table lacks;
#   2. every section a spec-table reason cites ("hand_analysis.md ..., Sec. 3.4 and 3.5") is a
#      heading of the document ("## 3." or "### 3.4");
#   3. the budget table of Sec. 8 ("| block | current row | current (mA) | ...") gives each block's
#      current and area as the limit of its row (a cell `8 x comp.idd` multiplies it), names every
#      `.idd` and `.area` row of the table's blocks but the modulator's, and sums to at most the
#      modulator's rows (mod.idd, mod.area), the sum line stating the sums.
# Usage: tclsh flow/check_hand_analysis.tcl [-spec FILE] [-doc FILE]. Prints one line per finding
# and "hand analysis: N rows confirmed, N tightened; budgets X mA of Y, X mm2 of Y: ok"; exits 1 on
# a finding, 2 on bad input (a missing file or table).
set here [file dirname [file normalize [info script]]]
source [file join $here md_table.tcl]
array set opt [list -spec [file join $here .. spec spec_table.md] -doc [file join $here .. spec hand_analysis.md]]
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "check_hand_analysis: error: unknown option '$k' (known: -spec -doc)"; exit 2 }
    set opt($k) $v
}
proc die {msg} { puts stderr "check_hand_analysis: error: $msg"; exit 2 }
foreach k {-spec -doc} { if {![file readable $opt($k)]} { die "$k: cannot read '$opt($k)'" } }
if {[catch {
    set rows [md::read_table $opt(-spec) "| id |" 12]
    set ms [md::read_table $opt(-doc) "| row | specification |" 5]
    set bt [md::read_table $opt(-doc) "| block | current row |" 7]
} err]} { die $err }
set f [open $opt(-doc)]; set doc [read $f]; close $f
set bad 0
proc finding {msg} { puts "FAIL $msg"; incr ::bad }

foreach r $rows {
    lassign [lindex $r 1] id block bench qty kind op limit unit corners views specified reason
    set S($id) [list $op $limit $unit $specified $reason]
}
# --- 1. the specification's rows: confirmed or tightened
set nconf 0; set ntight 0
foreach r $ms {
    lassign $r n cells
    lassign $cells id spec lim verdict why
    set where "$opt(-doc):$n: row '$id'"
    if {![info exists S($id)]} { finding "$where: not a row of the spec table"; continue }
    if {[info exists SEEN($id)]} { finding "$where: listed twice"; continue }
    set SEEN($id) 1
    lassign $S($id) op limit unit specified reason
    if {$specified eq "-"} { finding "$where: the specification gives this row no figure (specified -): it does not belong in Sec. 12" }
    if {$lim ne "$op $limit $unit"} { finding "$where: limit '$lim' is not the spec table's '$op $limit $unit'" }
    switch -- $verdict {
        confirmed { incr nconf; set word "Confirmed by the hand analysis" }
        tightened {
            incr ntight; set word "Tightened by the hand analysis"
            if {$specified ne "-" && $limit == $specified} { finding "$where: tightened, but its limit $op $limit equals the specification's $specified" }
        }
        default { finding "$where: verdict '$verdict' is neither confirmed nor tightened"; continue }
    }
    if {[string first $word $reason] < 0} { finding "$where: the spec table's reason does not say '$word'" }
}
foreach id [array names S] {
    if {[lindex $S($id) 3] ne "-" && ![info exists SEEN($id)]} { finding "row '$id': the specification gives it ([lindex $S($id) 3]), but Sec. 12 of the hand analysis neither confirms nor tightens it" }
}
# --- 2. cited sections exist
set heads {}
foreach {- num} [regexp -all -inline -line {^#{2,3} ([0-9]+(?:\.[0-9]+)?)[. ]} $doc] { lappend heads $num }
foreach id [lsort [array names S]] {
    set reason [lindex $S($id) 4]
    set p [string first hand_analysis.md $reason]
    if {$p < 0} continue
    foreach {- list} [regexp -all -inline {Sec\. ([0-9]+(?:\.[0-9]+)?(?:(?:, | and )[0-9]+(?:\.[0-9]+)?)*)} [string range $reason $p end]] {
        foreach s [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $list] {
            if {$s ni $heads} { finding "row '$id': its reason cites Sec. $s of the hand analysis, which has no such heading" }
        }
    }
}
# --- 3. the current and area budgets
# the limit of row ID times MULT, in mA (a current) or mm2 (an area); "" for a row not in the table
proc row_limit {id mult} {
    global S
    if {![info exists S($id)]} { return "" }
    lassign $S($id) op limit unit
    set k [dict get {uA 1e-3 mA 1 A 1e3 mm2 1 um2 1e-6} $unit]
    return [expr {$mult * $limit * $k}]
}
set sumI 0.0; set sumA 0.0; set named {}
foreach r $bt {
    lassign $r n cells
    lassign $cells blk irow icur ihow arow aarea ahow
    set where "$opt(-doc):$n: budget '$blk'"
    if {$blk eq "sum"} { set sumline [list $n $irow $icur $arow $aarea]; continue }
    foreach {cell val} [list $irow $icur $arow $aarea] {
        if {$cell eq "-"} continue
        set mult 1; set id $cell
        regexp {^([0-9]+) x (\S+)$} $cell -> mult id
        lappend named $id
        if {![string is double -strict $val]} { finding "$where: '$val' is not a number"; continue }
        set lim [row_limit $id $mult]
        if {$lim eq ""} { finding "$where: row '$id' is not in the spec table"; continue }
        if {abs($lim - $val) > 1e-9 * max(1.0, abs($val))} { finding "$where: $val, but the spec table's $cell gives $lim" }
    }
    if {[string is double -strict $icur]} { set sumI [expr {$sumI + $icur}] }
    if {[string is double -strict $aarea]} { set sumA [expr {$sumA + $aarea}] }
}
foreach id [lsort [array names S]] {
    if {[regexp {^([a-z]+)\.(idd|area)$} $id -> b] && $b ne "mod" && $id ni $named} { finding "row '$id': a block's current or area row that the budget table of Sec. 8 does not name" }
}
if {![info exists sumline]} { die "$opt(-doc): the budget table of Sec. 8 has no 'sum' line" }
lassign $sumline n irow icur arow aarea
foreach {what sum id stated} [list current $sumI $irow $icur area $sumA $arow $aarea] {
    set stated [string trim $stated *]
    set lim [row_limit $id 1]
    if {$lim eq ""} { finding "$opt(-doc):$n: sum: row '$id' is not in the spec table"; continue }
    if {![string is double -strict $stated] || abs($stated - $sum) > 1e-6} { finding "$opt(-doc):$n: the $what's sum line says '$stated', the blocks add up to [format %.4g $sum]" }
    if {$sum > $lim + 1e-9} { finding "$opt(-doc):$n: the blocks' $what budgets add up to [format %.4g $sum], over $id's limit $lim" }
    set SUM($what) "[format %.4g $sum] of $lim"
}
if {$bad} { puts "hand analysis: $bad finding(s)"; exit 1 }
puts "hand analysis: $nconf rows confirmed, $ntight tightened; budgets $SUM(current) mA, $SUM(area) mm2: ok"
