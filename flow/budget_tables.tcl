#!/usr/bin/env tclsh
# budget_tables.tcl -- the reference's tables of the hand analysis (spec/hand_analysis.md: Sec. 10,
# budget sweeps; Sec. 11, the delay rows off their ties; Sec. 4.4, the comparator's input timing),
# from the full-form runs of the reference benches, and their figures held to the sign-off report.
#   ?-runs DIR? ?print?          (default) every table of the full-form runs under DIR/reference
#                                (DIR default runs/; the cross-checks and the short forms are not
#                                read), each between its marker lines, to paste into the analysis
#   ?-runs DIR? check FILE       every table of the runs must stand in FILE between its markers,
#                                the same at the printed digits; exits 1 naming each table that
#                                differs or is missing (and each table of FILE that has no run)
#   report FILE ?-report REPORT? (CI, no run needed) every row figure a table of FILE prints (a
#                                number, its unit and "(<row id>:") must equal the full form's
#                                figure of that row in REPORT (default spec/signoff.md, the full
#                                sign-off's report, Figures: the run of the table's bench at corner
#                                and view behav, form full) at the digits FILE prints; every table
#                                must print one at least, and every row REPORT gives for a table's
#                                bench must have its table in FILE; exits 1 naming each difference
#   Exit 2 on bad input (no run, a log without its bench's lines, no report).
# The tables and their markers (<!-- NAME begin --> ... <!-- NAME end -->):
#   budget:<name>  tb_ref_budget_<name>: the swept value, SNR, SNDR, the loss (SNDR of the zero
#                  point - SNDR of the point) and SFDR (the tone over the largest other band bin)
#                  of every point (the budget and stress points marked), the 1 dB point, the
#                  budget and stress figures with their rows' margins; budget:all, every budget at
#                  once: its points (zero, all, and all with the ripple where the run has it)
#   delay          tb_ref_delay: SNR per comparator delay (the ties marked), the row's two points
#                  and the drop (ref.delay_drop)
#   early          tb_ref_early: SNDR early, nominal, their difference and the SNRs' per delay, for
#                  each set of bins the run took; per set, the points where early wins and where
#                  it wins by the row's limit, every crossing of 0, the ranges of the two SNDRs
#                  against mod.sndr's limit; the row's figure (ref.early_gain)
#   vint           tb_ref_vint: the step statistics at the sampling instants, the settling tail,
#                  the movement before the path's own decision, the swing (ref.vint_swing)
# A row figure prints as "<number> <unit> (<row id>: limit <op> <limit> <unit>, margin <m> <unit>)";
# limits come from the spec table (spec/spec_table.md, Rows).
# Reads the benches' INFO and RESULT lines:
#   INFO ref.bud_<name> point <par> <value> <unit>: SNR <x> dB, SNDR <y> dB, loss <l> dB, SFDR <f> dB, SFDR loss <g> dB (...)
#   INFO ref.bud_<name> 1 dB point: ...          INFO ref.bud_<name> 40 dB point: ...
#   INFO ref.bud_<name> budget <par> <v> <unit>: loss <l> dB (...); stress <par> <v> <unit>: loss <l> dB
#   INFO ref.bud_<name> budget <par> <v> <unit>: SFDR <f> dB (...); stress <par> <v> <unit>: SFDR loss <g> dB
#   INFO ref.bud_all point zero|all|ripple: SNR <x> dB, SNDR <y> dB, SFDR <f> dB[, loss <l> dB ...]
#   INFO ref.delay tcomp <t> ns (<t1> T1[, tie: ...]): SNR <x> dB (..., mean of bins <bins>)   INFO ref.delay row: ...
#   INFO ref.early tcomp <t> ns (<t1> T1): SNDR early <a> dB, nominal <b> dB, early less nominal <g> dB; SNR early <c> dB, nominal <d> dB, less <h> dB (K=8, mean of bins <bins>)
#   INFO ref.early row: tcomp <t> ns (<t1> T1), bins <bins>: early less nominal <g> dB
#   INFO ref.vint step ...; INFO ref.vint still moving ...; INFO ref.vint moving between ...; INFO ref.vint largest |v(vint)| ...
#   RESULT <row id> <value>
set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo flow md_table.tcl]
proc die {msg} { puts stderr "budget_tables: error: $msg"; exit 2 }
set usage "usage: tclsh flow/budget_tables.tcl ?-runs DIR? ?print? | ?-runs DIR? check FILE | report FILE ?-report REPORT?"
set runs $repo/runs
set report $repo/spec/signoff.md
set spec $repo/spec/spec_table.md
set mode print
set file ""
while {[llength $argv]} {
    switch -- [lindex $argv 0] {
        -runs   { set runs [lindex $argv 1]; set argv [lrange $argv 2 end] }
        -report { set report [lindex $argv 1]; set argv [lrange $argv 2 end] }
        -spec   { set spec [lindex $argv 1]; set argv [lrange $argv 2 end] }
        print   { set mode print; set argv [lrange $argv 1 end] }
        check - report {
            set mode [lindex $argv 0]; set file [lindex $argv 1]; set argv [lrange $argv 2 end]
            if {$file eq "" || [string match -* $file]} { die "$mode needs a FILE\n$usage" }
        }
        default { die "bad argument '[lindex $argv 0]'\n$usage" }
    }
}
if {$runs eq "" || $report eq "" || $spec eq ""} { die "an option without its value\n$usage" }

