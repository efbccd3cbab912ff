# lvs_setup.tcl -- netgen setup of the project's LVS: the kit's own setup, then stricter on the
# MOSFETs the cells use. The kit merges parallel devices, ignores nf and allows 1 % on W and L:
# a finger count changed at equal total W, or a W or L moved by one 5 nm grid step on a device
# wider than 0.5 um, would pass. Here both sides are compared finger by finger (the schematic
# side is expanded by flow/lvs_fingers.tcl, Magic extracts one device per finger), with no
# parallel merging and W, L equal within 0.01 % (below one grid step for any W or L < 50 um).
# netgen 1.5.321 judges sizes by the tolerance of circuit 1 (the layout); both sides are set alike.
# The tests hold the 0.01 % themselves (README, Conventions): one device 1.01 x it off fails,
# 0.99 x it off passes, on either side and for each device model.
if {![info exists ::env(KIT_NETGEN)]} { error "lvs_setup.tcl: KIT_NETGEN is not set (run through flow/lvs.sh)" }
source $::env(KIT_NETGEN)
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] < 0} continue
        property "-circuit$c $dev" parallel disable
        property "-circuit$c $dev" tolerance {w 0.0001} {l 0.0001}
    }
}
