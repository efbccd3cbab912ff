#!/usr/bin/env bash
# netlist.sh SCH OUTDIR -- xschem netlists of a cell schematic:
#   OUTDIR/<cell>.spice      LVS form (kit lvs_format, no simulation-only parameters)
#   OUTDIR/<cell>_sim.spice  simulation form (.subckt with the kit's ad/as/pd/ps... for ngspice)
set -eu
here=$(cd "$(dirname "$0")" && pwd)
source "$here/kit.sh"
[ $# -eq 2 ] || { echo "netlist.sh: usage: netlist.sh SCH OUTDIR" >&2; exit 2; }
sch=$1 out=$2
[ -f "$sch" ] || { echo "netlist.sh: schematic not found: $sch" >&2; exit 2; }
cell=$(basename "$sch" .sch)
mkdir -p "$out"
xs() { xschem -n -s -q -x --rcfile "$KIT_XSCHEMRC" --tcl "$1" -o "$out" -N "$2" "$sch" > "$out/xschem_$2.log" 2>&1; }
xs "set lvs_netlist 1" "$cell.spice"
xs "set top_is_subckt 1" "${cell}_sim.spice"
for f in "$cell.spice" "${cell}_sim.spice"; do
    grep -q "^\.subckt $cell " "$out/$f" || { echo "netlist.sh: $out/$f has no '.subckt $cell' (see $out/xschem_$f.log)" >&2; exit 1; }
done