# the tables, in the order of the analysis; a budget sweep of another name is taken after them
set order {budget:gain budget:tau budget:slew budget:offset budget:hys budget:mem budget:capmis budget:skew budget:ktc budget:ripple budget:all delay early vint}
# the bench of a table
proc bench_of {n} {
    if {[string match budget:* $n]} { return tb_ref_budget_[string range $n 7 end] }
    return tb_ref_$n
}

proc f2 {x} { return [format %.2f $x] }
proc f3 {x} { return [format %.3f $x] }
proc fv {x} { return [format %g $x] }
set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}

# --- the limits of the rows (spec table, Rows: id op limit unit)
if {[catch {md::read_table $spec "| id |" 12} rows]} { die $rows }
foreach r $rows {
    lassign [lindex $r 1] id - - - - op limit unit
    set LIM($id) [list $op $limit $unit]
}
# "<x> <unit> (<row>: limit <op> <limit> <unit>, margin <m> <unit>)", x printed by FMT
proc rowfig {row x fmt} {
    if {![info exists ::LIM($row)]} { die "row $row is not in the spec table ($::spec)" }
    lassign $::LIM($row) op limit unit
    set m [expr {$op eq "<=" ? $limit - $x : $x - $limit}]
    return "[$fmt $x] $unit ($row: limit $op $limit $unit, margin [$fmt $m] $unit)"
}

# --- report: the document's row figures against the report's (no run needed)
if {$mode eq "report"} {
    if {![file readable $file]} { die "cannot read $file" }
    if {[catch {md::read_table $report "| block | bench | row |" 10} figs]} { die $figs }
    # the full form's figure of every row of every bench at behav/behav
    set FIG {}
    foreach r $figs {
        lassign [lindex $r 1] blk bench row corner view form - value
        if {$blk ne "reference" || $corner ne "behav" || $view ne "behav" || $form ne "full"} continue
        dict set FIG $bench $row $value
    }
    set f [open $file]; set fl [split [read $f] \n]; close $f
    set bad 0; set seen {}
    for {set i 0} {$i < [llength $fl]} {incr i} {
        if {![regexp {^<!-- (\S+) begin -->$} [lindex $fl $i] -> n]} continue
        set e [lsearch -exact -start $i $fl "<!-- $n end -->"]
        if {$e < 0} { puts "budget_tables: table $n in $file: no end marker"; incr bad; continue }
        lappend seen $n
        set bench [bench_of $n]
        set nfig 0
        foreach l [lrange $fl $i $e] {
            foreach {- x u row} [regexp -all -inline "($num) (\\S+) \\((\[a-z\]+\\.\[a-z0-9_\]+): limit " $l] {
                incr nfig
                if {![dict exists $FIG $bench $row]} {
                    puts "budget_tables: table $n: $row $x $u, but $report has no full-form figure of $row from $bench"; incr bad; continue
                }
                set have [dict get $FIG $bench $row]
                # the report's figure at the digits the document prints
                set dec [expr {[regexp {\.([0-9]+)$} $x -> d] ? [string length $d] : 0}]
                set want [format %.${dec}f $have]
                if {$want ne $x} {
                    puts "budget_tables: table $n in $file: $row $x $u, but the report ($report) gives $have ($want at the printed digits)"; incr bad
                } else {
                    puts "budget_tables: table $n: $row $x $u, as the report ($have)"
                }
            }
        }
        if {!$nfig} { puts "budget_tables: table $n in $file prints no row figure (<number> <unit> (<row>: limit ...))"; incr bad }
    }
    # every row the report gives for a bench of these tables has its table
    foreach bench [lsort [dict keys $FIG]] {
        set n ""
        if {[regexp {^tb_ref_budget_([a-z0-9]+)$} $bench -> s]} { set n budget:$s } elseif {[regexp {^tb_ref_(delay|early|vint)$} $bench -> s]} { set n $s }
        if {$n eq "" || $n in $seen} continue
        puts "budget_tables: the report gives [join [dict keys [dict get $FIG $bench]] {, }] from $bench, but $file has no table $n"; incr bad
    }
    if {!$bad} { puts "budget_tables: [llength $seen] tables of $file: every row figure as the report's" }
    exit [expr {$bad > 0}]
}

