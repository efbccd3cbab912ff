#!/usr/bin/env bash
# lvs.sh LAYOUT_SPICE SCHEM_SPICE CELL OUTDIR -- netgen LVS; writes OUTDIR/lvs_report.txt and the
# gate line "lvs PASS|FAIL <why>" to OUTDIR/lvs.gate. netgen exits 0 whatever it finds, so the
# verdict is read from its report: pass only on "Circuits match uniquely." with no property error.
# The comparison is finger by finger with exact W and L (flow/lvs_fingers.tcl, flow/lvs_setup.tcl).
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -eq 4 ] || { echo "lvs.sh: usage: lvs.sh LAYOUT_SPICE SCHEM_SPICE CELL OUTDIR" >&2; exit 2; }
lay=$1 sch=$2 cell=$3 out=$4
for f in "$lay" "$sch"; do [ -f "$f" ] || { echo "lvs.sh: netlist not found: $f" >&2; exit 2; }; done
mkdir -p "$out"
rep=$out/lvs_report.txt
rm -f "$rep"
tclsh "$here/lvs_fingers.tcl" "$sch" "$out/schematic_fingers.spice" > "$out/lvs_fingers.log" 2>&1 \
    || { cat "$out/lvs_fingers.log" >&2; exit 2; }
netgen -batch lvs "$lay $cell" "$out/schematic_fingers.spice $cell" "$here/lvs_setup.tcl" "$rep" -json > "$out/netgen.log" 2>&1 || true
why=""
if [ ! -s "$rep" ]; then
    why="netgen wrote no report (see $out/netgen.log)"
else
    grep -q '^Final result: Circuits match uniquely\.' "$rep" || why="$(grep -m1 '^Final result' "$rep" || echo 'no final result')"
    grep -qi 'property error' "$rep" && why="${why:+$why; }property errors (device sizes differ)"
fi
[ -z "$why" ] && verdict="PASS Circuits match uniquely, no property errors" || verdict="FAIL $why"
echo "lvs $verdict" > "$out/lvs.gate"
echo "lvs $cell: $verdict"
case $verdict in PASS*) ;; *) exit 1;; esac
