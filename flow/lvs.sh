#!/usr/bin/env bash
# lvs.sh LAYOUT_SPICE SCHEM_SPICE CELL OUTDIR -- netgen LVS; writes OUTDIR/lvs_report.txt and the
# gate line "lvs PASS|FAIL <why>" to OUTDIR/lvs.gate. netgen exits 0 whatever it finds, so the
# verdict is read from its report: pass only on "Circuits match uniquely." with no property error
# and no pin of the top cell marked unmatched or mismatched in its pin table.
# The comparison is finger by finger with exact W and L (flow/lvs_fingers.tcl, flow/lvs_setup.tcl).
# netgen pairs the top cell's pins by name and never compares their order, while every instance
# of the cell (the benches, the R+C view) connects to it by position: a subckt line with two
# ports swapped is another circuit to its users. So the ports of .subckt CELL must stand in the
# same order in both netlists, the layout's being the order of its pins' port numbers
# (flow/layout_lib.tcl, lay::pin); a netlist without a .subckt CELL line fails.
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
    # netgen's final line says "Top level cell failed pin matching." also when the netlists
    # themselves differ (a short or an open in the layout) and its pin table then lists pins it
    # paired by force: on a failed run, name that first, with the device and net counts that differ
    # (only then: on a hierarchical run a subcell may print it before being flattened and matched);
    # where the final line itself says that the netlists differ, the counts follow it
    if [ -n "$why" ] && grep -q '^Netlists do not match\.' "$rep"; then
        counts=$(grep -E '^Number of (devices|nets): [0-9]+ \*\*Mismatch\*\*' "$rep" \
            | sed -E 's/^Number of ([a-z]+): ([0-9]+) .*\|Number of [a-z]+: ([0-9]+).*/\1 \2 in the layout, \3 in the schematic/' | paste -sd ';' - | sed 's/;/; /g')
        if grep -q '^Final result: Netlists do not match' "$rep"; then why="$why${counts:+ ($counts)}"
        else why="Netlists do not match${counts:+ ($counts)}; ${why:-}"; fi
    fi
    # the top cell's pin table: netgen's final line stays "Circuits match uniquely." when a pin
    # of one side is connected to nothing (a layout pin label on a floating shape, a port the
    # schematic does not have): the table then marks it "(no matching pin)", and says "Cell pin
    # lists are equivalent." all the same. Any row marked "(no matching pin)", "(no pin, node
    # is ...)" or "**Mismatch**" fails, as does a pin list netgen had to alter or could not match.
    pins=$(sed -n "/^Subcircuit pins:/{n;/^Circuit 1: $cell *|Circuit 2: $cell *\$/{:a;n;p;/^Cell pin lists/q;ba}}" "$rep")
    if [ -z "$pins" ]; then
        why="${why:+$why; }no pin list of $cell in the report"
    else
        bad=$(grep -E '\(no matching pin\)|\(no pin, node is|\*\*Mismatch\*\*' <<< "$pins" | sed -E 's/ +\|/ | /; s/ +$//' | paste -sd ';' - | sed 's/;/; /g' || true)
        [ -n "$bad" ] && why="${why:+$why; }pins differ: $bad"
        grep -qE '^Cell pin lists for .* (altered to match|do not match)\.' <<< "$pins" && [ -z "$bad" ] && why="${why:+$why; }$(grep -m1 '^Cell pin lists' <<< "$pins")"
    fi
    grep -qi 'property error' "$rep" && why="${why:+$why; }property errors (device sizes differ)"
fi
# the ports of the .subckt CELL line, in order (continuation lines joined, name=value parameters
# left out), after an "@"; nothing when the netlist has no such line
subckt_ports() {
    awk -v cell="$2" '
        inl && /^\+/ { sub(/^\+/, ""); for (i = 1; i <= NF; i++) if ($i !~ /=/) p = p " " $i; next }
        inl && /^\*/ { next }
        inl { exit }
        tolower($1) == ".subckt" && $2 == cell { inl = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) p = p " " $i }
        END { if (inl) print "@" substr(p, 2) }' "$1"
}
sp=$(subckt_ports "$sch" "$cell") lp=$(subckt_ports "$lay" "$cell")
if [ -z "$sp" ] || [ -z "$lp" ]; then
    [ -n "$sp" ] || why="${why:+$why; }no .subckt $cell line in the schematic netlist"
    [ -n "$lp" ] || why="${why:+$why; }no .subckt $cell line in the layout netlist"
elif [ "$sp" != "$lp" ]; then
    sp=${sp#@} lp=${lp#@}
    at=$(awk -v a="$sp" -v b="$lp" 'BEGIN { n = split(a, s, " "); m = split(b, l, " ")
        for (i = 1; i <= (n > m ? n : m); i++) if (s[i] != l[i])
            printf "%sport %d is %s in the schematic, %s in the layout", (d++ ? "; " : ""), i, (i <= n ? s[i] : "missing"), (i <= m ? l[i] : "missing") }')
    why="${why:+$why; }subckt ports differ by position: $at (schematic: $sp; layout: $lp)"
fi
[ -z "$why" ] && verdict="PASS Circuits match uniquely, no property errors, ports in the same order" || verdict="FAIL $why"
echo "lvs $verdict" > "$out/lvs.gate"
echo "lvs $cell: $verdict"
case $verdict in PASS*) ;; *) exit 1;; esac