# --- the runs: the full form's log of every table's bench
set logs {}
foreach d [glob -nocomplain -types d $runs/reference/tb_ref_*-behav-behav] {
    set b [string range [file tail $d] 0 end-[string length -behav-behav]]
    if {[regexp {^tb_ref_budget_([a-z0-9]+)$} $b -> s]} { set n budget:$s } elseif {[regexp {^tb_ref_(delay|early|vint)$} $b -> s]} { set n $s } else continue
    if {[file readable $d/ngspice.log]} { dict set logs $n $d/ngspice.log }
}
if {![dict size $logs]} { die "no full-form run of a reference bench with a table under $runs/reference (tb_ref_budget_<name>, tb_ref_delay, tb_ref_early, tb_ref_vint -behav-behav/ngspice.log): run make CELL=reference sim" }
set names [concat [lmap n $order {expr {[dict exists $logs $n] ? $n : [continue]}}] \
    [lsort [lmap n [dict keys $logs] {expr {$n in $order ? [continue] : $n}}]]]

proc readlog {log} { set f [open $log]; set t [read $f]; close $f; return [split $t \n] }
proc result {lines row log} {
    foreach l $lines { if {[regexp "^RESULT [string map {. \\.} $row] ($::num)\\s*\$" $l -> x]} { return $x } }
    die "$log: no RESULT $row (an unfinished run?)"
}
# a bench's text with its numbers at the table's digits (3 significant)
proc digits3 {t} { return [subst -nobackslashes -novariables [regsub -all {[-+]?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?} $t {[format %.3g &]}]] }

