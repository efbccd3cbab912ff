#!/usr/bin/env tclsh
# check_spec.tcl - compare measured results against spec/spec_table.md.
# Prints every line (row x corner x view) with its value, limit and margin, the RC-corner shift,
# the cross-checks, a verdict per row (FAIL when any one of its gating lines or cross-checks
# fails, its worst gating line named), the unmet list (spec/unmet.md: binding figures not met,
# items of the specification not built) and, with -gates, the DRC, LVS and rcx gates. The table
# is validated first: among others, a limit that eases the specification's figure (`specified`)
# and an `out of reach` record without its analysis, three attempts and best figure stop it.
#
# usage: tclsh flow/check_spec.tcl ?-spec FILE? ?-unmet FILE? ?-runs DIR?
#            ?-block NAME? ?-rows GLOB? ?-corners LIST? ?-views LIST? ?-gates?
#    or: tclsh flow/check_spec.tcl ?-spec FILE? ?-tier ci|full? -runlist BLOCK   the runs the table
#            asks of a block in a tier: "<bench> <corner> <view> <rc> <form>" a line (rc: extraction
#            style of the view, - for sch; form: full, or short for a bench's short form)
#    or: tclsh flow/check_spec.tcl ?-spec FILE? -corner NAME     a corner's conditions:
#            "<device> <rc> <temp> <vdd> <role> <tier>"
#    or: tclsh flow/check_spec.tcl ?-spec FILE? -stamps BLOCK DIR   writes DIR/corner_<c>.txt (device
#            section, temperature, supply) and DIR/bench_<b>.txt (short form) for every run of the
#            block, each only when its text changes: the runs depend on these, not on the prose
#    or: tclsh flow/check_spec.tcl ?-spec FILE? -info rows|benches|blocks   the Rows, Benches or
#            Blocks table
#    or: tclsh flow/check_spec.tcl ?-spec FILE? -lines BLOCK|*   every line the table defines:
#            "spec <id> <corner> <view> <op> <limit> <gating 0|1>" and
#            "xc <id> <xbench> <corner> <view> <tol> <atol>"  (the generated limit-edge tests read these)
# -tier ci|full (default full): the corners whose lines are read and judged. `full`: every corner,
# each bench in its full form. `ci`: the corners of tier ci alone, each bench in its short form
# (runs/<cell>/short/<bench>-<corner>-<view>/ for a bench with one); the lines at the other corners
# print as "not run (tier full)", judged by `make` (its report, spec/signoff.md).
# Exit 0 = all gating lines pass, 1 = a failure, 2 = bad input (the message names the file and
# line so CI logs point straight at it).

set repo [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh flow/check_spec.tcl ?-spec FILE? ?-unmet FILE? ?-runs DIR?\
?-block NAME? ?-rows GLOB? ?-corners LIST? ?-views LIST? ?-tier ci|full? ?-gates? | -runlist BLOCK | -corner NAME | -lines BLOCK | -stamps BLOCK DIR"

proc die {msg} { puts stderr "check_spec: error: $msg"; exit 2 }

# Option lists may come from CI as "tt,ss" or "tt ss"; accept both.
proc splitlist {s} { return [regexp -all -inline {[^\s,]+} $s] }

array set opt [list -spec $repo/spec/spec_table.md -unmet $repo/spec/unmet.md \
    -runs $repo/runs -rows * -corners {} -views {} -gates 0 -runlist {} -block {} -corner {} -lines {} -info {} -tier full -stamps {}]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-gates"} { set opt(-gates) 1; continue }
    if {$a eq "-stamps" && $i + 2 < [llength $argv]} { set opt(-stamps) [lrange $argv $i+1 $i+2]; incr i 2; continue }
    if {![info exists opt($a)] || $i + 1 >= [llength $argv]} {
        puts stderr "check_spec: error: bad option '$a'\n$usage"; exit 2
    }
    set opt($a) [lindex $argv [incr i]]
}
if {$opt(-tier) ni {ci full}} { puts stderr "check_spec: error: -tier '$opt(-tier)' not ci or full\n$usage"; exit 2 }

# the tables of the spec file and the unmet list (flow/md_table.tcl); a malformed one stops here
source [file join [file dirname [file normalize [info script]]] md_table.tcl]
proc read_table {file head ncol} {
    if {[catch {md::read_table $file $head $ncol} rows]} { die $rows }
    return $rows
}

