# The unmet list

Everything the specification asks that is not met yet. CI prints this list; no release is cut
while it holds an entry (`make release` refuses), except a binding figure that an analysis and
three recorded attempts show out of reach, with its best figure. An entry leaves only when its
figure passes or its item is built and proven: a listed line or item that passes fails CI until
its entry is deleted.

## Binding figures not met

One line per row x corner x view (`*` for every corner or view of the row), each with its
reason. `out of reach` is `-`, or `analysis: ...; attempt 1: ...; attempt 2: ...; attempt 3:
...; best: ...` (flow/check_spec.tcl refuses any other form).

| row | corner | view | reason | out of reach |
|-----|--------|------|--------|--------------|
| mod.sndr | * | * | block not built: the transistor-level modulator needs its op-amp, clock generator, path network, input switch and bias cell | - |
| mod.idd | * | * | block not built: the transistor-level modulator | - |
| mod.ripple | * | * | block not built: the transistor-level modulator (and the bias cell that sets its references) | - |
| mod.area | * | * | block not built: the layout of the whole modulator | - |
| mod.early_gain | * | * | block not built: the transistor-level modulator and its early-phase bench | - |
| opamp.gain | * | * | block not built: the integrator op-amp with CMFB | - |

## Items of the specification not built

One line per item of `spec/coverage.md` whose `where` is `-` (flow/check_coverage.tcl holds the
two against each other).

| item | reason |
|------|--------|
| block.clkgen | not built: the 8-phase non-overlapping clock generator |
| block.opamp | not built: the shared integrator op-amp with CMFB |
| block.pathnet | not built: the switched-capacitor path network with its delta blocks |
| block.bootswitch | not built: the bootstrapped input sampling switch |
| block.bias | not built: the bias cell |
| uc2.modulator | not built: the transistor-level modulator (all its blocks but the comparator are missing) |
| uc2.sndr | not built: the modulator's SNDR bench |
| uc2.opamp_gain | not built: the op-amp's gain bench |
| uc2.idd | not built: the modulator's supply-current measurement |
| uc2.ripple | not built: the modulator's supply-ripple bench |
| uc2.area | not built: the modulator's layout |
| uc2.ugf | not built: the op-amp's loop bench |
| uc2.fs_spur | not built: the modulator's Monte Carlo bench |
| uc3.mod | not built: the transistor-level modulator's early-phase bench |
| uc4.layout | not built: the layout of the whole modulator |
| uc4.cc_caps | not built: the integrator and sampling capacitor arrays |
| uc4.dummies | not built: dummies of the modulator's arrays (the comparator's own layout has none yet) |
| uc4.guard_rings | not built: guard rings around the op-amp and the comparators in the modulator |
| uc4.shields | not built: clock lines shielded from the integrator nodes |
| uc4.drc_lvs | not built: DRC and LVS of the whole modulator |
| uc4.rcx | not built: the whole modulator's extracted netlist against every binding row |
| uc4.layout_check | not built: the Tcl layout check of guard rings and shields |
| uc5.ron | not built: the bootstrapped switch's on-resistance bench |
| uc5.thd | not built: the bootstrapped switch's THD bench |
| uc6.symbol | not built: the modulator's xschem symbol |
| uc6.lef | not built: the modulator's LEF |
| uc6.veriloga | not built: the Verilog-A model and its check against the behavioural reference |
| uc6.datasheet | not built: the modulator's datasheet |
| fault.phase_swap_lvs | not built: needs the clock generator's and the modulator's layout |
| fault.phase_swap_sndr | not built: needs the transistor-level modulator (the behavioural reference already fails ref.snr_k8 with two paths' phases swapped: reference/faults.md) |
| fault.opamp_pair_min | not built: needs the op-amp |
| fault.slow_latch | not built: on the comparator's schematic the latch devices at the minimum width 0.42 um still resolve in 0.39 ns (tt) and 0.53 ns (ss) with 10 fF per output, so the fault is to be planted with the path network's real load in the modulator; a starved tail stands in (cells/comparator/faults.md) |
| fault.cap_spacing | not built: needs the capacitor arrays |
| fault.guard_ring | not built: needs the layout check of use case 4 |
| ci.central_layout | not built: the modulator's layout |
| milestone.hand_analysis | not built: the hand analysis of the first milestone |
| p2.k16 | not built: the transistor-level K=16 option |
| p2.decimator | not built: the on-tile adder and decimator |
| p2.tile | not built: the top-level tile with analog pads |
| p2.mc200 | not built: make mc with 200 Monte Carlo samples |
| design.fd_1v8 | not built: the fully differential 1.8 V signal path with its one shared integrator op-amp (the comparator is differential at 1.8 V; the op-amp and the path network are not built) |
| ci.miss_fails | not built: nothing records a release yet; once one is cut, a listed binding line must stop passing CI (today a miss not in the unmet list fails CI, a listed one reads UNMET) |
| ci.lvs_no_black_box | not built: no check or planted fault shows that LVS black-boxes none of the project's own cells (the comparator's only subcells are the kit generator's devices) |
