#!/usr/bin/env tclsh
# check_conditions.tcl ?-spec FILE? ?-runs DIR? ?-block CELL? ?-run BENCH-CORNER-VIEW? ?-tier ci|full? ?-quiet 1?
# Do the runs measure at the conditions the spec table claims? For every run the table asks of a
# cell in the tier (check_spec.tcl -runlist), its folder runs/<cell>/<bench>-<corner>-<view>/ (a
# short form's under runs/<cell>/short/) must show:
#   corner   conditions.txt (what flow/sim.sh was given) names the corner's device section, RC
#            style, temperature and supply;
#   form     the form it was run in; a short form's variables (Benches, `short`) each reported by
#            the bench as it ran (COND name value), and a full form's each reported with another
#            value (the bench did not run short);
#   lib      the corner file the bench includes (corner.spice, or corner_mm.spice for mismatch)
#            loads the corner's section (its _mm twin; none at a behavioural corner), sets .temp
#            and .param vsup to the table's,
#            and no other deck file in the folder loads a .lib or sets .temp (no bench overrides);
#   temp     every "Doing analysis at TEMP = " ngspice printed is the corner's temperature;
#   vdd      the supply the circuit saw (COND vdd, the mean of v(vdd)) and the clock's swing
#            (COND vclk) are the corner's VDD;
#   clock    COND tclk and COND thigh (at 50 % of the swing) are the Benches table's period and
#            high time;
#   load     COND cload_* (each output's load) are the Benches table's load;
#   vcm      the COND vcm lines (input common mode of each analysis) are the table's vcm list;
#   source   COND rsrc_* / csrc_* (source impedance per input) are the table's, none if ideal;
#   netlist  dut.spice is the view's netlist: the schematic's simulation netlist (for a behav view,
#            the behavioural model), or for rcx the extraction of the corner's own RC style
#            (runs/<cell>/rcx_<rc>/), whose gate passed.
# Prints | run | check | status | detail | (with -quiet 1 only the mismatches) and a summary line;
# exits 1 on any mismatch or missing run, 2 on bad input.

set repo [file dirname [file dirname [file normalize [info script]]]]
proc die {msg} { puts stderr "check_conditions: error: $msg"; exit 2 }
array set opt [list -spec $repo/spec/spec_table.md -runs $repo/runs -block {} -run {} -quiet 0 -tier full]
foreach {k v} $argv {
    if {![info exists opt($k)] || $v eq ""} { die "bad option '$k' (usage: ?-spec FILE? ?-runs DIR? ?-block CELL? ?-run BENCH-CORNER-VIEW? ?-tier ci|full? ?-quiet 1?)" }
    set opt($k) $v
}
if {[llength $argv] % 2} { die "options come in pairs: $argv" }