# --- blocks: where each block lives and how it is signed off. kind `cell`: schematic and layout,
# views sch and rcx, gates DRC, LVS and rcx; kind `behav`: a behavioural model, view behav, no
# layout. folder `-`: not built yet (its rows print, nothing is run for it, its binding lines
# stand in the unmet list)
set blocks_all {}
foreach r [read_table $opt(-spec) "| block |" 4] {
    lassign $r n cells
    lassign $cells bn kind folder what
    set where "$opt(-spec):$n: block '$bn'"
    if {$bn eq "" || [info exists BK($bn)] || [string match *-* $bn]} { die "$where: empty, duplicate or contains '-'" }
    if {$kind ni {cell behav}} { die "$where: kind '$kind' not cell or behav" }
    if {$folder ne "-" && ![file isdirectory [file join $repo $folder]]} { die "$where: folder '$folder' does not exist (give - while the block is not built)" }
    set BK($bn) [list $kind $folder]
    lappend blocks_all $bn
}
proc built {b} { return [expr {[lindex $::BK($b) 1] ne "-"}] }
proc views_of_kind {kind} { return [expr {$kind eq "behav" ? {behav} : {sch rcx}}] }

# --- conditions: every corner a row may name
set corners_all {}
foreach r [read_table $opt(-spec) "| corner |" 9] {
    lassign $r n cells
    lassign $cells cn dev rc temp vdd cviews role tier why
    set where "$opt(-spec):$n: corner '$cn'"
    if {$cn eq "" || [info exists K($cn)] || [string match *-* $cn]} { die "$where: empty, duplicate or contains '-'" }
    # a behavioural corner (views behav) has no device section and no wiring: - and -
    if {$dev ni {tt ss ff sf fs -}} { die "$where: device section '$dev' not tt ss ff sf fs (or - for a behavioural corner)" }
    if {$rc ni {nom hrhc lrlc hrlc lrhc -}} { die "$where: rc '$rc' not nom hrhc lrlc hrlc lrhc (or - for a behavioural corner)" }
    if {![string is double -strict $temp] || $temp < -55 || $temp > 150} { die "$where: temp '$temp' not a number in -55..150" }
    if {![string is double -strict $vdd] || $vdd <= 0 || $vdd > 1.98} { die "$where: vdd '$vdd' not a number in 0..1.98" }
    if {![llength $cviews] || [llength [lsearch -all -inline -not -regexp $cviews {^(sch|rcx|behav)$}]]} { die "$where: views '$cviews' not sch, rcx or behav" }
    if {("behav" in $cviews && $cviews ne "behav") || ($cviews eq "behav") != ($dev eq "-") || ($dev eq "-") != ($rc eq "-")} { die "$where: a behavioural corner has views behav alone, device - and rc -; a device corner has neither" }
    if {$role ni {signoff stretch rcref}} { die "$where: role '$role' not signoff stretch rcref" }
    # tier: ci corners run in CI and in make, full corners in make alone; a corner that gates
    # (signoff) always runs in CI
    if {$tier ni {ci full}} { die "$where: tier '$tier' not ci or full" }
    if {$role eq "signoff" && $tier ne "ci"} { die "$where: a signoff corner runs in CI: tier '$tier', not ci" }
    set K($cn) [list $dev $rc $temp $vdd $cviews $role $tier]
    lappend corners_all $cn
}

# -corner NAME: the conditions a run at that corner uses (flow/sim.sh reads them)
if {$opt(-corner) ne ""} {
    if {![info exists K($opt(-corner))]} { die "unknown corner '$opt(-corner)' (conditions of $opt(-spec): $corners_all)" }
    lassign $K($opt(-corner)) dev rc temp vdd - role tier
    puts "$dev $rc $temp $vdd $role $tier"
    exit 0
}

