#!/usr/bin/env bash
# kit.sh -- source it (or run it) before any step that touches the process kit.
# Stops with a message starting "nokit" and a non-zero exit when the kit is unknown or missing:
# a run on a missing kit must never pass silently.
# Exports KIT_DIR, KIT_SPICE_LIB, KIT_MAGICRC, KIT_NETGEN, KIT_KLAYOUT_DRC, KIT_XSCHEMRC.

kit_fail() { echo "nokit: $*" >&2; exit 3; }

kit_check() {
    local pdk=${PDK:-sky130A}
    [ "$pdk" = sky130A ] || kit_fail "unknown kit PDK='$pdk': this project is drawn for sky130A only"
    [ -n "${PDK_ROOT:-}" ] || kit_fail "PDK_ROOT is not set (expected the folder that holds sky130A)"
    KIT_DIR=$PDK_ROOT/$pdk
    [ -d "$KIT_DIR" ] || kit_fail "no kit folder $KIT_DIR (PDK_ROOT=$PDK_ROOT)"
    KIT_SPICE_LIB=$KIT_DIR/libs.tech/combined/sky130.lib.spice
    KIT_MAGICRC=$KIT_DIR/libs.tech/magic/sky130A.magicrc
    KIT_NETGEN=$KIT_DIR/libs.tech/netgen/sky130A_setup.tcl
    KIT_KLAYOUT_DRC=$KIT_DIR/libs.tech/klayout/drc/sky130A_mr.drc
    KIT_XSCHEMRC=$KIT_DIR/libs.tech/xschem/xschemrc
    local f
    for f in "$KIT_SPICE_LIB" "$KIT_MAGICRC" "$KIT_NETGEN" "$KIT_KLAYOUT_DRC" "$KIT_XSCHEMRC"; do
        [ -f "$f" ] || kit_fail "kit file missing: $f (PDK_ROOT=$PDK_ROOT)"
    done
    export KIT_DIR KIT_SPICE_LIB KIT_MAGICRC KIT_NETGEN KIT_KLAYOUT_DRC KIT_XSCHEMRC
}

kit_check
if [ "${BASH_SOURCE[0]}" = "$0" ]; then echo "kit: sky130A at $KIT_DIR"; fi
