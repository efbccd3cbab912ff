#!/usr/bin/env bash
# klayout_report.sh REPORT TOP [RULES] -- KLayout's DRC verdict on cell TOP from the report
# database sky130A_mr.drc wrote (REPORT). Prints one line and exits 0 on PASS, 1 on FAIL:
#   PASS 0 errors | FAIL N errors (COUNT CATEGORY, ...) | FAIL not checked: WHY
# A count is taken only from a whole run: the report must be of TOP and list exactly the rule
# categories of RULES (flow/klayout_rules.md: the deck's front-end, back-end and off-grid
# sections, all three asked for by flow/drc.sh). A section that did not run (its option dropped
# from the call, another deck or release) leaves its categories out of the report, so the gate
# fails naming them, never counts 0 errors over rules that were not checked. A rule list that is
# missing, unreadable, holds an unknown section, a malformed or repeated row, or lacks a section
# fails as well.
set -u
here=$(cd "$(dirname "$0")" && pwd)
[ $# -ge 2 ] || { echo "klayout_report.sh: usage: klayout_report.sh REPORT TOP [RULES]" >&2; exit 2; }
rep=$1 top=$2 rules=${3:-$here/klayout_rules.md}
fail() { echo "FAIL not checked: $*"; exit 1; }
sections="feol beol offgrid"
[ -s "$rules" ] || fail "no rule list $rules"
# the list as "SECTION NAME" lines, from its markdown table (flow/md_table.tcl, the one reader)
list=$(tclsh "$here/md_table.tcl" "$rules" "| section |" 2 2>&1) || fail "the rule list cannot be read: $(tail -1 <<< "$list")"
list=$(tr '\t' ' ' <<< "$list")
bad=$(awk -v s=" $sections " 'NF != 2 || index(s, " " $1 " ") == 0 || $2 !~ /^[A-Za-z0-9_.\/-]+$/ || seen[$2]++ {
    print "row " NR ": unparsed or repeated '"'"'" $0 "'"'"'"; exit }' <<< "$list")
[ -z "$bad" ] || fail "$(basename "$rules") $bad"
for s in $sections; do
    awk -v s=$s '$1 == s { f = 1 } END { exit !f }' <<< "$list" || fail "the rule list $(basename "$rules") holds no $s rule"
done
[ -s "$rep" ] && grep -q '<report-database>' "$rep" || fail "KLayout wrote no report ($rep)"
kt=$(sed -n 's|.*<top-cell>\(.*\)</top-cell>.*|\1|p' "$rep" | head -1)
[ "$kt" = "$top" ] || fail "KLayout's report is of cell '$kt', not $top"
# the report's top-level categories (depth 1 of <categories>), and the category of each item
cats=$(awk '{ line = $0
        while (match(line, /<\/?categories>|<name>[^<]*<\/name>/)) {
            t = substr(line, RSTART, RLENGTH); line = substr(line, RSTART + RLENGTH)
            if (t == "<categories>") d++
            else if (t == "</categories>") d--
            else if (d == 1 && cat) { gsub(/<\/?name>/, "", t); print t; cat = 0 }
        }
    }
    /<category>/ && d == 1 { cat = 1 }' "$rep")
[ -n "$cats" ] || fail "KLayout's report lists no rule category ($rep)"
miss=$(awk -v secs="$sections" 'NR == FNR { have[$0] = 1; next }
    { tot[$1]++ }
    !($2 in have) { n[$1]++; if (n[$1] <= 4) l[$1] = l[$1] " " $2 }
    END { m = split(secs, S, " "); for (i = 1; i <= m; i++) { s = S[i]; if (n[s]) printf "%s%s: %d of its %d rules (%s%s)", (k++ ? "; " : ""), s, n[s], tot[s], substr(l[s], 2), (n[s] > 4 ? " ..." : "") } }' <(echo "$cats") <(echo "$list"))
[ -z "$miss" ] || fail "KLayout's report lacks rule categories of $(basename "$rules"), so they were not checked: $miss"
extra=$(awk 'NR == FNR { want[$2] = 1; next } !($0 in want) { n++; if (n <= 4) l = l " " $0 }
    END { if (n) printf "%d (%s%s)", n, substr(l, 2), (n > 4 ? " ..." : "") }' <(echo "$list") <(echo "$cats"))
[ -z "$extra" ] || fail "KLayout's report lists rule categories $(basename "$rules") does not hold, not the run flow/drc.sh asks for: $extra"
# the items: each one's category must be a listed one
items=$(sed -n '/<items>/,/<\/items>/p' "$rep" | grep -o "<category>[^<]*" | sed "s/<category>//; s/'//g")
ni=$(grep -c '<item>' "$rep" || true)
nc=$(grep -c . <<< "$items")
[ "$ni" = "$nc" ] || fail "KLayout's report holds $ni items and $nc item categories"
if [ "$ni" = 0 ]; then echo "PASS 0 errors"; exit 0; fi
unk=$(grep -vxF -f <(echo "$cats") <<< "$items" | head -1)
[ -z "$unk" ] || fail "an item of KLayout's report is of category '$unk', which the report does not list"
echo "FAIL $ni errors ($(sort <<< "$items" | uniq -c | sort -k1,1nr -k2 | head -3 | awk '{ printf "%s%s %s", (NR > 1 ? ", " : ""), $1, $2 }'))"
exit 1