# --- benches: the stimulus conditions each bench reports
foreach r [read_table $opt(-spec) "| bench |" 10] {
    lassign $r n cells
    lassign $cells b tclk thigh cload vcm rsrc csrc unit short note
    set where "$opt(-spec):$n: bench '$b'"
    if {$b eq "" || [info exists BC($b)]} { die "$where: empty or duplicate" }
    foreach {x name} [list $tclk tclk $thigh thigh $cload cload $rsrc rsrc $csrc csrc] {
        if {$x ne "-" && ![string is double -strict $x]} { die "$where: $name '$x' not a number or -" }
    }
    # vcm: the input common modes the bench measures at (V), a list, or - where it has no input
    if {$vcm ne "-"} {
        foreach x $vcm { if {![string is double -strict $x] || $x < 0 || $x > 1.98} { die "$where: vcm '$vcm' not - or a list of voltages in 0..1.98" } }
    }
    if {($rsrc eq "-") != ($csrc eq "-")} { die "$where: rsrc '$rsrc' and csrc '$csrc': give both (a source impedance) or neither (an ideal source)" }
    # short: the short form's ngspice variables, "name=value ..." (a lower-case name, a number), or -
    if {$short ne "-"} {
        foreach p [regexp -all -inline {[^\s,]+} $short] {
            if {![regexp {^[a-z][a-z0-9_]*=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $p -> sv] || ![string is double -strict $sv]} { die "$where: short '$short': give - or name=value pairs (a lower-case name, a number)" }
        }
        set short [regexp -all -inline {[^\s,]+} $short]
        if {![llength $short]} { die "$where: short is empty: give - or name=value pairs" }
    }
    set BC($b) [list $tclk $thigh $cload $vcm $rsrc $csrc $unit $short]
}
proc has_short {b} { return [expr {[lindex $::BC($b) 7] ne "-"}] }
proc tier_of {c} { return [lindex $::K($c) 6] }

# --- spec rows: validate every row, even those filtered out, so a broken row cannot hide
# behind a -rows filter.
set spec {}; set blocks {}
foreach r [read_table $opt(-spec) "| id |" 12] {
    lassign $r n cells
    lassign $cells id block bench qty kind op limit unit corners views specified reason
    set where "$opt(-spec):$n: row '$id'"
    if {$id eq "" || [info exists S($id)]} { die "$where: empty or duplicate id" }
    if {$kind ni {binding stretch}} { die "$where: kind '$kind' not binding|stretch" }
    if {$op ni {<= >=}} { die "$where: op '$op' not <= or >=" }
    if {![string is double -strict $limit]} { die "$where: limit '$limit' not a number" }
    if {$specified ne "-" && ![string is double -strict $specified]} { die "$where: specified '$specified' not a number or -" }
    # a limit is never eased against the specification's figure: it equals it or is tighter
    if {$specified ne "-" && (($op eq "<=" && $limit > $specified) || ($op eq ">=" && $limit < $specified))} {
        die "$where: limit $op $limit eases the specified $op $specified (a limit may only equal or tighten the specification's figure)"
    }
    if {$bench eq "" || [string match *-* $bench]} { die "$where: bench '$bench' empty or contains '-'" }
    if {![info exists BC($bench)]} { die "$where: bench '$bench' has no line in the Benches table" }
    if {![llength $corners] || ![llength $views]} { die "$where: empty corners or views" }
    foreach c $corners { if {![info exists K($c)]} { die "$where: corner '$c' is not in the Conditions table" } }
    if {![info exists BK($block)]} { die "$where: block '$block' is not in the Blocks table" }
    set kv [views_of_kind [lindex $BK($block) 0]]
    foreach v $views { if {$v ni $kv} { die "$where: view '$v' is not a view of a [lindex $BK($block) 0] block ([join $kv {, }])" } }
    # a corner the row names must be measured on one of the row's views at least (a behavioural
    # corner serves a behav row, a device corner a cell row)
    foreach c $corners {
        if {![llength [lmap v $views {expr {$v in [lindex $K($c) 4] ? $v : [continue]}}]]} { die "$where: corner '$c' has none of the row's views ($views)" }
    }
    set S($id) [list $bench $kind $op $limit $unit $corners $views $specified]
    lappend blocks $block
    set B($id) $block
    lappend spec $id
}

# --- cross-checks: a second bench per reported figure
set xcs {}
foreach r [read_table $opt(-spec) "| row | xbench |" 6] {
    lassign $r n cells
    lassign $cells id xb corners views tol catches
    set where "$opt(-spec):$n: cross-check of '$id'"
    if {![info exists S($id)]} { die "$where: row '$id' is not in the Rows table" }
    if {[info exists X($id)]} { die "$where: duplicate" }
    if {$xb eq [lindex $S($id) 0] || [string match *-* $xb]} { die "$where: xbench '$xb' is the row's own bench or contains '-'" }
    if {![info exists BC($xb)]} { die "$where: bench '$xb' has no line in the Benches table" }
    # tol: "<fraction>" or "<fraction> + <floor> <unit>": an absolute floor in the row's own unit,
    # for a figure that is zero by design on some view (a relative tolerance means nothing at 0),
    # or for a figure in dB, whose agreement is a difference in dB ("0 + 1 dB": fraction 0)
    set atol 0
    if {[regexp {^(\S+)\s*\+\s*(\S+)\s+(\S+)$} $tol -> tol atol aunit]} {
        if {![string is double -strict $atol] || $atol <= 0} { die "$where: absolute floor '$atol' not a positive number" }
        if {$aunit ne [lindex $S($id) 4]} { die "$where: absolute floor in '$aunit', not the row's unit '[lindex $S($id) 4]'" }
    }
    if {![string is double -strict $tol] || $tol < 0 || $tol >= 1 || ($tol == 0 && $atol == 0)} { die "$where: tol '$tol' not a fraction in (0, 1), nor 0 with an absolute floor" }
    foreach c $corners { if {![info exists K($c)]} { die "$where: corner '$c' is not in the Conditions table" } }
    foreach v $views { if {$v ni [lindex $S($id) 6]} { die "$where: view '$v' is not one of the row's views ([lindex $S($id) 6])" } }
    set X($id) [list $xb $corners $views $tol $atol]
    lappend xcs $id
}

# the (corner, view) lines of a row or cross-check: its corners x views, where the corner applies
proc lines_of {corners views} {
    set out {}
    foreach c $corners { foreach v $views { if {$v in [lindex $::K($c) 4]} { lappend out [list $c $v] } } }
    return $out
}
# does a line gate? only a binding row at a signoff corner
proc gating {id c} { return [expr {[lindex $::S($id) 1] eq "binding" && [lindex $::K($c) 5] eq "signoff"}] }

# -runlist BLOCK: "<bench> <corner> <view> <rc> <form>" for every run the table asks of a block in
# the tier (the cell Makefile builds its simulation and extraction targets from this: the table is
# the only list). block_runs: every (bench corner view) the table asks of a block, in both tiers,
# each once
proc block_runs {block} {
    set seen {}
    foreach id $::spec {
        if {$::B($id) ne $block} continue
        lassign $::S($id) bench - - - - corners views
        set runs [lmap cv [lines_of $corners $views] {list $bench {*}$cv}]
        if {[info exists ::X($id)]} {
            lassign $::X($id) xb xcorners xviews
            lappend runs {*}[lmap cv [lines_of $xcorners $xviews] {list $xb {*}$cv}]
        }
        foreach r $runs { if {$r ni $seen} { lappend seen $r } }
    }
    return $seen
}
# the forms a run takes in a tier: in ci, a ci corner's run in the bench's short form (or its full
# form where it has none); in full, every run in its full form, and at a ci corner its short form
# too (the report gives both, so CI's short figures are checked against the same deck)
proc forms_of {b c tier} {
    set ci [expr {[tier_of $c] eq "ci"}]
    if {$tier eq "ci"} { return [expr {!$ci ? {} : [has_short $b] ? {short} : {full}}] }
    return [expr {$ci && [has_short $b] ? {full short} : {full}}]
}

if {$opt(-runlist) ne ""} {
    if {[info exists BK($opt(-runlist))] && ![built $opt(-runlist)]} { exit 0 }   ;# nothing runs for a block not built
    foreach r [block_runs $opt(-runlist)] {
        lassign $r b c v
        foreach form [forms_of $b $c $opt(-tier)] { puts "$b $c $v [expr {$v eq "rcx" ? [lindex $K($c) 1] : "-"}] $form" }
    }
    exit 0
}

# -stamps BLOCK DIR: what of the table a run's deck takes, one file per corner (device section,
# temperature, supply) and per bench (its short form), rewritten only when it changes, so that a
# run is redone when its conditions change and never for an edit of the table's prose
if {$opt(-stamps) ne ""} {
    lassign $opt(-stamps) blk dir
    if {![info exists BK($blk)]} { die "-stamps: no block '$blk' in the Blocks table" }
    file mkdir $dir
    set want {}
    foreach r [block_runs $blk] {
        lassign $r b c v
        dict set want corner_$c.txt "[lrange $K($c) 0 0] [lrange $K($c) 2 3]"
        dict set want bench_$b.txt [join [lindex $BC($b) 7]]
    }
    dict for {name text} $want {
        set p [file join $dir $name]
        if {[file exists $p]} { set h [open $p]; set old [string trimright [read $h] \n]; close $h; if {$old eq $text} continue }
        set h [open $p w]; puts $h $text; close $h
    }
    exit 0
}

# -info rows|benches|blocks: the validated tables for other tools: "<id> <block> <bench>" a row,
# "<bench> <tclk> <thigh> <cload> {<vcm>...} <rsrc> <csrc>" a bench (ns, ns, fF, V, ohm, fF; - where
# a bench has none; then its short form, - or {name=value ...}), or "<block> <kind> <folder>" a
# block (folder - while not built), each line a
# Tcl list
if {$opt(-info) ne ""} {
    switch -- $opt(-info) {
        rows    { foreach id $spec { puts "$id $B($id) [lindex $S($id) 0]" } }
        benches { foreach b [lsort [array names BC]] { puts [list $b {*}[lrange $BC($b) 0 5] [lindex $BC($b) 7]] } }
        blocks  { foreach b $blocks_all { puts "$b [join $BK($b)]" } }
        default { die "-info '$opt(-info)': not rows, benches or blocks" }
    }
    exit 0
}

# -lines BLOCK: every spec and cross-check line of a block (or * for all)
if {$opt(-lines) ne ""} {
    foreach id $spec {
        if {![string match $opt(-lines) $B($id)]} continue
        lassign $S($id) - - op limit - corners views
        foreach cv [lines_of $corners $views] { puts "spec $id [join $cv] $op $limit [gating $id [lindex $cv 0]]" }
        if {[info exists X($id)]} {
            lassign $X($id) xb xcorners xviews tol atol
            foreach cv [lines_of $xcorners $xviews] { puts "xc $id $xb [join $cv] $tol $atol" }
        }
    }
    exit 0
}

# --- unmet list, first table: binding figures not met. Each entry must name a binding row and a
# signoff corner/view it is measured at, else it could never match and never shrink. `out of
# reach` is `-`, or the record that lets a row stand at a release: the analysis, three attempts
# and the best figure, in that order ("analysis: ...; attempt 1: ...; attempt 2: ...; attempt 3:
# ...; best: ..."). The last table, items of the specification not built, belongs to the
# coverage check (flow/check_coverage.tcl); it is printed here with the rest of the list.
set oor_re {^analysis: .+; attempt 1: .+; attempt 2: .+; attempt 3: .+; best: ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?) (\S+)$}
set unmet {}
foreach r [read_table $opt(-unmet) "| row |" 5] {
    lassign $r n cells
    lassign $cells id c v why oor
    set where "$opt(-unmet):$n"
    if {![info exists S($id)]} { die "$where: row '$id' is not in the spec table" }
    lassign $S($id) - kind bop blimit bu corners views
    if {$oor ne "-"} {
        if {![regexp $oor_re $oor -> best bunit] || ![string is double -strict $best]} { die "$where: out of reach '$oor': give - or 'analysis: ...; attempt 1: ...; attempt 2: ...; attempt 3: ...; best: <number> <unit>' (an analysis, three recorded attempts and the best figure)" }
        if {$bunit ne $bu} { die "$where: out of reach: best figure in '$bunit', not the row's unit '$bu'" }
        if {($bop eq "<=" && $best <= $blimit) || ($bop eq ">=" && $best >= $blimit)} { die "$where: out of reach: the best figure $best $bu meets the limit $bop $blimit $bu, so the row is not out of reach: take it off the list when it passes" }
    }
    if {$kind ne "binding"} { die "$where: row '$id' is a stretch row; only binding rows belong here" }
    if {$c ne "*" && $c ni $corners} { die "$where: row '$id' has no corner '$c'" }
    if {$c ne "*" && [lindex $K($c) 5] ne "signoff"} { die "$where: corner '$c' is not a signoff corner; only gating lines belong here" }
    if {$v ne "*" && $v ni $views} { die "$where: row '$id' has no view '$v'" }
    lappend unmet [list $id $c $v $why $oor]
}
set unmet_items [lmap r [read_table $opt(-unmet) "| item |" 2] {lindex $r 1}]
# the unmet list's table between the figures and the items: planted faults no gate catches, each a test of `make test` (<block>_faultNN_<gate>,
# flow: tests/run_tests.sh) that fails and stays in as a listed miss, with its reason
set unmet_faults {}
foreach r [read_table $opt(-unmet) "| fault test |" 2] {
    lassign $r n cells
    lassign $cells t why
    if {![regexp {^[A-Za-z0-9]+_fault[0-9][0-9]_[a-z_]+$} $t]} { die "$opt(-unmet):$n: fault test '$t' is not a planted fault's test name (<block>_faultNN_<gate>)" }
    if {$why eq "" || $why eq "-"} { die "$opt(-unmet):$n: fault test '$t': give the reason it is not caught" }
    lappend unmet_faults $cells
}

