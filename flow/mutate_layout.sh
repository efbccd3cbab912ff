#!/usr/bin/env bash
# mutate_layout.sh SRC_MAG_DIR OUTDIR MUTATION [ARGS...] -- a layout with one planted fault, to show
# that the LVS or DRC gate (flow/lvs.sh, flow/drc.sh) rejects it. Copies every .mag of SRC_MAG_DIR
# into OUTDIR (its old .mag files removed first) and changes only the top cell (the one .mag no
# other .mag uses):
#   none                      the plain copy (the control: it must still pass LVS and DRC)
#   swap_labels A B           pin labels A and B trade texts; the port lines stay where they are,
#                             so port number and position keep together and only the names move
#   short LAYER X1 Y1 X2 Y2 [X1 Y1 X2 Y2 ...]  paint LAYER in each box (um, top-cell      } Magic
#                             coordinates)                                              } batch,
#   open  LAYER X1 Y1 X2 Y2 [...]  erase the top cell's LAYER in each box; fails where } magic.sh
#                             there is none (and names the subcells if their LAYER is)  } step mutate
# Any mutation that leaves the top cell as it was (apart from its timestamp) is an error.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
die() { echo "mutate_layout: error: $*" >&2; exit 2; }
usage="usage: mutate_layout.sh SRC_MAG_DIR OUTDIR none | swap_labels A B | short LAYER X1 Y1 X2 Y2 [X1 Y1 X2 Y2 ...] | open LAYER X1 Y1 X2 Y2 [...]"
[ $# -ge 3 ] || die "$usage"
src=$1 out=$2 mut=$3; shift 3
case $mut in
    none)        [ $# -eq 0 ] || die "none takes no arguments" ;;
    swap_labels) [ $# -eq 2 ] || die "swap_labels takes two label names (A B)" ;;
    short|open)  [ $# -ge 5 ] && [ $(( ($# - 1) % 4 )) -eq 0 ] || die "$mut takes LAYER X1 Y1 X2 Y2 [X1 Y1 X2 Y2 ...] (um)" ;;
    *)           die "unknown mutation '$mut' (known: none swap_labels short open)" ;;
esac
[ -d "$src" ] || die "source folder not found: $src"
src=$(cd "$src" && pwd)
shopt -s nullglob
mags=("$src"/*.mag)
[ ${#mags[@]} -gt 0 ] || die "no .mag files in $src"
mkdir -p "$out"
out=$(cd "$out" && pwd)
[ "$src" != "$out" ] || die "OUTDIR is the source folder ($src): the mutation would overwrite the original"

# the top cell: the one .mag whose cell no other .mag places with a "use" line
used=$(cat "${mags[@]}" | sed -n 's/^use \([^ ]*\) .*/\1/p' | sort -u)
tops=()
for m in "${mags[@]}"; do
    c=$(basename "$m" .mag)
    grep -qxF "$c" <<< "$used" || tops+=("$c")
done
[ ${#tops[@]} -eq 1 ] || die "cannot tell the top cell in $src: ${#tops[@]} cells are used by no other (${tops[*]:-none})"
top=${tops[0]}

rm -f "$out"/*.mag
# a failed mutation must not leave a plain copy behind that a later LVS run would pass
trap 'rc=$?; [ $rc -eq 0 ] || rm -f "$out"/*.mag; exit $rc' EXIT
cp "${mags[@]}" "$out"/
topmag=$out/$top.mag

case $mut in
none) ;;
swap_labels)
    a=$1 b=$2
    namere='^[][A-Za-z0-9_.:<>-]+$'   # names as Magic and SPICE write them
    for l in "$a" "$b"; do
        [[ $l =~ $namere ]] || die "label name '$l' has characters this tool does not handle"
    done
    [ "$a" != "$b" ] || die "swap_labels: the two labels are the same ($a)"
    ere() { sed 's/[].[]/\\&/g' <<< "$1"; }    # a label name as a literal in a sed pattern
    ea=$(ere "$a") eb=$(ere "$b")
    # a label line: rlabel LAYER [s] X1 Y1 X2 Y2 POS TEXT (or flabel ... TEXT); a pin's is followed
    # by its "port N ..." line
    for l in "$a" "$b"; do
        e=$(ere "$l")
        n=$(grep -cE "^[rf]label .* $e\$" "$topmag" || true)
        [ "$n" -gt 0 ] || die "swap_labels: label '$l' not found in top cell $top ($src/$top.mag)"
        p=$(sed -nE "/^[rf]label .* $e\$/{n;/^port /p}" "$topmag" | wc -l)
        [ "$p" -eq "$n" ] || die "swap_labels: label '$l' of top cell $top is not a pin ($n label(s), $p with a port line)"
    done
    sed -i -E -e "s/^([rf]label .* )$ea\$/\\1$b/;t" -e "s/^([rf]label .* )$eb\$/\\1$a/" "$topmag"
    ;;
short|open)
    bash "$here/magic.sh" mutate MAG="$topmag" OUTDIR="$out" MUTATION="$mut" MARGS="$*" \
        || die "$mut $* failed (see $out/magic_mutate.log)"
    grep '^MUTATE ' "$out/magic_mutate.log" || true
    ;;
esac

if [ "$mut" != none ]; then
    # Magic's save rewrites the timestamp even when nothing changed: compare without it
    if diff -q <(grep -v '^timestamp ' "$src/$top.mag") <(grep -v '^timestamp ' "$topmag") > /dev/null; then
        die "$mut $*: the top cell $top is unchanged by it"
    fi
fi
nd=$(diff <(grep -v '^timestamp ' "$src/$top.mag") <(grep -v '^timestamp ' "$topmag") | grep -c '^[<>]' || true)
echo "mutate_layout: $mut${*:+ $*} -> $topmag (top cell $top; ${#mags[@]} .mag files copied; $nd lines differ from the source)"
