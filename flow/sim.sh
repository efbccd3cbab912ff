#!/usr/bin/env bash
# sim.sh BENCH CORNER VIEW DUT RUNDIR -- one ngspice bench run in a folder of its own.
#   BENCH   ngspice deck with a .control block; it includes dut.spice and corner.spice
#           (directly or through a *.inc file of its folder, copied along), or corner_mm.spice
#           for mismatch, and prints "RESULT <row-id> <value>" lines (and "COND" lines: the
#           conditions it ran at, which tests compare with the spec table)
#   CORNER  a corner of the spec table's Conditions: its device section, temperature and supply
#           go into corner.spice (.lib, .temp, .param vsup); the bench takes them from there
#   VIEW    sch | rcx | behav  (a label: DUT is the netlist of that view, for rcx the extraction of
#           the corner's own RC style, chosen by flow/cell.mk from the same table; behav a
#           behavioural model, at a corner with no device section: corner.spice then holds no .lib)
# The run folder gets the bench, the *.inc files beside it, any bench it .includes from its own
# folder (a cross-check bench may wrap its bench), and the shared procedures flow/*.inc (the SNDR
# procedure sndr.inc and its cross-check sndr_movsum.inc).
# Writes RUNDIR/results.txt ("<row-id> <value>" lines; empty when the bench measured nothing,
# which the spec checker reports as FAIL) and RUNDIR/conditions.txt (what this run was given).
# Bad input stops here with an error naming it. SPEC_TABLE overrides spec/spec_table.md.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -eq 5 ] || { echo "sim.sh: usage: sim.sh BENCH CORNER VIEW DUT RUNDIR (got $#: $*)" >&2; exit 2; }
bench=$1 corner=$2 view=$3 dut=$4 rundir=$5
spec=${SPEC_TABLE:-$here/../spec/spec_table.md}
cond=$(tclsh "$here/check_spec.tcl" -spec "$spec" -corner "$corner" 2>&1) \
    || { echo "sim.sh: $(basename "$bench"): ${cond#check_spec: error: }" >&2; exit 2; }
read -r device rc temp vdd role <<< "$cond"
case $view in sch|rcx|behav) ;; *) echo "sim.sh: unknown view '$view' for $(basename "$bench") (known: sch rcx behav)" >&2; exit 2;; esac
if { [ "$device" = - ] && [ "$view" != behav ]; } || { [ "$device" != - ] && [ "$view" = behav ]; }; then
    echo "sim.sh: view '$view' at corner '$corner' (device section '$device'): a behav view runs at a behavioural corner only, and only it" >&2; exit 2
fi
[ -f "$bench" ] || { echo "sim.sh: bench not found: $bench" >&2; exit 2; }
[ -f "$dut" ] || { echo "sim.sh: netlist of view '$view' not found: $dut (bench $(basename "$bench"))" >&2; exit 2; }
dut=$(cd "$(dirname "$dut")" && pwd)/$(basename "$dut")

mkdir -p "$rundir"
cp "$bench" "$rundir/bench.spice"
# shared bench parts (*.inc beside the bench), a bench it wraps (".include tb_*.spice" of its own
# folder) and the shared procedures (flow/*.inc) travel with it
for inc in "$(dirname "$bench")"/*.inc "$here"/*.inc; do if [ -f "$inc" ]; then cp "$inc" "$rundir/"; fi; done
for w in $(sed -n 's/^\.include  *\(tb_[A-Za-z0-9_]*\.spice\) *$/\1/p' "$bench"); do
    [ -f "$(dirname "$bench")/$w" ] || { echo "sim.sh: $(basename "$bench") includes $w, which is not beside it" >&2; exit 2; }
    cp "$(dirname "$bench")/$w" "$rundir/"
done
cp "$dut" "$rundir/dut.spice"
cd "$rundir"
rm -f results.txt
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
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
printf 'corner %s\ndevice %s\nrc %s\ntemp %s\nvdd %s\nrole %s\nview %s\ndut %s\n' \
    "$corner" "$device" "$rc" "$temp" "$vdd" "$role" "$view" "$dut" > conditions.txt
ngspice -b bench.spice > ngspice.log 2>&1 || echo "sim.sh: ngspice exited non-zero in $rundir (see ngspice.log)" >&2
# a value must be a number; anything else (a failed .meas leaves the \$& text) is dropped
awk '$1=="RESULT" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {print $2, $3}' ngspice.log > results.txt
if [ -s results.txt ]; then
    echo "sim: $(basename "$bench" .spice) $corner $view: $(tr '\n' ' ' < results.txt)"
else
    echo "sim: $(basename "$bench" .spice) $corner $view: no result (see $rundir/ngspice.log)" >&2
fi
