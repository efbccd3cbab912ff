#!/usr/bin/env bash
# plant_fault.sh PATCH SRC OUT -- one planted fault: PATCH, a unified diff in tests/cases/ whose
# first three lines say that it is a deliberate test bug, applied with no fuzz to a fresh copy of
# SRC (the design file the flow generates now), written to OUT. The design itself is never
# changed and holds no switch for the fault. Exit 2 with the reason when the patch is missing,
# unmarked, a whole netlist instead of a diff, holds an absolute path in a hunk, or does not apply
# (the design changed under it: it has gone stale), or when the copy comes out unchanged: a fault
# that was not planted is never tested.
set -u
[ $# -eq 3 ] || { echo "usage: plant_fault.sh PATCH SRC OUT"; exit 2; }
p=$1 src=$2 out=$3
die() { echo "plant_fault: $*"; exit 2; }
[ -s "$p" ] || die "no patch $p"
[ -s "$src" ] || die "no design file $src to copy"
head -3 "$p" | grep -qi 'deliberate test bug' || die "$p: its first three lines do not say that it is a deliberate test bug"
grep -qE '^\.subckt ' "$p" && die "$p holds a netlist's own .subckt line: a whole copy, not a patch"
grep -q '^@@ -[0-9]' "$p" || die "$p holds no hunk of a unified diff"
# a hunk line that holds an absolute path (xschem's `** sch_path:` line names the checkout) would
# apply only in the checkout that wrote the patch: written with less context, it applies anywhere
abs=$(awk '/^@@/ { h = 1; next } h && /^[ +-]/ && /[[:space:]:=]\/[^\/[:space:]]+\//' "$p" | head -1)
[ -z "$abs" ] || die "$p: a hunk line holds an absolute path, so it applies only where it was written: $abs"
command -v patch > /dev/null || die "patch is not installed"
mkdir -p "$(dirname "$out")" || die "cannot make the folder of $out"
rm -f "$out" "$out.rej"
if ! patch -s -t -N -F0 --no-backup-if-mismatch -r "$out.rej" -o "$out" "$src" < "$p" > "$out.patchlog" 2>&1; then
    cat "$out.patchlog"; rm -f "$out"
    die "$p does not apply to $src with no fuzz: it has gone stale (the design changed under it)"
fi
cmp -s "$src" "$out" && die "$p left $src unchanged"
echo "plant_fault: $p applied to a fresh copy of $src: $out"
