#!/usr/bin/env bash
# gds_cells.sh GDS CELLS TOP -- does the GDS hold the layout Magic read? CELLS is the hierarchy
# Magic read (flow/magic_steps.tcl, step drc: "cell NAME paint N children A,B|-" per cell, the top
# first). KLayout's strm2txt reads the GDS (a second reader, not Magic's); the GDS must have TOP,
# every cell of CELLS placing the same subcells, and shapes in each cell where Magic has paint.
# Prints "gds TOP: ..." and exits 0 when it does; exits 1 naming the first difference otherwise.
set -u
[ $# -eq 3 ] || { echo "gds_cells.sh: usage: gds_cells.sh GDS CELLS TOP" >&2; exit 2; }
gds=$1 cells=$2 top=$3
[ -s "$gds" ] || { echo "gds $top: FAIL no GDS ($gds missing or empty)"; exit 1; }
[ -s "$cells" ] || { echo "gds $top: FAIL no list of the cells Magic read ($cells missing or empty)"; exit 1; }
txt=$gds.txt
rm -f "$txt"
if ! strm2txt "$gds" "$txt" > "$txt.log" 2>&1 || [ ! -s "$txt" ]; then
    echo "gds $top: FAIL KLayout could not read the GDS: $(grep -m1 -i error "$txt.log" || tail -1 "$txt.log")"; exit 1
fi
# want[cell, subcell]: the placements Magic read; placed[cell, subcell]: those in the GDS
awk -v top="$top" '
    function named(line) { return match(line, /\{[^{}]*\}/) ? substr(line, RSTART + 1, RLENGTH - 2) : "" }
    function fail(why) { print "gds " top ": FAIL " why; bad = 1; exit 1 }
    FNR == NR {
        if (NF != 6 || $1 != "cell" || $3 != "paint" || $5 != "children" || $4 !~ /^[0-9]+$/) fail("unparsed line in the cells Magic read: " $0)
        order[++n] = $2; paint[$2] = $4
        if ($6 != "-") { nk = split($6, kk, ","); for (j = 1; j <= nk; j++) want[$2, kk[j]] = 1 }
        next
    }
    /^begin_cell / { cur = named($0); if (cur == "") fail("unparsed GDS cell line: " $0); has[cur] = 1; shapes[cur] = 0; next }
    /^end_cell/ { cur = ""; next }
    /^(box|boxp|polygon|polygonp|path|pathp) / { if (cur == "") fail("a shape outside any cell"); shapes[cur]++; total++; next }
    /^(sref|srefp|aref|arefp) / { k = named($0); if (cur == "" || k == "") fail("unparsed GDS reference: " $0); placed[cur, k] = 1; next }
    END {
        if (bad) exit 1
        if (n == 0) fail("the list of cells Magic read is empty")
        if (order[1] != top) fail("the list of cells Magic read starts with " order[1] ", not the top cell " top)
        if (!(top in has)) fail("no cell " top " in the GDS")
        for (i = 1; i <= n; i++) {
            c = order[i]; inmagic[c] = 1
            if (!(c in has)) fail("cell " c " (read by Magic) is not in the GDS")
            if (paint[c] > 0 && shapes[c] == 0) fail("cell " c " has paint in Magic and no shape in the GDS")
        }
        for (key in want) if (!(key in placed)) { split(key, p, SUBSEP); fail("cell " p[1] ": subcell " p[2] " (in Magic) is not placed in the GDS") }
        for (key in placed) { split(key, p, SUBSEP); if ((p[1] in inmagic) && !(key in want)) fail("cell " p[1] ": the GDS places " p[2] ", which Magic does not") }
        if (total == 0) fail("no shape in the GDS")
        printf "gds %s: %d cells as Magic read them, %d shapes\n", top, n, total
    }' "$cells" "$txt"