# the table of one budget sweep, as a list of lines (markers included)
proc budget_table {n log} {
    global num
    set s [string range $n 7 end]
    set lines [readlog $log]
    set pts {}; set one ""; set forty ""; set bud ""; set P {}
    foreach l $lines {
        if {![string match "INFO ref.bud_$s *" $l]} continue
        set t [string range $l [string length "INFO ref.bud_$s "] end]
        if {[regexp "^point (\\S+) (\\S+) (\\S+): SNR ($num) dB, SNDR ($num) dB, loss ($num) dB, SFDR ($num) dB, SFDR loss ($num) dB" $t -> par v u sn d lo sf sfl]} {
            lappend pts [list $par $v $u $sn $d $lo $sf $sfl]
        } elseif {[regexp "^point (zero|all|ripple): SNR ($num) dB, SNDR ($num) dB, SFDR ($num) dB(?:, loss ($num) dB)?" $t -> p sn d sf lo]} {
            dict set P $p [list $sn $d $sf $lo]
        } elseif {[regexp {^1 dB point: (.*)$} $t -> one]} {
        } elseif {[regexp {^40 dB point: (.*)$} $t -> forty]} {
        } elseif {[regexp "^budget (\\S+) ($num) (\\S+): (loss|SFDR) ($num) dB \[^;\]*; stress (\\S+) ($num) (\\S+): (loss|SFDR loss) ($num) dB" $t -> bp bv bu bk bx sp sv su sk sx]} {
            set bud [list $bp $bv $bu $bk $bx $sp $sv $su $sk $sx]
        }
    }
    set out [list "<!-- $n begin -->" ""]
    if {$s eq "all"} {
        if {![dict exists $P zero] || ![dict exists $P all]} { die "$log: no INFO ref.bud_all point zero and all lines (an unfinished run?)" }
        lassign [dict get $P zero] s0 d0 f0; lassign [dict get $P all] s1 d1 f1 l1
        lappend out "| point | SNR (dB) | SNDR (dB) | SFDR (dB) |" "|---|---|---|---|"
        lappend out "| zero (ideal) | [f2 $s0] | [f2 $d0] | [f2 $f0] |" "| every budget at once, no ripple (the row) | [f2 $s1] | [f2 $d1] | [f2 $f1] |"
        if {[dict exists $P ripple]} {
            lassign [dict get $P ripple] s2 d2 f2 l2
            lappend out "| every budget at once with 10 mV ripple (no row) | [f2 $s2] | [f2 $d2] | [f2 $f2] |"
        }
        set r [result $lines ref.bud_all $log]
        if {[f2 $r] ne [f2 $d1]} { die "$log: RESULT ref.bud_all $r is not the point all's SNDR $d1" }
        lappend out "" "Every budget at once, no ripple: SNDR [rowfig ref.bud_all $d1 f2]; loss [f2 $l1] dB against the zero point, margin [f2 [expr {$d1 - 48}]] dB to the specification's 48 dB (mod.sndr)."
        if {[dict exists $P ripple]} {
            lappend out "With the 10 mV ripple too: SNDR [f2 $d2] dB, loss [f2 $l2] dB against the zero point, margin [f2 [expr {$d2 - 48}]] dB to 48 dB (no row: the specification measures the ripple apart, mod.ripple)."
        }
    } else {
        if {![llength $pts] || $bud eq "" || $one eq ""} { die "$log: no INFO ref.bud_$s point, 1 dB point or budget lines (an unfinished run?)" }
        lassign $bud bp bv bu bk bx sp sv su sk sx
        set par [lindex $pts 0 0]; set u [lindex $pts 0 2]
        set sfdrrow [expr {$bk eq "SFDR"}]
        if {$sfdrrow} {
            lappend out "| $par ($u) | SNR (dB) | SNDR (dB) | SNDR loss (dB) | SFDR (dB) | SFDR loss (dB) |" "|---|---|---|---|---|---|"
        } else {
            lappend out "| $par ($u) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |" "|---|---|---|---|---|"
        }
        set i 0
        foreach p $pts {
            lassign $p - v - sn d lo sf sfl
            set tag [expr {$i == 0 ? " (zero)" : ""}]
            if {$v ne "none" && $bv == $v} { append tag " (budget)" }
            if {$v ne "none" && $sv == $v} { append tag " (stress)" }
            set cells [list "[expr {$v eq "none" ? "none" : [fv $v]}]$tag" [f2 $sn] [f2 $d] [f2 $lo] [f2 $sf]]
            if {$sfdrrow} { lappend cells [f2 $sfl] }
            lappend out "| [join $cells { | }] |"
            incr i
        }
        lappend out "" "1 dB point (SNDR loss, linear between sweep points): [digits3 $one]."
        if {$sfdrrow} {
            if {$forty ne ""} { lappend out "40 dB point (SFDR, linear between sweep points): [digits3 $forty]." }
            lappend out "Budget $bp [fv $bv] $bu: SFDR [rowfig ref.bud_$s $bx f2]. Stress $sp [fv $sv] $su: SFDR loss [rowfig ref.bud_${s}_stress $sx f2]."
        } else {
            lappend out "Budget $bp [fv $bv] $bu: loss [rowfig ref.bud_$s $bx f2]. Stress $sp [fv $sv] $su: loss [rowfig ref.bud_${s}_stress $sx f2]."
        }
    }
    lappend out "" "<!-- $n end -->"
    return $out
}

