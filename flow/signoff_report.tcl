#!/usr/bin/env tclsh
# signoff_report.tcl -- the full sign-off's report, spec/signoff.md, and CI's check of it.
#
#   write ?-runs DIR? ?-out FILE?      (make, after the full sign-off) the report: the verdict, the
#        printed spec table of tier full (spec lines, RC-corner shift, cross-checks, row verdicts,
#        unmet list, gates), every figure of every run with its form and the digest of its deck,
#        the short forms against the full forms, the CPU seconds per block and tier and the wall
#        time of the run on its cores, and the digest of every input the sign-off depends on.
#   check ?-runs DIR? ?-report FILE? ?-tier ci|full?   (make test) the report is current and CI's
#        figures are its figures:
#        - digest: every input's md5 now equals the report's (a stale report names each file
#          changed, added or gone since it was written);
#        - figures: every figure of every run of the tier (CI: tier ci, short forms) equals the
#          report's for the same bench, row, corner, view and form. Where the run's deck digest
#          (deck.md5: bench, parts, netlist, corner files) is the report's, the same deck ran: the
#          figures agree to the last digit ngspice prints (1e-5 of the value: a host's maths
#          library may move that digit). Where it is not (an R+C netlist, which Magic does not
#          extract bit for bit alike), within the row's cross-check tolerance (spec table,
#          Cross-checks). A figure the report lacks, or a run of the report CI did not measure,
#          fails.
#        Exit 1 on a stale or disagreeing report, 2 on bad input.
#   inputs     the inputs and their md5, as the digest takes them
#
# Inputs: the top Makefile, every file of flow/, the spec table and the unmet list, and of every
# built block of the spec table's Blocks table its schematics and symbols (xschem/), layout
# scripts (layout/), benches (bench/) and, for a behavioural block, its model files; the kit's
# files the flow reads (the combined SPICE library and every model file it includes, Magic's tech
# file and rc, netgen's set-up, KLayout's DRC deck) by their names under $PDK_ROOT; and the tools'
# versions (ngspice, Magic, netgen, KLayout, xschem).

set repo [file dirname [file dirname [file normalize [info script]]]]
proc die {msg} { puts stderr "signoff_report: error: $msg"; exit 2 }
set usage "usage: tclsh flow/signoff_report.tcl write ?-runs DIR? ?-out FILE? | check ?-runs DIR? ?-report FILE? ?-tier ci|full? | inputs"
set mode [lindex $argv 0]
if {$mode ni {write check inputs}} { die "mode '$mode' not write, check or inputs\n$usage" }
array set opt [list -runs $repo/runs -out $repo/spec/signoff.md -report $repo/spec/signoff.md -tier ci -spec $repo/spec/spec_table.md]
foreach {k v} [lrange $argv 1 end] {
    if {![info exists opt($k)] || $v eq ""} { die "bad option '$k'\n$usage" }
    set opt($k) $v
}
if {[llength $argv] % 2 == 0} { die "options come in pairs\n$usage" }
if {$opt(-tier) ni {ci full}} { die "-tier '$opt(-tier)' not ci or full" }
source [file join $repo flow md_table.tcl]

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spec {args} {
    if {[catch {exec tclsh $::repo/flow/check_spec.tcl -spec $::opt(-spec) {*}$args 2>@1} out]} {
        # the checker exits 1 on a failing line: its table is still the table
        if {[lindex $::errorCode 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] != 1} { die "check_spec.tcl $args: $out" }
    }
    return $out
}

# --- the kit, as flow/kit.sh finds it
if {[catch {exec bash -c "source $repo/flow/kit.sh && echo \$KIT_DIR && echo \$KIT_SPICE_LIB && echo \$KIT_MAGICRC && echo \$KIT_NETGEN && echo \$KIT_KLAYOUT_DRC"} kit]} { puts stderr $kit; exit 3 }
lassign [split $kit \n] KIT_DIR KIT_LIB KIT_MAGICRC KIT_NETGEN KIT_KLAYOUT
set PDK_ROOT [file dirname $KIT_DIR]

