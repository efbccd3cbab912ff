# The unmet list

Everything the specification asks that is not met yet. CI prints this list; no release is cut
while it holds an entry (`make release` refuses), except a binding figure that an analysis and
three recorded attempts show out of reach, with its best figure. An entry leaves only when its
figure passes, its item is built and proven or its planted fault is caught: a listed line, item
or fault that passes fails CI until its entry is deleted.

## Binding figures not met

One line per row x corner x view (`*` for every corner or view of the row), each with its
reason. `out of reach` is `-`, or `analysis: ...; attempt 1: ...; attempt 2: ...; attempt 3:
...; best: ...` (flow/check_spec.tcl refuses any other form).

| row | corner | view | reason | out of reach |
|-----|--------|------|--------|--------------|
| comp.tres | ss | rcx | 0.805 ns on the R+C netlist (hrhc extraction, 164 fF in its 336 capacitors, each net's coupling counted once) against 0.398 ns on the schematic (full sign-off, this netlist): the extracted capacitance and the RC of the slow corner double the time to resolve 1 mV; tt rcx reads 0.562 ns (10 % margin); 1.033 ns while the R+C netlists counted each net's coupling twice (the sign-off of commit 2e8b37c) | - |
| mod.sndr | * | * | block not built: the transistor-level modulator needs its op-amp, clock generator, path network, input switch and bias cell | - |
| mod.idd | * | * | block not built: the transistor-level modulator | - |
| mod.ripple | * | * | block not built: the transistor-level modulator (and the bias cell that sets its references) | - |
| mod.area | * | * | block not built: the layout of the whole modulator | - |
| mod.early_gain | * | * | block not built: the transistor-level modulator and its early-phase bench | - |
| ref.early_gain | behav | behav | early less nominal SNDR -0.80 dB at Tcomp 0.95 Ts/K = 1.1875 ns (early 46.56 dB, nominal 47.36 dB, means of bins 17 19 23; limit 3 dB), on the model with the op-amp of the hand analysis (tau = T1/10 = 125 ps, a0 1e5, the DAC gated by the decision): at the row's point, fixed before the sweep, nominal is ahead on the row's bins although its op-amp has only 62.5 ps (0.5 tau) to settle each decision's charge. Over the regime Ts/2K < Tcomp <= Ts/K the full form (hand analysis, Sec. 11) has nominal ahead at every point up to 0.875 Ts/K on both sets of bins; above it early wins at 0.9, 0.925 and 0.975 Ts/K on bins 17 19 23 (by 3 dB or more at 0.9 Ts/K: 3.50 dB) and at 0.9, 0.95 and 0.975 Ts/K on bins 29 31 37 (by 3 dB or more at 0.9 and 0.975 Ts/K; which points clear 3 dB moves by the cross-check's 0.3 dB), so use case 3's early-phase gain shows in this model only within about one op-amp time constant of Ts/K, and not at the row's point | - |
| opamp.gain | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.pm | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.settle | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.slew | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.swing | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.cm_err | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.cmfb_pm | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.cmfb_ugf | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.noise | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.psrr | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.offset | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.idd | * | * | block not built: the integrator op-amp with CMFB | - |
| opamp.area | * | * | block not built: the integrator op-amp with CMFB | - |
| bsw.ron | * | * | block not built: the bootstrapped input switch | - |
| bsw.oxide | * | * | block not built: the bootstrapped input switch | - |
| bsw.idd | * | * | block not built: the bootstrapped input switch | - |
| bsw.area | * | * | block not built: the bootstrapped input switch | - |
| clkgen.width | * | * | block not built: the 8-phase clock generator | - |
| clkgen.gap | * | * | block not built: the 8-phase clock generator | - |
| clkgen.skew | * | * | block not built: the 8-phase clock generator | - |
| clkgen.edge | * | * | block not built: the 8-phase clock generator | - |
| clkgen.order | * | * | block not built: the 8-phase clock generator | - |
| clkgen.startup | * | * | block not built: the 8-phase clock generator | - |
| clkgen.idd | * | * | block not built: the 8-phase clock generator | - |
| clkgen.area | * | * | block not built: the 8-phase clock generator | - |
| pathnet.cap_match | * | * | block not built: the path network | - |
| pathnet.idd | * | * | block not built: the path network | - |
| pathnet.area | * | * | block not built: the path network | - |
| bias.accuracy | * | * | block not built: the bias cell | - |
| bias.vcm_err | * | * | block not built: the bias cell | - |
| bias.startup | * | * | block not built: the bias cell | - |
| bias.psrr | * | * | block not built: the bias cell | - |
| bias.idd | * | * | block not built: the bias cell | - |
| bias.area | * | * | block not built: the bias cell | - |

## Planted faults not caught

One line per planted fault whose test fails because no gate tells the fault from the design
(a fault of a block's faults.md, named by its test in `make test`: <block>_faultNN_<gate>), with
its reason. The test stays in and prints as a listed miss; a listed test that passes fails CI
until its line is deleted.

| fault test | reason |
|------------|--------|
| comparator_fault16_spec | the hold latch's overwrite devices M19/M20 cut from W 4 to 1 um: the push-pull pair M25/M26 still writes every decision, so comp.lost reads 0 of 30 at tt on the schematic as the design does; the copy with M25/M26 cut as well (fault 18 of the comparator's faults.md) is caught |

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
| p2.k16 | not built: the transistor-level K=16 option |
| p2.decimator | not built: the on-tile adder and decimator |
| p2.tile | not built: the top-level tile with analog pads |
| p2.mc200 | not built: make mc with 200 Monte Carlo samples |
| design.fd_1v8 | not built: the fully differential 1.8 V signal path with its one shared integrator op-amp (the comparator is differential at 1.8 V; the op-amp and the path network are not built) |
| ci.miss_fails | not built: nothing records a release yet; once one is cut, a listed binding line must stop passing CI (today a miss not in the unmet list fails CI, a listed one reads UNMET) |
| ci.lvs_no_black_box | not built: no check or planted fault shows that LVS black-boxes none of the project's own cells (the comparator's only subcells are the kit generator's devices) |
