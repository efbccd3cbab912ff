#!/usr/bin/env bash
# drc.sh MAG OUTDIR [SEARCH] -- full DRC by both decks: Magic's drc(full) and KLayout's
# sky130A_mr.drc, its front-end, back-end and off-grid sections, on the GDS Magic writes. Gate
# lines go to OUTDIR/drc_magic.gate and OUTDIR/drc_klayout.gate; exits 1 unless both count 0
# errors. A count is only taken on what was checked: Magic must have read the whole hierarchy
# without a message and found it not empty (flow/magic_steps.tcl, open_top) and the GDS must hold
# the cells Magic read with their shapes (flow/gds_cells.sh), else both gates FAIL; KLayout's
# report must be of the top cell and list every rule category of the three sections
# (flow/klayout_report.sh, flow/klayout_rules.md), else its gate FAILs.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -ge 2 ] || { echo "drc.sh: usage: drc.sh MAG OUTDIR [SEARCH]" >&2; exit 2; }
mag=$1 out=$2 search=${3:-}
[ -f "$mag" ] || { echo "drc.sh: layout not found: $mag" >&2; exit 2; }
top=$(basename "$mag" .mag)
mkdir -p "$out"
rm -f "$out/magic_drc.txt" "$out/magic_cells.txt" "$out/$top.gds" "$out/$top.gds.txt" "$out/klayout.lyrdb" "$out"/drc_*.gate
# not_checked WHY: both gates FAIL, nothing was counted
not_checked() {
    echo "drc_magic FAIL not checked: $1" > "$out/drc_magic.gate"
    echo "drc_klayout FAIL not checked: $1" > "$out/drc_klayout.gate"
    echo "drc $top: FAIL not checked: $1"
    exit 1
}
if ! bash "$here/magic.sh" drc MAG="$mag" OUTDIR="$out" SEARCH="$search" 2> "$out/magic_drc.err"; then
    cat "$out/magic_drc.err" >&2
    not_checked "$(grep -m1 '^magic (' "$out/magic_drc.err" || echo "Magic's DRC step failed (log: $out/magic_drc.log)")"
fi
nm=$(awk '$1 == "count" && $2 ~ /^[0-9]+$/ { print $2 }' "$out/magic_drc.txt" 2>/dev/null)
[ -n "$nm" ] || not_checked "Magic wrote no error count ($out/magic_drc.txt)"
gv=$(bash "$here/gds_cells.sh" "$out/$top.gds" "$out/magic_cells.txt" "$top") || not_checked "${gv#gds $top: FAIL }"
[ "$nm" = 0 ] && vm="PASS 0 errors" || vm="FAIL $nm errors ($(sed -n 2p "$out/magic_drc.txt"))"
klayout -b -r "$KIT_KLAYOUT_DRC" -rd input="$out/$top.gds" -rd top_cell="$top" -rd report="$out/klayout.lyrdb" \
    -rd feol=true -rd beol=true -rd offgrid=true > "$out/klayout_drc.log" 2>&1 || true
# the count, taken only from a report of this cell that lists every rule of the three sections
# asked for (flow/klayout_report.sh, flow/klayout_rules.md)
rk=0; vk=$(bash "$here/klayout_report.sh" "$out/klayout.lyrdb" "$top") || rk=$?
case $rk:$vk in
0:"PASS 0 errors") ;;
1:"FAIL "*) ;;
*) vk="FAIL not checked: flow/klayout_report.sh exited $rk with '$vk'" ;;
esac
case $vk in "FAIL not checked: KLayout wrote no report"*) vk="$vk, see $out/klayout_drc.log" ;; esac
echo "drc_magic $vm" > "$out/drc_magic.gate"
echo "drc_klayout $vk" > "$out/drc_klayout.gate"
echo "drc $top: magic $vm; klayout $vk ($gv)"
case "$vm$vk" in PASS*PASS*) ;; *) exit 1;; esac