if {![file isdirectory $opt(-runs)]} { puts stderr "check_spec: warning: runs folder $opt(-runs) not found; every value is missing" }

# --- results: key by bench,row,corner,view so a number written by the wrong bench (e.g. a stale
# copy) is never credited to a row measured elsewhere. Only the folders of cells the table
# names: runs/tests/ holds planted faults, never credited.
# A bench's short form lives in runs/<cell>/short/: in tier ci it stands for the bench (where the
# bench has one), in tier full it is never read here (the report gives it beside the full form).
set celldirs [lmap b [lsort -unique $blocks] {file join $opt(-runs) $b}]
foreach rf [lsort [concat {*}[lmap d $celldirs {glob -nocomplain -types f $d/*/results.txt $d/short/*/results.txt}]]] {
    set dir [file tail [file dirname $rf]]
    if {![regexp {^(.+)-([^-]+)-([^-]+)$} $dir -> b c v]} continue
    set short [expr {[file tail [file dirname [file dirname $rf]]] eq "short"}]
    set wanted [expr {$opt(-tier) eq "ci" && [info exists BC($b)] && [has_short $b] ? "short" : "full"}]
    if {($short ? "short" : "full") ne $wanted} continue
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
proc keep_row {id} {
    if {$::opt(-block) ne "" && $::B($id) ne $::opt(-block)} { return 0 }
    foreach g [splitlist $::opt(-rows)] { if {[string match $g $id]} { return 1 } }
    return 0
}
proc in_tier {c} { return [expr {$::opt(-tier) eq "full" || [tier_of $c] eq "ci"}] }
proc keep_line {c v} {
    set fc [splitlist $::opt(-corners)]; set fv [splitlist $::opt(-views)]
    return [expr {(![llength $fc] || $c in $fc) && (![llength $fv] || $v in $fv)}]
}

set nl 0; set np 0; set nf 0; set nu 0; set errs {}
puts "| row | corner | view | value | limit | margin | status |"
puts "|---|---|---|---|---|---|---|"
foreach id $spec {
    if {![keep_row $id]} continue
    lassign $S($id) bench kind op limit unit corners views specified
    set lim "$op $limit $unit"
    if {$specified ne "-" && $specified != $limit} { append lim " (specified $specified)" }
    foreach cv [lines_of $corners $views] {
        lassign $cv c v
        if {![keep_line $c $v]} continue
        if {![in_tier $c]} {
            # CI does not run this corner: make does, and its report holds the line
            puts "| $id | $c | $v | not run (tier full) | $lim | | not run (tier full) |"
            continue
        }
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
        if {![gating $id $c]} {
            # stretch rows, and lines at stretch / rcref corners, are reported but never gate CI
            set tag [expr {$kind eq "stretch" ? "stretch" : [lindex $K($c) 5]}]
            set st [expr {$ok ? "PASS" : ($val ne "missing" ? "MISS ($tag)" : ([built $B($id)] ? "missing ($tag)" : "not built ($tag)"))}]
        } elseif {[unmet_match $id $c $v]} {
            # The unmet list may only shrink: a listed line that passes is a failure until
            # someone deletes its entry.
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
        # every line of the row, for its verdict: corner, view, status, margin, gating
        lappend RL($id) [list $c $v $st [expr {$val eq "missing" ? "" : $m}] [gating $id $c]]
        puts "| $id | $c | $v | $val | $lim | $mar | $st |"
    }
}

# A typo in -rows must not turn into a silent green run.
if {$nl == 0} { die "no spec line matches -rows '$opt(-rows)' -corners '$opt(-corners)' -views '$opt(-views)'" }

# --- RC-corner shift: each rcref corner against the signoff corner with the same devices,
# temperature and supply (printed, gates nothing)
set shift {}
foreach rc $corners_all {
    lassign $K($rc) dev - temp vdd - role
    if {$role ne "rcref"} continue
    foreach sc $corners_all {
        lassign $K($sc) sdev src stemp svdd - srole
        if {$srole ne "signoff" || $sdev ne $dev || $stemp != $temp || $svdd != $vdd} continue
        foreach id $spec {
            if {![keep_row $id]} continue
            lassign $S($id) bench - - - unit
            set a [list $bench $id $sc rcx]; set b [list $bench $id $rc rcx]
            if {![info exists R($a)] || ![info exists R($b)]} continue
            set d [expr {$R($a) - $R($b)}]
            set pct [expr {$R($b) != 0 ? [format " (%+.1f %%)" [expr {100.0 * $d / abs($R($b))}]] : ""}]
            lappend shift "| $id | $sc | $src | [format %.4g $R($a)] $unit | [format %.4g $R($b)] $unit | [format %+.4g $d] $unit$pct |"
        }
    }
}
if {[llength $shift]} {
    puts "\nRC-corner shift on the R+C view (corner extraction against nominal, same devices):\n"
    puts "| row | corner | rc | value | value with nominal RC | shift |\n|---|---|---|---|---|---|"
    foreach l $shift { puts $l }
}

# --- cross-checks: they gate, like a spec line (a disagreement means one bench is wrong)
set xl {}
foreach id $xcs {
    if {![keep_row $id]} continue
    lassign $S($id) bench - - - unit
    lassign $X($id) xb xcorners xviews tol atol
    set tols "[format %g [expr {100.0 * $tol}]] %[expr {$atol > 0 ? " + [format %g $atol] $unit" : ""}]"
    foreach cv [lines_of $xcorners $xviews] {
        lassign $cv c v
        if {![keep_line $c $v] || ![in_tier $c]} continue
        incr nl
        set a [list $bench $id $c $v]; set b [list $xb $id $c $v]
        if {[info exists R($a)] && [info exists R($b)]} {
            set d [expr {$R($b) - $R($a)}]
            # allowed: tol x |first|, plus the row's absolute floor where it has one
            set lim [expr {$tol * abs($R($a)) + $atol}]
            set ok [expr {abs($d) <= $lim}]
            # against a first value of 0 a relative difference means nothing: none printed
            set pct [expr {$R($a) != 0 ? " ([format %.1f [expr {100.0 * abs($d) / abs($R($a))}]] %)" : ""}]
            set txt "| $id | $c | $v | [format %.4g $R($a)] $unit | [format %.4g $R($b)] $unit | [format %+.3g $d] $unit$pct | $tols |"
        } else {
            set ok 0
            set txt "| $id | $c | $v | [expr {[info exists R($a)] ? "[format %.4g $R($a)] $unit" : "missing"}] | [expr {[info exists R($b)] ? "[format %.4g $R($b)] $unit" : "missing"}] | | $tols |"
        }
        if {$ok} { incr np } else { incr nf }
        if {!$ok} { lappend RXF($id) "$c/$v" }
        lappend xl "$txt [expr {$ok ? "PASS" : "FAIL"}] |"
    }
}
if {[llength $xl]} {
    puts "\nCross-checks (second bench against the row's bench):\n"
    puts "| row | corner | view | first | second | difference | tol | status |\n|---|---|---|---|---|---|---|---|"
    foreach l $xl { puts $l }
}

# --- row verdicts: one line per row, from every one of its lines and cross-checks, so that a
# single failing corner, view or cross-check among passing ones fails the row. The worst line is
# the one with the least margin among the lines that gate (all lines for a row with none).
# Verdicts: PASS; FAIL (a gating line or a cross-check fails, or a listed line passes); UNMET
# (every failing gating line is listed in spec/unmet.md); for a row with no gating line (stretch
# rows, lines at stretch or rcref corners only) MISS, missing or not built as its lines read.
set rv {}
foreach id $spec {
    if {![info exists RL($id)]} continue
    lassign $S($id) - kind - - unit
    set gl [lmap l $RL($id) {expr {[lindex $l 4] ? $l : [continue]}}]
    set pool [expr {[llength $gl] ? $gl : $RL($id)}]
    set worst ""; set wm ""
    foreach l $pool {
        lassign $l c v st m
        if {$m ne "" && ($wm eq "" || $m < $wm)} { set wm $m; set worst "$c/$v" }
    }
    set sts [lmap l $pool {lindex $l 2}]
    set xf [expr {[info exists RXF($id)] ? $RXF($id) : {}}]
    if {[llength $gl]} {
        if {[lsearch -all -inline -regexp $sts {^(FAIL|PASS-BUT-LISTED)$}] ne "" || [llength $xf]} { set verdict FAIL } \
        elseif {"UNMET" in $sts} { set verdict UNMET } else { set verdict PASS }
    } else {
        if {[llength $xf]} { set verdict FAIL } \
        elseif {[lsearch -glob $sts "not built*"] >= 0} { set verdict "not built" } \
        elseif {[lsearch -glob $sts "missing*"] >= 0} { set verdict missing } \
        elseif {[lsearch -glob $sts "MISS*"] >= 0} { set verdict MISS } else { set verdict PASS }
    }
    set npass [llength [lsearch -all -exact [lmap l $RL($id) {lindex $l 2}] PASS]]
    set lines "$npass/[llength $RL($id)] pass ([llength $gl] gating)"
    if {[llength $xf]} { append lines ", cross-check FAIL at [join $xf {, }]" }
    set RV($id) $verdict
    lappend rv "| $id | $kind | $lines | [expr {$worst eq "" ? "-" : $worst}] | [expr {$wm eq "" ? "-" : "[format %+.4g $wm] $unit"}] | $verdict |"
}
if {[llength $rv]} {
    puts "\nRow verdicts (every line and cross-check of a row; the worst gating line):\n"
    puts "| row | kind | lines | worst line | margin | verdict |\n|---|---|---|---|---|---|"
    foreach l $rv { puts $l }
}

puts ""
# the unmet list, as far as it concerns the rows shown (with -block or -rows, only theirs), then
# the items of the specification not built (every one, whatever is shown)
set shown [lmap u $unmet {expr {[keep_row [lindex $u 0]] ? $u : [continue]}}]
if {![llength $unmet]} { puts "Unmet list, binding figures not met: empty" } elseif {![llength $shown]} { puts "Unmet list, binding figures not met: no entry for the rows shown ([llength $unmet] for other rows)" } else {
    puts "Unmet list, binding figures not met (spec/unmet.md):"
    foreach u $shown {
        lassign $u id c v why oor
        if {$oor ne "-"} { append why " (out of reach: $oor)" }
        set now {}
        foreach k [lsort [array names ST $id,*]] {
            lassign [split $k ,] - kc kv
            if {($c eq "*" || $c eq $kc) && ($v eq "*" || $v eq $kv)} { lappend now "$kc/$kv $ST($k)" }
        }
        if {![llength $now]} { set now "not checked (filtered out)" } else { set now [join $now ", "] }
        puts "- $id $c $v: $why -- now: $now"
    }
}
if {![llength $unmet_items]} { puts "Unmet list, items of the specification not built: empty" } else {
    puts "Unmet list, items of the specification not built ([llength $unmet_items], spec/unmet.md; spec/coverage.md says where each is to be built):"
    # listed whole when the whole table is shown; a block's or a row's view gives the count
    if {$opt(-block) eq "" && $opt(-rows) eq "*"} { foreach u $unmet_items { puts "- [lindex $u 0]: [lindex $u 1]" } }
}
if {![llength $unmet_faults]} { puts "Unmet list, planted faults not caught: empty" } else {
    puts "Unmet list, planted faults not caught ([llength $unmet_faults], spec/unmet.md; each stays in make test as a listed miss):"
    if {$opt(-block) eq "" && $opt(-rows) eq "*"} { foreach u $unmet_faults { puts "- [lindex $u 0]: [lindex $u 1]" } }
}
foreach e $errs { puts "error: $e" }

# Gate files (<runs>/<cell>/<step>/<gate>.gate: DRC, LVS, rcx per RC corner) are per cell; a FAIL
# there blocks like a spec FAIL, and so does a sign-off gate that never ran for a built cell the
# spec table names (one rcx gate per RC corner its runs use).
if {$opt(-gates)} {
    set gl {}
    set seen {}
    foreach gf [lsort [concat {*}[lmap d $celldirs {glob -nocomplain -types f $d/*/*.gate}]]] {
        set cell [file tail [file dirname [file dirname $gf]]]
        if {$opt(-block) ne "" && $cell ne $opt(-block)} continue
        set f [open $gf]; set n 0
        foreach line [split [read $f] \n] {
            incr n
            if {[string trim $line] eq ""} continue
            if {![regexp {^\s*(\S+)\s+(PASS|FAIL)\s*(.*)$} $line -> g s d]} {
                close $f; die "$gf:$n: expected '<gate> PASS|FAIL <detail>', got '$line'"
            }
            lappend seen $cell,$g
            incr nl
            if {$s eq "PASS"} { incr np } else { incr nf }
            lappend gl "| $cell | $g | $s | [string map {| \\|} [string trim $d]] |"
        }
        close $f
    }
    foreach cell [expr {$opt(-block) ne "" ? [list $opt(-block)] : [lsort -unique $blocks]}] {
        # only a built cell has a layout: a behavioural block and a block not built have no gate
        if {![info exists BK($cell)] || ![built $cell] || [lindex $BK($cell) 0] ne "cell"} continue
        set want {drc_magic drc_klayout lvs}
        foreach id $spec {
            if {$B($id) ne $cell} continue
            lassign $S($id) - - - - - corners views
            foreach cv [lines_of $corners $views] {
                if {[lindex $cv 1] eq "rcx" && [in_tier [lindex $cv 0]]} { set g rcx_[lindex $K([lindex $cv 0]) 1]; if {$g ni $want} { lappend want $g } }
            }
        }
        foreach g $want {
            if {"$cell,$g" ni $seen} { incr nl; incr nf; lappend gl "| $cell | $g | FAIL | never ran (no $g gate under $opt(-runs)/$cell) |" }
        }
    }
    # a behavioural block has no gate: no table
    if {[llength $gl]} { puts "\n| cell | gate | status | detail |\n|---|---|---|---|"; foreach l $gl { puts $l } }
}

# N counts every printed line (spec, cross-check and gate); P and F likewise.
puts "\ncheck_spec: $nl lines, $np pass, $nf fail, $nu unmet"
exit [expr {$nf > 0}]