proc delay_table {log} {
    global num
    set lines [readlog $log]
    set pts {}; set model ""; set rowt ""; set bins {}
    foreach l $lines {
        if {[regexp "^INFO ref.delay tcomp ($num) ns \\(($num) T1(, tie: (\[^;\]*);\[^)\]*)?\\): SNR ($num) dB \\(\[^)\]*mean of bins (\[0-9 \]+)\\)" $l -> t t1 - tie x b]} {
            lappend pts [list $t $t1 $tie $x]; lappend bins $b
        } elseif {[string match "INFO ref.delay tcomp *" $l]} {
            die "$log: unparsed line (a delay's figure without its label of bins?): $l"
        } elseif {[regexp {^INFO ref.delay model: (.*)$} $l -> model]} {
        } elseif {[regexp "^INFO ref.delay row: SNR ($num) dB at ($num) ns less ($num) dB at ($num) ns" $l -> slo tlo shi thi]} {
            set rowt [list $slo $tlo $shi $thi]
        }
    }
    if {![llength $pts] || $rowt eq ""} { die "$log: no INFO ref.delay tcomp or row lines (an unfinished run?)" }
    if {[llength [lsort -unique $bins]] != 1} { die "$log: the delays are means of different bins ([join [lsort -unique $bins] {; }])" }
    lassign $rowt slo tlo shi thi
    set drop [result $lines ref.delay_drop $log]
    set out [list "<!-- delay begin -->" "" "| tcomp (ns) | tcomp (T1) | SNR (dB) | note |" "|---|---|---|---|"]
    foreach p $pts {
        lassign $p t t1 tie x
        set note [expr {$tie ne "" ? "tie ($tie), not in the row" : ($t == $tlo ? "the row's first point" : ($t == $thi ? "the row's second point" : ""))}]
        lappend out "| [fv $t] | [fv $t1] | [f2 $x] | $note |"
    }
    lappend out "" "Model: $model; K=8, nominal assignment, -1 dBFS, each SNR the mean of bins [join [lindex $bins 0] {, }]."
    lappend out "SNR [f2 $slo] dB at [fv $tlo] ns less [f2 $shi] dB at [fv $thi] ns: drop [rowfig ref.delay_drop $drop f2]."
    lappend out "" "<!-- delay end -->"
    return $out
}