# conditions of a corner, asked of the checker once per corner
proc corner {c} {
    if {![info exists ::CORNER($c)]} { set ::CORNER($c) [spec -corner $c] }
    return $::CORNER($c)
}
proc spec {args} {
    if {[catch {exec tclsh $::repo/flow/check_spec.tcl -spec $::opt(-spec) {*}$args} out]} { die "check_spec.tcl $args: $out" }
    return $out
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc near {a b rel} { return [expr {abs($a - $b) <= $rel * max(abs($a), abs($b)) + 1e-30}] }

# the Benches table (tclk thigh cload per bench) and the cells the Rows table names, as the
# spec checker reads and validates them
set BT {}
foreach l [split [spec -info benches] \n] { dict set BT [lindex $l 0] [lrange $l 1 end] }
set cells {}
foreach l [split [spec -info rows] \n] { if {[lindex $l 1] ni $cells} { lappend cells [lindex $l 1] } }
if {$opt(-block) ne ""} {
    if {$opt(-block) ni $cells} { die "no cell '$opt(-block)' in $opt(-spec) (cells: $cells)" }
    set cells [list $opt(-block)]
}

set nfail 0; set nrun 0
puts "| run | check | status | detail |\n|---|---|---|---|"
proc verdict {run check ok detail} {
    if {$ok && $::opt(-quiet)} return
    puts "| $run | $check | [expr {$ok ? "PASS" : "FAIL"}] | $detail |"
    if {!$ok} { incr ::nfail }
}

foreach cell $cells {
    foreach r [split [spec -tier $opt(-tier) -runlist $cell] \n] {
        lassign $r bench c v rc form
        set run [expr {$form eq "short" ? "short/" : ""}]$bench-$c-$v
        if {$opt(-run) ne "" && $run ne $opt(-run)} continue
        incr nrun
        set d [file join $opt(-runs) $cell $run]
        if {![file isdirectory $d]} { verdict $run run 0 "never ran (no folder $d)"; continue }
        lassign [corner $c] dev trc temp vdd
        # corner: what sim.sh was given
        set why {}
        unset -nocomplain given
        if {![file readable $d/conditions.txt]} { lappend why "no conditions.txt" } else {
            set given [dict create {*}[slurp $d/conditions.txt]]
            foreach {k want} [list corner $c device $dev rc $trc temp $temp vdd $vdd view $v] {
                if {![dict exists $given $k] || [dict get $given $k] ne $want} {
                    lappend why "$k '[expr {[dict exists $given $k] ? [dict get $given $k] : "?"}]' not '$want'"
                }
            }
        }
        verdict $run corner [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "$c: devices $dev, RC $trc, $temp C, $vdd V"}]

        # lib: the corner file the bench includes, and no override elsewhere
        set deck {}
        foreach g [glob -nocomplain -directory $d *.spice *.inc] {
            if {[file tail $g] ni {dut.spice corner.spice corner_mm.spice}} { lappend deck $g }
        }
        set inc {}
        set why {}
        foreach g $deck {
            set t [slurp $g]
            foreach {- name -} [regexp -all -inline -line -nocase {^\s*\.include\s+(corner(_mm)?\.spice)\s*$} $t] { lappend inc $name }
            if {[regexp -line -nocase {^\s*\.(lib|temp)\M.*$} $t line]} { lappend why "[file tail $g] overrides the corner: '[string trim $line]'" }
            if {[regexp -line -nocase {^\s*\.options?\s.*\m(temp|tnom)\s*=.*$} $t line]} { lappend why "[file tail $g] overrides the corner: '[string trim $line]'" }
        }
        set inc [lsort -unique $inc]
        if {[llength $inc] != 1} { lappend why "the bench must include exactly one of corner.spice, corner_mm.spice (found: [expr {[llength $inc] ? $inc : "none"}])" } else {
            set cf [file join $d [lindex $inc 0]]
            set sect [expr {$dev eq "-" ? "none" : [lindex $inc 0] eq "corner_mm.spice" ? "${dev}_mm" : $dev}]
            if {![file readable $cf]} { lappend why "no [lindex $inc 0]" } else {
                set t [slurp $cf]
                if {$dev eq "-"} {
                    # a behavioural corner loads no device models
                    if {[regexp -line {^\.lib\s.*$} $t line]} { lappend why "[lindex $inc 0] loads '$line' at a behavioural corner" }
                } elseif {![regexp -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $t -> lib got] || $got ne $sect} { lappend why "[lindex $inc 0] loads section '[expr {[info exists got] ? $got : "?"}]', not '$sect'" }
                if {![regexp -line {^\.temp\s+(\S+)\s*$} $t -> got] || $got != $temp} { lappend why "[lindex $inc 0] sets .temp '[expr {[info exists got] ? $got : "?"}]', not $temp" }
                if {![regexp -line {^\.param\s+vsup=(\S+)\s*$} $t -> got] || $got != $vdd} { lappend why "[lindex $inc 0] sets vsup '[expr {[info exists got] ? $got : "?"}]', not $vdd" }
            }
        }
        verdict $run lib [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "[lindex $inc 0]: section $sect, .temp $temp, vsup $vdd"}]

        # temp and COND lines from what ngspice printed
        set log [expr {[file readable $d/ngspice.log] ? [slurp $d/ngspice.log] : ""}]
        # every announced temperature, as printed (ngspice prints 1e-6 C steps), within half that
        # step of the table's: exact to the log's resolution
        set temps [lsort -unique [lmap {- t} [regexp -all -inline -line {Doing analysis at TEMP = ([-0-9.eE+]+)} $log] {set t}]]
        set ok [expr {[llength $temps] > 0}]
        foreach t $temps { if {abs($t - $temp) > 5e-7} { set ok 0 } }
        set shown [lsort -unique [lmap t $temps {string trimright [string trimright [format %.6f $t] 0] .}]]
        verdict $run temp $ok [expr {[llength $temps] ? "ngspice ran at TEMP [join $shown {, }] C (table $temp C)" : "ngspice announced no analysis temperature"}]
        set cond {}; set condall {}
        foreach {- k val} [regexp -all -inline -line {^COND (\S+) (\S+)\s*$} $log] {
            if {[string is double -strict $val]} { dict set cond $k $val; dict lappend condall $k $val }
        }
        lassign [dict get $BT $bench] tclk thigh cload vcm rsrc csrc short
        # form: the one asked, and the short form's variables as the bench ran them
        set why {}; set seen {}
        set gform [expr {[info exists given] && [dict exists $given form] ? [dict get $given form] : "?"}]
        if {$gform ne $form} { lappend why "run in form '$gform', not '$form'" }
        if {$short ne "-"} {
            foreach p $short {
                lassign [split $p =] sn sv
                if {![dict exists $condall $sn]} { lappend why "no COND $sn (the short form's variable)"; continue }
                set got [lsort -unique [dict get $condall $sn]]
                if {$form eq "short" && ($got != $sv || [llength $got] != 1)} { lappend why "$sn [join $got {, }], not the short form's $sv" }
                if {$form eq "full" && $sv in $got} { lappend why "$sn $sv: the full form ran as the short one" }
                lappend seen "$sn [join $got {, }]"
            }
        }
        verdict $run form [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : "$form form[expr {[llength $seen] ? " ([join $seen {, }])" : ""}]"}]
        set why {}; set seen {}
        # every value a bench printed (a bench with several analyses prints each), not only the last
        foreach {k want rel} [list vdd $vdd 1e-3 vclk $vdd 1e-2] {
            if {![dict exists $condall $k]} { lappend why "no COND $k"; continue }
            set bad [lmap x [dict get $condall $k] {expr {[near $x $want $rel] ? [continue] : $x}}]
            if {[llength $bad]} { lappend why "$k [join [lsort -unique $bad] {, }] V, not $want V" } else { lappend seen "$k [format %g [dict get $cond $k]] V" }
        }
        verdict $run vdd [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : [join $seen ", "]}]
        set why {}; set seen {}
        foreach {k want} [list tclk $tclk thigh $thigh] {
            if {$want eq "-"} continue
            if {![dict exists $condall $k]} { lappend why "no COND $k"; continue }
            set bad [lmap x [dict get $condall $k] {expr {[near [expr {$x * 1e9}] $want 1e-2] ? [continue] : [format %.4g [expr {$x * 1e9}]]}}]
            if {[llength $bad]} { lappend why "$k [join [lsort -unique $bad] {, }] ns, not $want ns" } else { lappend seen "$k [format %.4g [expr {[dict get $cond $k] * 1e9}]] ns" }
        }
        verdict $run clock [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : [expr {[llength $seen] ? [join $seen ", "] : "no clock in this bench"}]}]
        set why {}; set seen {}
        if {$cload ne "-"} {
            set loads [dict filter $cond key cload_*]
            if {![dict size $loads]} { lappend why "no COND cload_*" }
            dict for {k x} $loads {
                if {![near [expr {$x * 1e15}] $cload 1e-3]} { lappend why "$k [format %.4g [expr {$x * 1e15}]] fF, not $cload fF" } else { lappend seen "$k [format %.4g [expr {$x * 1e15}]] fF" }
            }
        }
        verdict $run load [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : [expr {[llength $seen] ? [join $seen ", "] : "no load in this bench"}]}]

        # input common mode: the set of COND vcm a bench printed (one per analysis, the mean of
        # its two inputs) is the Benches table's list, each within 1 mV
        set why {}; set seen {}
        if {$vcm ne "-"} {
            set got [expr {[dict exists $condall vcm] ? [dict get $condall vcm] : {}}]
            if {![llength $got]} { lappend why "no COND vcm" }
            foreach x $got {
                if {![llength [lmap w $vcm {if {abs($x - $w) <= 1e-3} {set w} else continue}]]} { lappend why "vcm [format %.4g $x] V is not one of the table's ($vcm V)" }
            }
            foreach w $vcm {
                if {![llength [lmap x $got {if {abs($x - $w) <= 1e-3} {set x} else continue}]]} { lappend why "no analysis at vcm $w V" }
            }
            if {![llength $why]} { lappend seen "vcm [join [lsort -unique -real [lmap x $got {format %.4g $x}]] {, }] V" }
        }
        verdict $run vcm [expr {![llength $why]}] [expr {[llength $why] ? [join [lsort -unique $why] "; "] : [expr {[llength $seen] ? [join $seen ", "] : "no input in this bench"}]}]
        # source impedance on each input: COND rsrc_* (ohm) and csrc_* (F) are the table's, or none
        # where the table gives an ideal source
        set why {}; set seen {}
        foreach {k want scale u} [list rsrc $rsrc 1 ohm csrc $csrc 1e15 fF] {
            set got [dict filter $cond key ${k}_*]
            if {$want eq "-"} {
                if {[dict size $got]} { lappend why "[join [dict keys $got] {, }] printed, but the table gives an ideal source" }
                continue
            }
            if {![dict size $got]} { lappend why "no COND ${k}_*" }
            dict for {n x} $got {
                if {![near [expr {$x * $scale}] $want 1e-3]} { lappend why "$n [format %.4g [expr {$x * $scale}]] $u, not $want $u" } else { lappend seen "$n [format %.4g [expr {$x * $scale}]] $u" }
            }
        }
        verdict $run source [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : [expr {[llength $seen] ? [join $seen ", "] : "ideal source"}]}]

        # netlist: the view's own netlist, for rcx the corner's own RC extraction
        set want [expr {$v in {sch behav} ? [file join $opt(-runs) $cell netlist ${cell}_sim.spice] : [file join $opt(-runs) $cell rcx_$rc ${cell}_rcx.spice]}]
        set why {}
        if {![file readable $d/dut.spice]} { lappend why "no dut.spice" } elseif {![file readable $want]} { lappend why "no $want" } elseif {[slurp $d/dut.spice] ne [slurp $want]} {
            lappend why "dut.spice is not [file tail [file dirname $want]]/[file tail $want]"
            foreach o [glob -nocomplain [file join $opt(-runs) $cell rcx_* ${cell}_rcx.spice] [file join $opt(-runs) $cell netlist ${cell}_sim.spice]] {
                if {[slurp $o] eq [slurp $d/dut.spice]} { lappend why "it is [file tail [file dirname $o]]/[file tail $o]" }
            }
        }
        if {$v eq "rcx" && ![llength $why]} {
            set gf [file join $opt(-runs) $cell rcx_$rc rcx.gate]
            if {![file readable $gf] || ![regexp "^rcx_$rc PASS" [slurp $gf]]} { lappend why "the rcx_$rc gate did not pass ($gf)" }
        }
        verdict $run netlist [expr {![llength $why]}] [expr {[llength $why] ? [join $why "; "] : ($v eq "sch" ? "schematic netlist" : $v eq "behav" ? "behavioural model" : "R+C extraction rcx_$rc")}]
    }
}
if {$nrun == 0} { die "no run matches (-block '$opt(-block)' -run '$opt(-run)')" }
puts "\ncheck_conditions: $nrun runs, $nfail mismatches"
exit [expr {$nfail > 0}]
