#!/usr/bin/env bash
# magic.sh STEP [NAME=value ...] -- run one step of flow/magic_steps.tcl in batch Magic on sky130A.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -ge 1 ] || { echo "magic.sh: usage: magic.sh STEP [NAME=value ...]" >&2; exit 2; }
export STEP=$1; shift
for a in "$@"; do export "$a"; done
log=${OUTDIR:-.}/magic_$STEP.log
mkdir -p "${OUTDIR:-.}"
if ! magic -dnull -noconsole -rcfile "$KIT_MAGICRC" "$here/magic_steps.tcl" < /dev/null > "$log" 2>&1; then
    grep -E '^magic \(' "$log" >&2 || tail -5 "$log" >&2
    echo "magic.sh: step $STEP failed (log: $log)" >&2
    exit 1
fi