proc early_table {log} {
    global num
    set lines [readlog $log]
    # per set of bins (their label, in the order the run prints them): its points in tcomp order
    set sets {}; set model ""; set row ""
    foreach l $lines {
        if {[regexp "^INFO ref.early tcomp ($num) ns \\(($num) T1\\): SNDR early ($num) dB, nominal ($num) dB, early less nominal ($num) dB; SNR early ($num) dB, nominal ($num) dB, less ($num) dB \\(K=8, mean of bins (\[0-9 \]+)\\)$" $l -> t t1 de dn g se sn sg b]} {
            dict lappend sets $b [list $t $t1 $de $dn $g $se $sn $sg]
        } elseif {[string match "INFO ref.early tcomp * SNDR *" $l]} {
            die "$log: unparsed line (a delay's figures without its label of bins?): $l"
        } elseif {[regexp {^INFO ref.early model: (.*)$} $l -> model]} {
        } elseif {[regexp "^INFO ref.early row: tcomp ($num) ns \\(($num) T1\\), bins (\[0-9 \]+): early less nominal ($num) dB$" $l -> rt rt1 rb rg]} {
            set row [list $rt $rt1 $rb $rg]
        }
    }
    if {![dict size $sets] || $row eq "" || $model eq ""} { die "$log: no INFO ref.early tcomp, row or model lines (an unfinished run?)" }
    set gain [result $lines ref.early_gain $log]
    lassign $row rt rt1 rb rg
    set names [dict keys $sets]
    # every set holds the same delays, in rising order, and the row's set the row's point
    set ts [lmap p [dict get $sets [lindex $names 0]] {lindex $p 0}]
    foreach b $names {
        set tb [lmap p [dict get $sets $b] {lindex $p 0}]
        if {$tb ne $ts} { die "$log: the bins $b were run at the delays $tb, the bins [lindex $names 0] at $ts" }
    }
    if {[lsort -real $ts] ne $ts || [llength [lsort -unique -real $ts]] != [llength $ts]} { die "$log: the delays $ts are not in rising order, each once" }
    if {$rb ni $names} { die "$log: the row's bins $rb have no points" }
    set rp [lsearch -exact -index 0 [dict get $sets $rb] $rt]
    if {$rp < 0} { die "$log: the row's delay $rt ns is not a point of the bins $rb" }
    set rpg [lindex [dict get $sets $rb] $rp 4]
    if {[f2 $rpg] ne [f2 $rg] || [f2 $rg] ne [f2 $gain]} { die "$log: RESULT ref.early_gain $gain, the row's line $rg and the point's difference $rpg (bins $rb, $rt ns) differ" }
    lassign $::LIM(ref.early_gain) - glim
    lassign $::LIM(mod.sndr) - slim
    set hdr "| tcomp (ns) | tcomp (T1) |"; set sep "|---|---|"
    foreach b $names {
        append hdr " SNDR early, bins $b (dB) | SNDR nominal (dB) | early - nominal (dB) | SNR early - nominal (dB) |"
        append sep "---|---|---|---|"
    }
    set out [list "<!-- early begin -->" "" $hdr $sep]
    for {set i 0} {$i < [llength $ts]} {incr i} {
        set p0 [lindex [dict get $sets [lindex $names 0]] $i]
        set cells [list [fv [lindex $p0 0]] [fv [lindex $p0 1]]]
        foreach b $names {
            lassign [lindex [dict get $sets $b] $i] - - de dn g - - sg
            lappend cells [f2 $de] [f2 $dn] [f2 $g] [f2 $sg]
        }
        lappend out "| [join $cells { | }] |"
    }
    lappend out "" "Model: $model; K=8, -1 dBFS, each figure the mean of its set of bins ([join [lmap b $names {join $b {, }}] {; }])."
    foreach b $names {
        set P [dict get $sets $b]
        set n [llength $P]
        set win {}; set win3 {}; set cross {}; set nomok ""; set nomfail 0; set eok {}
        set des [lmap p $P {lindex $p 2}]; set dns [lmap p $P {lindex $p 3}]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $P $i] t t1 de dn g
            if {$g > 0} { lappend win [fv $t1] }
            if {$g >= $glim} { lappend win3 [fv $t1] }
            if {$de >= $slim} { lappend eok [fv $t1] }
            if {!$nomfail && $dn >= $slim} { set nomok $t1 } else { set nomfail 1 }
            if {$i > 0} {
                lassign [lindex $P [expr {$i - 1}]] ta ta1 - - ga
                if {($ga <= 0) != ($g <= 0)} {
                    # where the difference crosses 0, linear between the two points
                    set tx [expr {$ta1 + ($t1 - $ta1) * (0 - $ga) / ($g - $ga)}]
                    lappend cross [expr {$g > 0 ? "early ahead from [format %.3f $tx] T1" : "nominal ahead from [format %.3f $tx] T1"}]
                }
            }
        }
        set t0 [fv [lindex $P 0 1]]; set tn [fv [lindex $P end 1]]
        set s "Bins $b: early wins (early less nominal > 0) at [llength $win] of $n points"
        if {[llength $win]} { append s " ([join $win {, }] T1)" }
        append s ", by the row's $glim dB or more at [llength $win3]"
        if {[llength $win3]} { append s " ([join $win3 {, }] T1)" }
        append s "; crossings of 0 (linear between points): "
        if {[llength $cross]} { append s [join $cross {, }] } elseif {[llength $win]} { append s "none, early wins at every point from $t0 to $tn T1" } else { append s "none, nominal wins or ties at every point from $t0 to $tn T1" }
        append s ". SNDR early [f2 [tcl::mathfunc::min {*}$des]] to [f2 [tcl::mathfunc::max {*}$des]] dB, at or above mod.sndr's $slim dB at [llength $eok] of $n points"
        append s "; nominal [f2 [tcl::mathfunc::min {*}$dns]] to [f2 [tcl::mathfunc::max {*}$dns]] dB, at or above $slim dB "
        append s [expr {$nomok eq "" ? "at no point from $t0 T1 on" : ($nomfail ? "at every point up to [fv $nomok] T1" : "at every point up to $tn T1")}]
        lappend out "$s."
    }
    lappend out "At [fv $rt] ns ([fv $rt1] T1), the row's point, bins $rb: early less nominal SNDR [rowfig ref.early_gain $gain f2]."
    lappend out "" "<!-- early end -->"
    return $out
}

