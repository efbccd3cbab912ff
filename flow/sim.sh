#!/usr/bin/env bash
# sim.sh BENCH CORNER VIEW DUT RUNDIR -- one ngspice bench run in a folder of its own.
#   BENCH   ngspice deck with a .control block; it includes dut.spice and corner.spice
#           (directly or through a *.inc file of its folder, copied along)
#           (or corner_mm.spice for mismatch) and prints "RESULT <row-id> <value>" lines
#   CORNER  tt ss ff sf fs (27 C, 1.8 V are set in the bench)
#   VIEW    sch | rcx  (only a label: DUT is the netlist of that view)
# Writes RUNDIR/results.txt ("<row-id> <value>" lines; empty when the bench measured nothing,
# which the spec checker reports as FAIL). Bad input stops here with an error naming it.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -eq 5 ] || { echo "sim.sh: usage: sim.sh BENCH CORNER VIEW DUT RUNDIR (got $#: $*)" >&2; exit 2; }
bench=$1 corner=$2 view=$3 dut=$4 rundir=$5
case $corner in tt|ss|ff|sf|fs) ;; *) echo "sim.sh: unknown corner '$corner' for $(basename "$bench") (known: tt ss ff sf fs)" >&2; exit 2;; esac
case $view in sch|rcx) ;; *) echo "sim.sh: unknown view '$view' for $(basename "$bench") (known: sch rcx)" >&2; exit 2;; esac
[ -f "$bench" ] || { echo "sim.sh: bench not found: $bench" >&2; exit 2; }
[ -f "$dut" ] || { echo "sim.sh: netlist of view '$view' not found: $dut (bench $(basename "$bench"))" >&2; exit 2; }

mkdir -p "$rundir"
cp "$bench" "$rundir/bench.spice"
# shared bench parts (*.inc beside the bench) travel with it
for inc in "$(dirname "$bench")"/*.inc; do if [ -f "$inc" ]; then cp "$inc" "$rundir/"; fi; done
cp "$dut" "$rundir/dut.spice"
cd "$rundir"
rm -f results.txt
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
echo ".lib $KIT_SPICE_LIB $corner" > corner.spice
echo ".lib $KIT_SPICE_LIB ${corner}_mm" > corner_mm.spice
ngspice -b bench.spice > ngspice.log 2>&1 || echo "sim.sh: ngspice exited non-zero in $rundir (see ngspice.log)" >&2
# a value must be a number; anything else (a failed .meas leaves the \$& text) is dropped
awk '$1=="RESULT" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {print $2, $3}' ngspice.log > results.txt
if [ -s results.txt ]; then
    echo "sim: $(basename "$bench" .spice) $corner $view: $(tr '\n' ' ' < results.txt)"
else
    echo "sim: $(basename "$bench" .spice) $corner $view: no result (see $rundir/ngspice.log)" >&2
fi