# --- inputs: {name path} pairs, name repo-relative (or kit/<path under PDK_ROOT>)
proc inputs {} {
    global repo KIT_DIR KIT_LIB KIT_MAGICRC KIT_NETGEN KIT_KLAYOUT PDK_ROOT
    set files [list $repo/Makefile $repo/spec/spec_table.md $repo/spec/unmet.md]
    lappend files {*}[glob -nocomplain -types f $repo/flow/*]
    foreach l [split [spec -info blocks] \n] {
        lassign $l b kind folder
        if {$folder eq "-"} continue
        if {$kind eq "cell"} {
            lappend files {*}[glob -nocomplain -types f $repo/$folder/xschem/* $repo/$folder/layout/* $repo/$folder/bench/*]
        } else {
            lappend files {*}[glob -nocomplain -types f $repo/$folder/*.spice $repo/$folder/bench/*]
        }
    }
    set out {}
    foreach f [lsort -unique $files] { lappend out [list [string range $f [string length $repo/] end] $f] }
    # the kit: the combined library and every file it includes, and the tech files of the gates
    set kf [list $KIT_LIB $KIT_MAGICRC [file join $KIT_DIR libs.tech magic sky130A.tech] $KIT_NETGEN $KIT_KLAYOUT]
    foreach {- inc} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?\s*$} [slurp $KIT_LIB]] {
        lappend kf [file normalize [file join [file dirname $KIT_LIB] $inc]]
    }
    foreach f [lsort -unique $kf] {
        if {![file readable $f]} { die "kit file $f not readable" }
        lappend out [list "kit/[string range $f [string length $PDK_ROOT/] end]" $f]
    }
    return $out
}
# md5 of every input, and the tools' versions (their digest is that of the version text)
proc digests {} {
    set in [inputs]
    set paths [lmap p $in {lindex $p 1}]
    set sums {}
    # md5sum in chunks (a long argument list), keyed by path
    for {set i 0} {$i < [llength $paths]} {incr i 200} {
        foreach l [split [exec md5sum {*}[lrange $paths $i $i+199]] \n] {
            if {[regexp {^([0-9a-f]{32})\s+\*?(.*)$} $l -> m p]} { dict set sums $p $m }
        }
    }
    set out {}
    foreach p $in { lappend out [list [lindex $p 0] [dict get $sums [lindex $p 1]] file] }
    foreach {tool cmd re} {
        ngspice {ngspice -v} {ngspice-[0-9]+}
        magic {magic --version} {[0-9]+\.[0-9]+\.[0-9]+}
        netgen {sh -c "echo quit | netgen -batch"} {Netgen [0-9.]+}
        klayout {klayout -v} {KLayout [0-9.]+}
        xschem {xschem -v} {XSCHEM V[0-9.]+}
    } {
        catch {exec {*}$cmd < /dev/null 2>@1} v
        if {![regexp $re $v ver]} { die "tool $tool: no version in '[string range $v 0 200]'" }
        lappend out [list tool/$tool [exec md5sum << $ver] $ver]
    }
    return [lmap o $out {list [lindex $o 0] [lindex [lindex $o 1] 0] [lindex $o 2]}]
}

# --- the runs of a tier: {block bench corner view form dir} for every run the table asks
proc runs_of {tier} {
    set out {}
    foreach l [split [spec -info blocks] \n] {
        lassign $l b kind folder
        if {$folder eq "-"} continue
        foreach r [split [spec -tier $tier -runlist $b] \n] {
            if {$r eq ""} continue
            lassign $r bench c v rc form
            lappend out [list $b $bench $c $v $form [file join $::opt(-runs) $b [expr {$form eq "short" ? "short/" : ""}]$bench-$c-$v]]
        }
    }
    return $out
}
# the figures of a run: {row value} pairs (results.txt), its deck digest and CPU seconds
proc run_figures {dir} {
    set fig {}
    if {[file readable $dir/results.txt]} {
        foreach l [split [slurp $dir/results.txt] \n] { if {[llength $l] == 2} { lappend fig $l } }
    }
    set deck [expr {[file readable $dir/deck.md5] ? [string trim [slurp $dir/deck.md5]] : "-"}]
    set cpu -
    if {[file readable $dir/cpu.txt]} { regexp -line {^cpu (\S+)} [slurp $dir/cpu.txt] -> cpu }
    return [list $fig $deck $cpu]
}

if {$mode eq "inputs"} {
    foreach d [digests] { puts [join $d "  "] }
    exit 0
}

set begin_note "Written by `make` (flow/signoff_report.tcl write) after the full sign-off; `make test` (CI) checks that its digest matches the current inputs and that every figure CI measures is the figure given here (flow/signoff_report.tcl check). Do not edit: run `make`."

# ============================================================== write
if {$mode eq "write"} {
    set L [list "# umkd1s sign-off report" "" $begin_note ""]
    # the verdict and the printed table
    set table [spec -tier full -gates -runs $opt(-runs)]
    set summary [lindex [lsearch -all -inline -regexp [split $table \n] {^check_spec: }] end]
    if {[catch {exec tclsh $repo/flow/check_conditions.tcl -spec $opt(-spec) -runs $opt(-runs) -tier full -quiet 1 2>@1} cond]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} { die "check_conditions: $cond" }
    }
    set csum [lindex [lsearch -all -inline -regexp [split $cond \n] {^check_conditions: }] end]
    lappend L "## Verdict" "" "- spec table, tier full: [string range $summary 12 end]" "- conditions: [string range $csum 18 end]" ""
    lappend L "## Spec table (tier full: every corner, each bench in its full form)" ""
    foreach l [split $table \n] { if {![string match check_spec:* $l]} { lappend L $l } }
    while {[lindex $L end] eq ""} { set L [lrange $L 0 end-1] }
    lappend L ""

    # every figure, and the time
    lappend L "## Figures" "" "Every figure of every run of the full sign-off, as the bench printed it; `form` short is the bench's short form, which CI runs at the ci corners; `deck` the digest of the run's deck (deck.md5). CI's figures must equal these: to the last printed digit where its deck is the same, within the row's cross-check tolerance where it is not." ""
    lappend L "| block | bench | row | corner | view | form | tier | value | deck | CPU s |" "|---|---|---|---|---|---|---|---|---|---|"
    set cpu {}; set nfig 0
    set cinruns [lmap r [runs_of ci] {lrange $r 1 4}]
    foreach r [lsort -index 5 [runs_of full]] {
        lassign $r b bench c v form dir
        lassign [run_figures $dir] fig deck sec
        if {![info exists TIER($c)]} { set TIER($c) [lindex [spec -corner $c] 5] }
        set tier $TIER($c)
        if {![llength $fig]} { lappend L "| $b | $bench | - | $c | $v | $form | $tier | no figure | $deck | $sec |" }
        foreach f $fig {
            lassign $f row val
            lappend L "| $b | $bench | $row | $c | $v | $form | $tier | $val | $deck | $sec |"
            incr nfig
            dict set FIG [list $bench $row $c $v $form] $val
        }
        # CPU per block and by tier: ci (what CI runs: the ci corners, short forms where a bench
        # has one) and full-only (the rest make runs)
        set part [expr {[list $bench $c $v $form] in $cinruns ? "ci" : "full only"}]
        if {$sec ne "-"} { dict incr cpu "$b|$part|n"; dict set cpu "$b|$part|s" [expr {[expr {[dict exists $cpu "$b|$part|s"] ? [dict get $cpu "$b|$part|s"] : 0}] + $sec}] }
    }
    lappend L ""

    # short forms against their full forms (same row, corner, view): how far CI's figure may sit
    # from the full one (printed, gates nothing: each form is held to the same limit)
    set sl {}
    dict for {k val} $FIG {
        lassign $k bench row c v form
        if {$form ne "short" || ![dict exists $FIG [list $bench $row $c $v full]]} continue
        set fv [dict get $FIG [list $bench $row $c $v full]]
        set d [expr {$val - $fv}]
        lappend sl "| $bench | $row | $c | $v | $val | $fv | [format %+.4g $d][expr {$fv != 0 ? [format " (%+.1f %%)" [expr {100.0 * $d / abs($fv)}]] : ""}] |"
    }
    if {[llength $sl]} {
        lappend L "## Short forms against full forms" "" "The figure CI gates (the short form) beside the full form's, same row, corner and view; each is held to the same limit." ""
        lappend L "| bench | row | corner | view | short | full | short - full |" "|---|---|---|---|---|---|---|" {*}[lsort $sl] ""
    }

    # time
    set tf [file join $opt(-runs) signoff_time_full.txt]
    set tinfo [expr {[file readable $tf] ? [dict create {*}[slurp $tf]] : {}}]
    lappend L "## Time" "" "CPU seconds of the bench runs (ngspice, one thread each) per block and tier: `ci` the runs CI makes (the ci corners, each bench in its short form), `full only` the rest of the full sign-off (the full corners, and the full forms of benches CI runs short). Gates, extraction and tests are not counted here." ""
    lappend L "| block | tier | runs | CPU s | CPU min |" "|---|---|---|---|---|"
    set tot 0
    foreach b [lsort -unique [lmap k [dict keys $cpu] {lindex [split $k |] 0}]] {
        foreach part {ci {full only}} {
            if {![dict exists $cpu "$b|$part|n"]} continue
            set s [dict get $cpu "$b|$part|s"]; set tot [expr {$tot + $s}]
            lappend L "| $b | $part | [dict get $cpu "$b|$part|n"] | [format %.0f $s] | [format %.1f [expr {$s / 60.0}]] |"
        }
    }
    lappend L "" "All runs: [format %.0f $tot] CPU s ([format %.1f [expr {$tot / 60.0}]] CPU min)."
    if {[dict size $tinfo]} {
        lappend L "The full sign-off's runs (gates, extraction and [dict get $tinfo runs] bench runs to do) took [dict get $tinfo wall] s of wall time on [dict get $tinfo cores] cores (runs/signoff_time_full.txt)."
    } else { lappend L "No wall time recorded (runs/signoff_time_full.txt missing)." }
    lappend L ""

    # inputs
    set dg [digests]
    set all [lindex [exec md5sum << [join [lmap d $dg {join [lrange $d 0 1] " "}] \n]] 0]
    lappend L "## Inputs" "" "Every input the sign-off depends on and its md5 (a tool: the md5 of its version text). Digest of the list: `$all`." ""
    lappend L "| input | md5 | note |" "|---|---|---|"
    foreach d $dg { lappend L "| [lindex $d 0] | [lindex $d 1] | [expr {[lindex $d 2] eq "file" ? "" : [lindex $d 2]}] |" }
    lappend L ""
    set tmp $opt(-out).tmp
    set h [open $tmp w]; puts -nonewline $h [join $L \n]; close $h
    file rename -force $tmp $opt(-out)
    puts "signoff_report: $opt(-out) written: $nfig figures, [llength $dg] inputs, digest $all"
    exit 0
}

# ============================================================== check
if {![file readable $opt(-report)]} { die "no report $opt(-report) (run make)" }
set rep [slurp $opt(-report)]
set why {}
# digest
set have {}
if {[catch {md::parse_table $rep "| input | md5 |" 3} rows]} { die "$opt(-report): $rows" }
foreach r $rows { dict set have [lindex $r 1 0] [lindex $r 1 1] }
if {![dict size $have]} { die "$opt(-report): no inputs table" }
set now {}
foreach d [digests] { dict set now [lindex $d 0] [lindex $d 1] }
set stale {}
dict for {k m} $now {
    if {![dict exists $have $k]} { lappend stale "$k: added since the report" } elseif {[dict get $have $k] ne $m} { lappend stale "$k: changed since the report" }
}
dict for {k m} $have { if {![dict exists $now $k]} { lappend stale "$k: gone since the report" } }
puts "digest: [dict size $now] inputs, [expr {[llength $stale] ? "[llength $stale] differ" : "all as in the report"}]"
foreach s $stale { puts "  STALE $s" }

# figures
if {[catch {md::parse_table $rep "| block | bench | row |" 10} rows]} { die "$opt(-report): $rows" }
set RF {}
foreach r $rows {
    lassign [lindex $r 1] b bench row c v form tier val deck
    dict set RF [list $bench $row $c $v $form] [list $val $deck]
}
if {![dict size $RF]} { die "$opt(-report): no figures table" }
# the row's cross-check tolerance: tol x |report| + atol
set XT {}
foreach l [split [spec -lines *] \n] { if {[lindex $l 0] eq "xc"} { dict set XT [lindex $l 1] [lrange $l 5 6] } }
set nf 0; set nbad 0; set seen {}
puts "\n| bench | row | corner | view | form | CI | report | deck | allowed | status |\n|---|---|---|---|---|---|---|---|---|---|"
set tierruns [runs_of $opt(-tier)]
foreach r $tierruns {
    lassign $r b bench c v form dir
    lassign [run_figures $dir] fig deck
    if {![llength $fig]} { lappend why "$bench $c $v $form: no figure in $dir"; continue }
    foreach f $fig {
        lassign $f row val
        set k [list $bench $row $c $v $form]
        lappend seen $k
        incr nf
        if {![dict exists $RF $k]} { incr nbad; puts "| $bench | $row | $c | $v | $form | $val | missing | | | FAIL |"; lappend why "$bench $row $c $v $form: not in the report"; continue }
        lassign [dict get $RF $k] rval rdeck
        if {![string is double -strict $rval]} { incr nbad; lappend why "$bench $row $c $v $form: the report gives '$rval'"; continue }
        if {$deck eq $rdeck} {
            set same "same"; set lim [expr {1e-5 * max(abs($val), abs($rval))}]; set lt "last digit"
        } elseif {[dict exists $XT $row]} {
            lassign [dict get $XT $row] tol atol
            set same "other"; set lim [expr {$tol * abs($rval) + $atol}]; set lt "xc [format %g [expr {100.0 * $tol}]] %[expr {$atol > 0 ? " + $atol" : ""}]"
        } else {
            set same "other"; set lim -1; set lt "none (no cross-check)"
        }
        set ok [expr {$lim >= 0 && abs($val - $rval) <= $lim}]
        if {!$ok} { incr nbad; lappend why "$bench $row $c $v $form: CI $val, report $rval ([expr {$same eq "same" ? "the same deck" : "another deck"}], allowed $lt)" }
        puts "| $bench | $row | $c | $v | $form | $val | $rval | $same | $lt | [expr {$ok ? "PASS" : "FAIL"}] |"
    }
}
# every figure the report gives at the tier's runs was measured
set tierkeys [lmap r $tierruns {lrange $r 1 4}]
dict for {k x} $RF {
    lassign $k bench row c v form
    if {[list $bench $c $v $form] in $tierkeys && $k ni $seen} { lappend why "$bench $row $c $v $form: in the report, not measured now" }
}
puts ""
if {[llength $stale]} { lappend why "the report is stale: [llength $stale] input(s) changed since it was written ([join [lmap s $stale {lindex [split $s :] 0}] {, }]); run make" }
if {[llength $why]} {
    puts "signoff_report: FAIL ($nf figures of tier $opt(-tier) compared, $nbad disagree)"
    foreach w $why { puts "  $w" }
    exit 1
}
puts "signoff_report: PASS: the report is current ([dict size $now] inputs) and holds every one of the $nf figures of tier $opt(-tier)"
