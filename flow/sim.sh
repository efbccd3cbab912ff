#!/usr/bin/env bash
# sim.sh BENCH CORNER VIEW DUT RUNDIR [FORM] -- one ngspice bench run in a folder of its own.
#   BENCH   ngspice deck with a .control block; it includes dut.spice and corner.spice
#           (directly or through a *.inc file of its folder, copied along), or corner_mm.spice
#           for mismatch, and prints "RESULT <row-id> <value>" lines (and "COND" lines: the
#           conditions it ran at, which tests compare with the spec table)
#   CORNER  a corner of the spec table's Conditions: its device section, temperature and supply
#           go into corner.spice (.lib, .temp, .param vsup); the bench takes them from there
#   VIEW    sch | rcx | behav  (a label: DUT is the netlist of that view, for rcx the extraction of
#           the corner's own RC style, chosen by flow/cell.mk from the same table; behav a
#           behavioural model, at a corner with no device section: corner.spice then holds no .lib)
#   FORM    full (default) | short: the bench's short form (spec table, Benches, `short`): its
#           name=value pairs become ngspice variables (`set name=value` in the run's .spiceinit),
#           which the bench reads and reports (COND name value); a bench with none has no short form
# The run folder gets the bench, the *.inc files beside it, any bench it .includes from its own
# folder (a cross-check bench may wrap its bench), and the shared procedures flow/*.inc (the SNDR
# procedure sndr.inc and its cross-check sndr_movsum.inc).
# Writes RUNDIR/results.txt ("<row-id> <value>" lines; empty when the bench measured nothing,
# which the spec checker reports as FAIL), RUNDIR/conditions.txt (what this run was given),
# RUNDIR/deck.md5 (one digest of every file the deck reads: bench, parts, netlist, corner files,
# .spiceinit; the sign-off report keys "the same deck" on it) and RUNDIR/cpu.txt (CPU and wall
# seconds of ngspice).
# Bad input stops here with an error naming it. SPEC_TABLE overrides spec/spec_table.md.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -eq 5 ] || [ $# -eq 6 ] || { echo "sim.sh: usage: sim.sh BENCH CORNER VIEW DUT RUNDIR [FORM] (got $#: $*)" >&2; exit 2; }
bench=$1 corner=$2 view=$3 dut=$4 rundir=$5 form=${6:-full}
case $form in full|short) ;; *) echo "sim.sh: unknown form '$form' for $(basename "$bench") (known: full short)" >&2; exit 2;; esac
spec=${SPEC_TABLE:-$here/../spec/spec_table.md}
cond=$(tclsh "$here/check_spec.tcl" -spec "$spec" -corner "$corner" 2>&1) \
    || { echo "sim.sh: $(basename "$bench"): ${cond#check_spec: error: }" >&2; exit 2; }
read -r device rc temp vdd role tier <<< "$cond"
# the short form's variables, from the Benches table's line of this bench
shortvars=""
if [ "$form" = short ]; then
    bname=$(basename "$bench" .spice)
    bl=$(tclsh "$here/check_spec.tcl" -spec "$spec" -info benches 2>&1) || { echo "sim.sh: $bname: ${bl#check_spec: error: }" >&2; exit 2; }
    shortvars=$(tclsh <(echo 'while {[gets stdin l] >= 0} { if {[lindex $l 0] eq [lindex $argv 0]} { puts [join [lindex $l 7]] } }') "$bname" <<< "$bl")
    [ -n "$shortvars" ] || { echo "sim.sh: bench $bname has no line in the spec table's Benches table" >&2; exit 2; }
    [ "$shortvars" != - ] || { echo "sim.sh: bench $bname has no short form (spec table, Benches: short -)" >&2; exit 2; }
fi
case $view in sch|rcx|behav) ;; *) echo "sim.sh: unknown view '$view' for $(basename "$bench") (known: sch rcx behav)" >&2; exit 2;; esac
if { [ "$device" = - ] && [ "$view" != behav ]; } || { [ "$device" != - ] && [ "$view" = behav ]; }; then
    echo "sim.sh: view '$view' at corner '$corner' (device section '$device'): a behav view runs at a behavioural corner only, and only it" >&2; exit 2
fi
[ -f "$bench" ] || { echo "sim.sh: bench not found: $bench" >&2; exit 2; }
[ -f "$dut" ] || { echo "sim.sh: netlist of view '$view' not found: $dut (bench $(basename "$bench"))" >&2; exit 2; }
dut=$(cd "$(dirname "$dut")" && pwd)/$(basename "$dut")
benchdir=$(cd "$(dirname "$bench")" && pwd)

