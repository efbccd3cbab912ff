#!/usr/bin/env bash
# drc.sh MAG OUTDIR [SEARCH] -- full DRC by both decks: Magic's drc(full) and KLayout's
# sky130A_mr.drc on the GDS Magic writes. Gate lines go to OUTDIR/drc_magic.gate and
# OUTDIR/drc_klayout.gate; exits 1 unless both count 0 errors.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -ge 2 ] || { echo "drc.sh: usage: drc.sh MAG OUTDIR [SEARCH]" >&2; exit 2; }
mag=$1 out=$2 search=${3:-}
[ -f "$mag" ] || { echo "drc.sh: layout not found: $mag" >&2; exit 2; }
top=$(basename "$mag" .mag)
mkdir -p "$out"
rm -f "$out/magic_drc.txt" "$out/$top.gds" "$out/klayout.lyrdb"
bash "$here/magic.sh" drc MAG="$mag" OUTDIR="$out" SEARCH="$search"
nm=$(awk '$1=="count"{print $2}' "$out/magic_drc.txt")
[ "$nm" = 0 ] && vm="PASS 0 errors" || vm="FAIL $nm errors ($(sed -n 2p "$out/magic_drc.txt"))"
klayout -b -r "$KIT_KLAYOUT_DRC" -rd input="$out/$top.gds" -rd top_cell="$top" -rd report="$out/klayout.lyrdb" \
    -rd feol=true -rd beol=true -rd offgrid=true > "$out/klayout_drc.log" 2>&1 || true
if [ -s "$out/klayout.lyrdb" ] && grep -q '<report-database>' "$out/klayout.lyrdb"; then
    nk=$(grep -c '<item>' "$out/klayout.lyrdb" || true)
    [ "$nk" = 0 ] && vk="PASS 0 errors" || vk="FAIL $nk errors ($(sed -n '/<items>/,$p' "$out/klayout.lyrdb" | grep -o "<category>[^<]*" | sed "s/<category>//; s/'//g" | sort | uniq -c | head -3 | tr -s ' \\n' ' '))"
else
    vk="FAIL KLayout wrote no report (see $out/klayout_drc.log)"
fi
echo "drc_magic $vm" > "$out/drc_magic.gate"
echo "drc_klayout $vk" > "$out/drc_klayout.gate"
echo "drc $top: magic $vm; klayout $vk"
case "$vm$vk" in PASS*PASS*) ;; *) exit 1;; esac