proc vint_table {log} {
    global num
    set lines [readlog $log]
    set st ""; set late ""; set aft ""; set sw ""
    foreach l $lines {
        if {[regexp "^INFO ref.vint step at the sampling instants: largest ($num) V, mean ($num) V, rms ($num) V; fraction over 0.1 V ($num), over 0.25 V ($num), over 0.5 V ($num), over 0.75 V ($num) \\(($num) instants\\)" $l -> a b c f1 f2 f3 f4 ni]} {
            set st [list $a $b $c $f1 $f2 $f3 $f4 $ni]
        } elseif {[regexp "^INFO ref.vint still moving in the last 100 ps before an edge: largest ($num) V, mean ($num) V" $l -> a b]} {
            set late [list $a $b]
        } elseif {[regexp "^INFO ref.vint moving between an edge and 600 ps after it \[^:\]*: largest ($num) V, mean ($num) V" $l -> a b]} {
            set aft [list $a $b]
        } elseif {[regexp "^INFO ref.vint largest \\|v\\(vint\\)\\|: waveform ($num) V, at the sampling instants ($num) V, half a slice after them ($num) V" $l -> a b c]} {
            set sw [list $a $b $c]
        }
    }
    if {$st eq "" || $late eq "" || $aft eq "" || $sw eq ""} { die "$log: no INFO ref.vint step, still moving, moving between or largest lines (an unfinished run?)" }
    set swing [result $lines ref.vint_swing $log]
    lassign $st a b c f1 f2 f3 f4 ni
    set pc {x {format %.1f [expr {100 * $x}]}}
    set out [list "<!-- vint begin -->" "" "| figure (tb_ref_vint, one record, bin 19) | value |" "|---|---|"]
    lappend out "| step of v(vint) between consecutive sampling instants: largest | [f3 $a] V |" \
        "| step: mean | [f3 $b] V |" "| step: rms | [f3 $c] V |" \
        "| steps over 0.1 / 0.25 / 0.5 / 0.75 V | [apply $pc $f1] / [apply $pc $f2] / [apply $pc $f3] / [apply $pc $f4] % (of [fv $ni] instants) |"
    lassign $late la lb; lassign $aft aa ab
    lappend out "| still moving in the last 100 ps before an edge: largest / mean | [format %.1f [expr {1e3 * $la}]] / [format %.1f [expr {1e3 * $lb}]] mV |" \
        "| moving between an edge and 600 ps after it (before the path's own decision): largest / mean | [format %.1f [expr {1e3 * $aa}]] / [format %.1f [expr {1e3 * $ab}]] mV |"
    lassign $sw wa wb wc
    lappend out "| largest \\|v(vint)\\|: waveform / at the sampling instants / half a slice after them | [f3 $wa] / [f3 $wb] / [f3 $wc] V |"
    lappend out "" "Swing: largest \\|v(vint)\\| [rowfig ref.vint_swing $swing f3]."
    lappend out "" "<!-- vint end -->"
    return $out
}

set T {}
foreach n $names {
    set log [dict get $logs $n]
    switch -glob -- $n {
        budget:* { dict set T $n [budget_table $n $log] }
        delay    { dict set T $n [delay_table $log] }
        early    { dict set T $n [early_table $log] }
        vint     { dict set T $n [vint_table $log] }
    }
}

if {$mode eq "print"} {
    foreach n $names { puts [join [dict get $T $n] \n]; puts "" }
    exit 0
}
# check: each table of the runs against FILE's, between the same markers
if {![file readable $file]} { die "cannot read $file" }
set f [open $file]; set fl [split [read $f] \n]; close $f
set bad 0
foreach n $names {
    set b [lsearch -exact $fl "<!-- $n begin -->"]
    set e [lsearch -exact $fl "<!-- $n end -->"]
    if {$b < 0 || $e < $b} { puts "budget_tables: table $n: not in $file (no markers <!-- $n begin --> ... end)"; incr bad; continue }
    set have [lrange $fl $b $e]
    set want [dict get $T $n]
    if {$have ne $want} {
        puts "budget_tables: table $n in $file differs from the runs ([dict get $logs $n]):"
        for {set i 0} {$i < max([llength $have], [llength $want])} {incr i} {
            if {[lindex $have $i] ne [lindex $want $i]} { puts "  line [expr {$b + $i + 1}]: has  '[lindex $have $i]'\n  runs give '[lindex $want $i]'"; break }
        }
        incr bad
    } else {
        puts "budget_tables: table $n: the same as the runs"
    }
}
# a table in FILE whose bench has no run
foreach l $fl {
    if {[regexp {^<!-- (\S+) begin -->$} $l -> n] && $n ni $names} { puts "budget_tables: table $n in $file: no full-form run of [bench_of $n] under $runs/reference"; incr bad }
}
exit [expr {$bad > 0}]