mkdir -p "$rundir"
cp "$bench" "$rundir/bench.spice"
# shared bench parts (*.inc beside the bench), a bench it wraps (".include tb_*.spice" of its own
# folder) and the shared procedures (flow/*.inc) travel with it
for inc in "$(dirname "$bench")"/*.inc "$here"/*.inc; do if [ -f "$inc" ]; then cp "$inc" "$rundir/"; fi; done
wraps=$(sed -n 's/^\.include  *\(tb_[A-Za-z0-9_]*\)\.spice *$/\1/p' "$bench")
for w in $wraps; do
    [ -f "$benchdir/$w.spice" ] || { echo "sim.sh: $(basename "$bench") includes $w.spice, which is not beside it" >&2; exit 2; }
    cp "$benchdir/$w.spice" "$rundir/"
done
cp "$dut" "$rundir/dut.spice"
cd "$rundir"
rm -f results.txt records_from.txt rec-*.raw
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
for sv in $shortvars; do echo "set $sv" >> .spiceinit; done
# a bench that a cross-check beside it wraps writes its records for that cross-check to read, when
# the cross-check runs next (SIM_RECORDS=1: flow/cell.mk sets it where the table asks both runs)
bname=$(basename "$bench" .spice)
if [ "${SIM_RECORDS:-0}" = 1 ] && grep -qs "^\.include  *$bname\.spice *\$" "$benchdir/${bname}_xc.spice"; then echo "set records_to" >> .spiceinit; fi
if [ "$device" = - ]; then
    # a behavioural corner: no device models, only the temperature and the supply
    printf '* corner %s (spec/spec_table.md, Conditions): behavioural, %s C, VDD %s V\n.temp %s\n.param vsup=%s\n' \
        "$corner" "$temp" "$vdd" "$temp" "$vdd" > corner.spice
else
    for s in "" _mm; do
        printf '* corner %s (spec/spec_table.md, Conditions): devices %s%s, %s C, VDD %s V\n.lib %s %s%s\n.temp %s\n.param vsup=%s\n' \
            "$corner" "$device" "$s" "$temp" "$vdd" "$KIT_SPICE_LIB" "$device" "$s" "$temp" "$vdd" > "corner$s.spice"
    done
fi
# a cross-check that wraps its bench (".include tb_X.spice": the same deck, measured a second way)
# reads the records of that bench's own run beside this one (records_from, relative to this
# folder: the deck must not carry the checkout's path; the reference benches' ref_run.inc), when
# that run finished and is the same deck: the same netlist, corner files, bench, parts and
# .spiceinit; otherwise it simulates them itself
for w in $wraps; do
    base=../$w-$corner-$view
    same=1
    [ -s "$base/results.txt" ] && ls "$base"/rec-*.raw > /dev/null 2>&1 || same=0
    for f in dut.spice corner*.spice *.inc; do [ $same -eq 1 ] && cmp -s "$f" "$base/$f" || same=0; done
    [ $same -eq 1 ] && cmp -s <(grep -v '^set records_' .spiceinit) <(grep -v '^set records_' "$base/.spiceinit") || same=0
    [ $same -eq 1 ] && cmp -s "$w.spice" "$base/bench.spice" || same=0
    if [ $same -eq 1 ]; then echo "set records_from=$base" >> .spiceinit; echo "$base" > records_from.txt; fi
done
printf 'corner %s\ndevice %s\nrc %s\ntemp %s\nvdd %s\nrole %s\nview %s\ndut %s\nform %s\nshort {%s}\n' \
    "$corner" "$device" "$rc" "$temp" "$vdd" "$role" "$view" "$dut" "$form" "$shortvars" > conditions.txt
# the deck: every file ngspice reads from this folder, in name order, as one digest of their
# text without comment lines (a netlist's comments carry the checkout's path, which must not make
# the same deck look different on another machine)
for f in $(ls -A | grep -vE '^(conditions\.txt|deck\.md5|results\.txt|ngspice\.log|cpu\.txt|time\.tmp|records_from\.txt|rec-.*\.raw)$' | LC_ALL=C sort); do
    echo "== $f"; grep -v '^\*' "$f" || true
done | md5sum | cut -d' ' -f1 > deck.md5
# the run's CPU seconds (user + system of ngspice) and wall seconds go to cpu.txt, so `make test`
# and the report can say where the minutes go
TIMEFORMAT='%U %S %R'
ngrc=0; { time ngspice -b bench.spice > ngspice.log 2>&1 ; } 2> time.tmp || ngrc=$?
[ $ngrc -eq 0 ] || echo "sim.sh: ngspice exited non-zero in $rundir (see ngspice.log)" >&2
awk '{ printf "cpu %.1f\nwall %.1f\n", $1 + $2, $3 }' time.tmp > cpu.txt; rm -f time.tmp
# and a line in the ledger of every run (runs/cpu_ledger.txt: make test prints what its own runs took)
mkdir -p "$here/../runs" && echo "$(sed -n 's/^cpu //p' cpu.txt) $rundir" >> "$here/../runs/cpu_ledger.txt"
# records read are records used: their run keeps its results, and a later run of this bench
# simulates them again (they take tens of MB each)
if [ -f records_from.txt ]; then rm -f "$(cat records_from.txt)"/rec-*.raw; fi
# a value must be a number; anything else (a failed .meas leaves the \$& text) is dropped
awk '$1=="RESULT" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {print $2, $3}' ngspice.log > results.txt
# progress: with SIM_PROGRESS=<file> (the sign-off sets it; its first line the number of runs
# asked), each finished run adds a line there and prints its count
prog=""
if [ -n "${SIM_PROGRESS:-}" ] && [ -f "$SIM_PROGRESS" ]; then
    echo "$rundir" >> "$SIM_PROGRESS"
    prog="[$(($(wc -l < "$SIM_PROGRESS") - 1))/$(head -1 "$SIM_PROGRESS")] "
fi
tag="$(basename "$bench" .spice) $corner $view$([ "$form" = full ] || echo " ($form form)")"
if [ -s results.txt ]; then
    echo "sim: $prog$tag: $(tr '\n' ' ' < results.txt)($(sed -n 's/^cpu //p' cpu.txt) s CPU)"
else
    echo "sim: $prog$tag: no result (see $rundir/ngspice.log)" >&2
fi
