# umkd1s sign-off report

Written by `make` (flow/signoff_report.tcl write) after the full sign-off; `make test` (CI) checks that its digest matches the current inputs and that every figure CI measures is the figure given here (flow/signoff_report.tcl check). Do not edit: run `make`.

## Verdict

- spec table, tier full: 140 lines, 89 pass, 0 fail, 31 unmet
- conditions: 76 runs, 0 mismatches

## Spec table (tier full: every corner, each bench in its full form)

| row | corner | view | value | limit | margin | status |
|---|---|---|---|---|---|---|
| comp.tres | tt | sch | 0.301 ns | <= 1.25 ns | +0.949 ns (75.9 %) | PASS |
| comp.tres | tt | rcx | 0.6149 ns | <= 1.25 ns | +0.6351 ns (50.8 %) | PASS |
| comp.tres | ss | sch | 0.3686 ns | <= 1.25 ns | +0.8814 ns (70.5 %) | PASS |
| comp.tres | ss | rcx | 0.8956 ns | <= 1.25 ns | +0.3544 ns (28.3 %) | PASS |
| comp.tres | ff | sch | 0.2535 ns | <= 1.25 ns | +0.9965 ns (79.7 %) | PASS |
| comp.tres | ff | rcx | 0.4767 ns | <= 1.25 ns | +0.7733 ns (61.9 %) | PASS |
| comp.tres | ss_125C_1v71 | sch | 0.3669 ns | <= 1.25 ns | +0.8831 ns (70.6 %) | PASS |
| comp.tres | ss_125C_1v71 | rcx | 0.8683 ns | <= 1.25 ns | +0.3817 ns (30.5 %) | PASS |
| comp.tres | ff_n40C_1v89 | sch | 0.244 ns | <= 1.25 ns | +1.006 ns (80.5 %) | PASS |
| comp.tres | ff_n40C_1v89 | rcx | 0.4648 ns | <= 1.25 ns | +0.7852 ns (62.8 %) | PASS |
| comp.tres | ss_n40C_1v71 | sch | 0.4612 ns | <= 1.25 ns | +0.7888 ns (63.1 %) | PASS |
| comp.tres | ss_n40C_1v71 | rcx | 1.172 ns | <= 1.25 ns | +0.07787 ns (6.2 %) | PASS |
| comp.tres | fs_n40C_1v71 | sch | 0.4128 ns | <= 1.25 ns | +0.8372 ns (67.0 %) | PASS |
| comp.tres | fs_n40C_1v71 | rcx | 1.032 ns | <= 1.25 ns | +0.218 ns (17.4 %) | PASS |
| comp.tres | ss_rcnom | rcx | 0.7568 ns | <= 1.25 ns | +0.4932 ns (39.5 %) | PASS |
| comp.tres | ff_rcnom | rcx | 0.5188 ns | <= 1.25 ns | +0.7312 ns (58.5 %) | PASS |
| comp.lost | tt | sch | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | tt | rcx | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ss | sch | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ss | rcx | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ff | sch | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ff | rcx | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ss_125C_1v71 | sch | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ss_125C_1v71 | rcx | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ff_n40C_1v89 | sch | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ff_n40C_1v89 | rcx | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ss_n40C_1v71 | sch | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | ss_n40C_1v71 | rcx | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | fs_n40C_1v71 | sch | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.lost | fs_n40C_1v71 | rcx | 0 decisions | <= 0 decisions | +0 decisions | PASS |
| comp.idd | tt | sch | 21.37 uA | <= 50 uA | +28.63 uA (57.3 %) | PASS |
| comp.idd | tt | rcx | 41.58 uA | <= 50 uA | +8.419 uA (16.8 %) | PASS |
| comp.idd | ss | sch | 21.06 uA | <= 50 uA | +28.94 uA (57.9 %) | PASS |
| comp.idd | ss | rcx | 45.86 uA | <= 50 uA | +4.141 uA (8.3 %) | PASS |
| comp.idd | ff | sch | 21.81 uA | <= 50 uA | +28.19 uA (56.4 %) | PASS |
| comp.idd | ff | rcx | 40.84 uA | <= 50 uA | +9.163 uA (18.3 %) | PASS |
| comp.idd | ss_125C_1v71 | sch | 22.36 uA | <= 50 uA | +27.64 uA (55.3 %) | PASS |
| comp.idd | ss_125C_1v71 | rcx | 47.35 uA | <= 50 uA | +2.65 uA (5.3 %) | PASS |
| comp.idd | ff_n40C_1v89 | sch | 21.19 uA | <= 50 uA | +28.81 uA (57.6 %) | PASS |
| comp.idd | ff_n40C_1v89 | rcx | 40.4 uA | <= 50 uA | +9.599 uA (19.2 %) | PASS |
| comp.idd | ss_125C_1v89 | sch | 25.07 uA | <= 50 uA | +24.93 uA (49.9 %) | PASS |
| comp.idd | ss_125C_1v89 | rcx | 53.37 uA | <= 50 uA | -3.37 uA (-6.7 %) | MISS (stretch) |
| comp.idd | ss_rcnom | rcx | 40.75 uA | <= 50 uA | +9.248 uA (18.5 %) | PASS |
| comp.idd | ff_rcnom | rcx | 42.81 uA | <= 50 uA | +7.187 uA (14.4 %) | PASS |
| comp.kick | tt | sch | 4.578 mV | <= 10 mV | +5.422 mV (54.2 %) | PASS |
| comp.kick | tt | rcx | 3.76 mV | <= 10 mV | +6.24 mV (62.4 %) | PASS |
| comp.kick | ss | sch | 4.047 mV | <= 10 mV | +5.953 mV (59.5 %) | PASS |
| comp.kick | ss | rcx | 3.117 mV | <= 10 mV | +6.883 mV (68.8 %) | PASS |
| comp.kick | ff | sch | 5.078 mV | <= 10 mV | +4.922 mV (49.2 %) | PASS |
| comp.kick | ff | rcx | 4.31 mV | <= 10 mV | +5.69 mV (56.9 %) | PASS |
| comp.kickvth | tt | sch | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.kickvth | tt | rcx | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.kickvth | ss | sch | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.kickvth | ss | rcx | 0.025 mV | <= 0.5 mV | +0.475 mV (95.0 %) | PASS |
| comp.kickvth | ff | sch | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.kickvth | ff | rcx | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.offset | tt | sch | 8.526 mV | <= 20 mV | +11.47 mV (57.4 %) | PASS |
| comp.offset | tt | rcx | 13.27 mV | <= 20 mV | +6.726 mV (33.6 %) | PASS |
| ref.snr_k8 | behav | behav | 57.15 dB | >= 56.5 dB | +0.6473 dB (1.1 %) | PASS |
| ref.snr_k8_max | behav | behav | 57.15 dB | <= 60.5 dB | +3.353 dB (5.5 %) | PASS |
| ref.k8_minus_k4 | behav | behav | 8.635 dB | >= 7 dB | +1.635 dB (23.4 %) | PASS |
| ref.k8_minus_k4_max | behav | behav | 8.635 dB | <= 11 dB | +2.365 dB (21.5 %) | PASS |
| ref.delay_drop | behav | behav | 33.51 dB | >= 12 dB (specified 0) | +21.51 dB (179.3 %) | PASS |
| ref.early_gain | behav | behav | 5.335 dB | >= 3 dB (specified 0) | +2.335 dB (77.8 %) | PASS |
| ref.snr_k16 | behav | behav | 66.9 dB | >= 65.6 dB | +1.299 dB (2.0 %) | PASS |
| mod.sndr | tt | sch | missing | >= 48 dB |  | UNMET |
| mod.sndr | tt | rcx | missing | >= 48 dB |  | UNMET |
| mod.sndr | ss | sch | missing | >= 48 dB |  | UNMET |
| mod.sndr | ss | rcx | missing | >= 48 dB |  | UNMET |
| mod.sndr | ff | sch | missing | >= 48 dB |  | UNMET |
| mod.sndr | ff | rcx | missing | >= 48 dB |  | UNMET |
| mod.idd | tt | sch | missing | <= 3 mA |  | UNMET |
| mod.idd | tt | rcx | missing | <= 3 mA |  | UNMET |
| mod.idd | ss | sch | missing | <= 3 mA |  | UNMET |
| mod.idd | ss | rcx | missing | <= 3 mA |  | UNMET |
| mod.idd | ff | sch | missing | <= 3 mA |  | UNMET |
| mod.idd | ff | rcx | missing | <= 3 mA |  | UNMET |
| mod.ripple | tt | sch | missing | >= 40 dB |  | UNMET |
| mod.ripple | tt | rcx | missing | >= 40 dB |  | UNMET |
| mod.ripple | ss | sch | missing | >= 40 dB |  | UNMET |
| mod.ripple | ss | rcx | missing | >= 40 dB |  | UNMET |
| mod.ripple | ff | sch | missing | >= 40 dB |  | UNMET |
| mod.ripple | ff | rcx | missing | >= 40 dB |  | UNMET |
| mod.area | tt | rcx | missing | <= 0.25 mm2 |  | UNMET |
| mod.fs_spur | tt | sch | missing | <= -50 dBFS |  | not built (stretch) |
| mod.early_gain | tt | sch | missing | >= 1 dB (specified 0) |  | UNMET |
| mod.early_gain | tt | rcx | missing | >= 1 dB (specified 0) |  | UNMET |
| mod.early_gain | ss | sch | missing | >= 1 dB (specified 0) |  | UNMET |
| mod.early_gain | ss | rcx | missing | >= 1 dB (specified 0) |  | UNMET |
| mod.early_gain | ff | sch | missing | >= 1 dB (specified 0) |  | UNMET |
| mod.early_gain | ff | rcx | missing | >= 1 dB (specified 0) |  | UNMET |
| opamp.gain | tt | sch | missing | >= 40 dB |  | UNMET |
| opamp.gain | tt | rcx | missing | >= 40 dB |  | UNMET |
| opamp.gain | ss | sch | missing | >= 40 dB |  | UNMET |
| opamp.gain | ss | rcx | missing | >= 40 dB |  | UNMET |
| opamp.gain | ff | sch | missing | >= 40 dB |  | UNMET |
| opamp.gain | ff | rcx | missing | >= 40 dB |  | UNMET |
| opamp.ugf | tt | sch | missing | >= 300 MHz |  | not built (stretch) |
| opamp.ugf | tt | rcx | missing | >= 300 MHz |  | not built (stretch) |
| opamp.ugf | ss | sch | missing | >= 300 MHz |  | not built (stretch) |
| opamp.ugf | ss | rcx | missing | >= 300 MHz |  | not built (stretch) |
| opamp.ugf | ff | sch | missing | >= 300 MHz |  | not built (stretch) |
| opamp.ugf | ff | rcx | missing | >= 300 MHz |  | not built (stretch) |
| bsw.ron_spread | tt | sch | missing | <= 20 % |  | not built (stretch) |
| bsw.ron_spread | tt | rcx | missing | <= 20 % |  | not built (stretch) |
| bsw.ron_spread | ss | sch | missing | <= 20 % |  | not built (stretch) |
| bsw.ron_spread | ss | rcx | missing | <= 20 % |  | not built (stretch) |
| bsw.ron_spread | ff | sch | missing | <= 20 % |  | not built (stretch) |
| bsw.ron_spread | ff | rcx | missing | <= 20 % |  | not built (stretch) |
| bsw.thd | tt | sch | missing | <= -60 dBc |  | not built (stretch) |
| bsw.thd | tt | rcx | missing | <= -60 dBc |  | not built (stretch) |
| bsw.thd | ss | sch | missing | <= -60 dBc |  | not built (stretch) |
| bsw.thd | ss | rcx | missing | <= -60 dBc |  | not built (stretch) |
| bsw.thd | ff | sch | missing | <= -60 dBc |  | not built (stretch) |
| bsw.thd | ff | rcx | missing | <= -60 dBc |  | not built (stretch) |

RC-corner shift on the R+C view (corner extraction against nominal, same devices):

| row | corner | rc | value | value with nominal RC | shift |
|---|---|---|---|---|---|
| comp.tres | ss | hrhc | 0.8956 ns | 0.7568 ns | +0.1389 ns (+18.4 %) |
| comp.idd | ss | hrhc | 45.86 uA | 40.75 uA | +5.107 uA (+12.5 %) |
| comp.tres | ff | lrlc | 0.4767 ns | 0.5188 ns | -0.04204 ns (-8.1 %) |
| comp.idd | ff | lrlc | 40.84 uA | 42.81 uA | -1.976 uA (-4.6 %) |

Cross-checks (second bench against the row's bench):

| row | corner | view | first | second | difference | tol | status |
|---|---|---|---|---|---|---|---|
| comp.tres | tt | sch | 0.301 ns | 0.3092 ns | +0.00813 ns (2.7 %) | 10 % | PASS |
| comp.tres | tt | rcx | 0.6149 ns | 0.6314 ns | +0.0164 ns (2.7 %) | 10 % | PASS |
| comp.lost | tt | sch | 0 decisions | 0 decisions | +0 decisions | 25 % | PASS |
| comp.lost | tt | rcx | 0 decisions | 0 decisions | +0 decisions | 25 % | PASS |
| comp.idd | tt | sch | 21.37 uA | 21.35 uA | -0.0163 uA (0.1 %) | 2 % | PASS |
| comp.idd | tt | rcx | 41.58 uA | 41.52 uA | -0.0562 uA (0.1 %) | 2 % | PASS |
| comp.kick | tt | sch | 4.578 mV | 4.578 mV | +1e-05 mV (0.0 %) | 10 % | PASS |
| comp.kick | tt | rcx | 3.76 mV | 3.763 mV | +0.00262 mV (0.1 %) | 10 % | PASS |
| comp.kickvth | tt | sch | 0 mV | 0 mV | +0 mV | 10 % + 0.1 mV | PASS |
| comp.kickvth | tt | rcx | 0 mV | 0.01465 mV | +0.0146 mV | 10 % + 0.1 mV | PASS |
| comp.offset | tt | sch | 8.526 mV | 8.525 mV | -0.00122 mV (0.0 %) | 10 % | PASS |
| comp.offset | tt | rcx | 13.27 mV | 13.08 mV | -0.199 mV (1.5 %) | 10 % | PASS |
| ref.snr_k8 | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.snr_k8_max | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4 | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4_max | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.delay_drop | behav | behav | 33.51 dB | 33.76 dB | +0.248 dB (0.7 %) | 0 % + 1 dB | PASS |
| ref.early_gain | behav | behav | 5.335 dB | 5.513 dB | +0.178 dB (3.3 %) | 0 % + 1 dB | PASS |
| ref.snr_k16 | behav | behav | 66.9 dB | 67.79 dB | +0.887 dB (1.3 %) | 0 % + 1 dB | PASS |

Row verdicts (every line and cross-check of a row; the worst gating line):

| row | kind | lines | worst line | margin | verdict |
|---|---|---|---|---|---|
| comp.tres | binding | 16/16 pass (6 gating) | ss/rcx | +0.3544 ns | PASS |
| comp.lost | binding | 14/14 pass (6 gating) | tt/sch | +0 decisions | PASS |
| comp.idd | binding | 13/14 pass (6 gating) | ss/rcx | +4.141 uA | PASS |
| comp.kick | binding | 6/6 pass (6 gating) | ff/sch | +4.922 mV | PASS |
| comp.kickvth | binding | 6/6 pass (6 gating) | ss/rcx | +0.475 mV | PASS |
| comp.offset | binding | 2/2 pass (2 gating) | tt/rcx | +6.726 mV | PASS |
| ref.snr_k8 | binding | 1/1 pass (1 gating) | behav/behav | +0.6473 dB | PASS |
| ref.snr_k8_max | binding | 1/1 pass (1 gating) | behav/behav | +3.353 dB | PASS |
| ref.k8_minus_k4 | binding | 1/1 pass (1 gating) | behav/behav | +1.635 dB | PASS |
| ref.k8_minus_k4_max | binding | 1/1 pass (1 gating) | behav/behav | +2.365 dB | PASS |
| ref.delay_drop | binding | 1/1 pass (1 gating) | behav/behav | +21.51 dB | PASS |
| ref.early_gain | binding | 1/1 pass (1 gating) | behav/behav | +2.335 dB | PASS |
| ref.snr_k16 | stretch | 1/1 pass (0 gating) | behav/behav | +1.299 dB | PASS |
| mod.sndr | binding | 0/6 pass (6 gating) | - | - | UNMET |
| mod.idd | binding | 0/6 pass (6 gating) | - | - | UNMET |
| mod.ripple | binding | 0/6 pass (6 gating) | - | - | UNMET |
| mod.area | binding | 0/1 pass (1 gating) | - | - | UNMET |
| mod.fs_spur | stretch | 0/1 pass (0 gating) | - | - | not built |
| mod.early_gain | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.gain | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.ugf | stretch | 0/6 pass (0 gating) | - | - | not built |
| bsw.ron_spread | stretch | 0/6 pass (0 gating) | - | - | not built |
| bsw.thd | stretch | 0/6 pass (0 gating) | - | - | not built |

Unmet list, binding figures not met (spec/unmet.md):
- mod.sndr * *: block not built: the transistor-level modulator needs its op-amp, clock generator, path network, input switch and bias cell -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- mod.idd * *: block not built: the transistor-level modulator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- mod.ripple * *: block not built: the transistor-level modulator (and the bias cell that sets its references) -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- mod.area * *: block not built: the layout of the whole modulator -- now: tt/rcx UNMET
- mod.early_gain * *: block not built: the transistor-level modulator and its early-phase bench -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.gain * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
Unmet list, items of the specification not built (43, spec/unmet.md; spec/coverage.md says where each is to be built):
- block.clkgen: not built: the 8-phase non-overlapping clock generator
- block.opamp: not built: the shared integrator op-amp with CMFB
- block.pathnet: not built: the switched-capacitor path network with its delta blocks
- block.bootswitch: not built: the bootstrapped input sampling switch
- block.bias: not built: the bias cell
- uc2.modulator: not built: the transistor-level modulator (all its blocks but the comparator are missing)
- uc2.sndr: not built: the modulator's SNDR bench
- uc2.opamp_gain: not built: the op-amp's gain bench
- uc2.idd: not built: the modulator's supply-current measurement
- uc2.ripple: not built: the modulator's supply-ripple bench
- uc2.area: not built: the modulator's layout
- uc2.ugf: not built: the op-amp's loop bench
- uc2.fs_spur: not built: the modulator's Monte Carlo bench
- uc3.mod: not built: the transistor-level modulator's early-phase bench
- uc4.layout: not built: the layout of the whole modulator
- uc4.cc_caps: not built: the integrator and sampling capacitor arrays
- uc4.dummies: not built: dummies of the modulator's arrays (the comparator's own layout has none yet)
- uc4.guard_rings: not built: guard rings around the op-amp and the comparators in the modulator
- uc4.shields: not built: clock lines shielded from the integrator nodes
- uc4.drc_lvs: not built: DRC and LVS of the whole modulator
- uc4.rcx: not built: the whole modulator's extracted netlist against every binding row
- uc4.layout_check: not built: the Tcl layout check of guard rings and shields
- uc5.ron: not built: the bootstrapped switch's on-resistance bench
- uc5.thd: not built: the bootstrapped switch's THD bench
- uc6.symbol: not built: the modulator's xschem symbol
- uc6.lef: not built: the modulator's LEF
- uc6.veriloga: not built: the Verilog-A model and its check against the behavioural reference
- uc6.datasheet: not built: the modulator's datasheet
- fault.phase_swap_lvs: not built: needs the clock generator's and the modulator's layout
- fault.phase_swap_sndr: not built: needs the transistor-level modulator (the behavioural reference already fails ref.snr_k8 with two paths' phases swapped: reference/faults.md)
- fault.opamp_pair_min: not built: needs the op-amp
- fault.slow_latch: not built: on the comparator's schematic the latch devices at the minimum width 0.42 um still resolve in 0.39 ns (tt) and 0.53 ns (ss) with 10 fF per output, so the fault is to be planted with the path network's real load in the modulator; a starved tail stands in (cells/comparator/faults.md)
- fault.cap_spacing: not built: needs the capacitor arrays
- fault.guard_ring: not built: needs the layout check of use case 4
- ci.central_layout: not built: the modulator's layout
- milestone.hand_analysis: not built: the hand analysis of the first milestone
- p2.k16: not built: the transistor-level K=16 option
- p2.decimator: not built: the on-tile adder and decimator
- p2.tile: not built: the top-level tile with analog pads
- p2.mc200: not built: make mc with 200 Monte Carlo samples
- design.fd_1v8: not built: the fully differential 1.8 V signal path with its one shared integrator op-amp (the comparator is differential at 1.8 V; the op-amp and the path network are not built)
- ci.miss_fails: not built: nothing records a release yet; once one is cut, a listed binding line must stop passing CI (today a miss not in the unmet list fails CI, a listed one reads UNMET)
- ci.lvs_no_black_box: not built: no check or planted fault shows that LVS black-boxes none of the project's own cells (the comparator's only subcells are the kit generator's devices)

| cell | gate | status | detail |
|---|---|---|---|
| comparator | drc_klayout | PASS | 0 errors |
| comparator | drc_magic | PASS | 0 errors |
| comparator | lvs | PASS | Circuits match uniquely, no property errors |
| comparator | rcx_hrhc | PASS | ngspice(hrhc): 2 device kinds with the schematic's W, 234 R (55311 ohm), 346 C (277.5 fF), all 14 signal nets loaded |
| comparator | rcx_lrlc | PASS | ngspice(lrlc): 2 device kinds with the schematic's W, 234 R (30344 ohm), 346 C (203.7 fF), all 14 signal nets loaded |
| comparator | rcx_nom | PASS | ngspice(): 2 device kinds with the schematic's W, 234 R (41541 ohm), 346 C (222.4 fF), all 14 signal nets loaded |

## Figures

Every figure of every run of the full sign-off, as the bench printed it; `form` short is the bench's short form, which CI runs at the ci corners; `deck` the digest of the run's deck (deck.md5). CI's figures must equal these: to the last printed digit where its deck is the same, within the row's cross-check tolerance where it is not.

| block | bench | row | corner | view | form | tier | value | deck | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| comparator | tb_comparator_offset | comp.offset | tt | rcx | short | ci | 6.24264 | c46e85865c05e80c595b574fc7d926c0 | 43.6 |
| comparator | tb_comparator_offset | comp.offset | tt | sch | short | ci | 11.3331 | c6ddf7425ede15c6673d40a4256e803f | 23.9 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | rcx | short | ci | 6.2915 | 92b1117815f77eb106162ea7fe02ce16 | 44.9 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | sch | short | ci | 11.8825 | b9776b795512fe68c9e9ced84cca8e7a | 23.0 |
| comparator | tb_comparator_idd | comp.idd | ff | rcx | full | ci | 40.8375 | 42496708b51d3a6ad5c3ed6314ab0ba8 | 35.3 |
| comparator | tb_comparator_idd | comp.idd | ff | sch | full | ci | 21.8066 | 1069b57cd093104517f439a17a117e97 | 18.0 |
| comparator | tb_comparator_idd | comp.idd | ff_n40C_1v89 | rcx | full | full | 40.4012 | 4004e61c369a65af2c0d9925a6b1f7e3 | 36.4 |
| comparator | tb_comparator_idd | comp.idd | ff_n40C_1v89 | sch | full | full | 21.1851 | 895348ba93d4d13613c0c00692608f95 | 18.6 |
| comparator | tb_comparator_idd | comp.idd | ff_rcnom | rcx | full | full | 42.8132 | 73eb3303e6705953e7c20ce4ce609100 | 35.6 |
| comparator | tb_comparator_idd | comp.idd | ss | rcx | full | ci | 45.8592 | 918a68ab3991804e0b516a663ae76612 | 34.2 |
| comparator | tb_comparator_idd | comp.idd | ss | sch | full | ci | 21.0603 | 638c2b65bdb0faaf9fdb033fb8e27c53 | 17.5 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v71 | rcx | full | full | 47.3502 | a66ca1243d8474eec062d10489b2c452 | 34.4 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v71 | sch | full | full | 22.3613 | 0830205d20b8a2b57c1323420e48c255 | 19.2 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v89 | rcx | full | full | 53.3704 | a3808750dfa08e10ca82e26f09da50c8 | 35.2 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v89 | sch | full | full | 25.0731 | 35ea6facaf156e6606721a4c87d14942 | 17.0 |
| comparator | tb_comparator_idd | comp.idd | ss_rcnom | rcx | full | full | 40.7524 | 9b9c452b7db557e1948f29a7274f8a2e | 33.0 |
| comparator | tb_comparator_idd | comp.idd | tt | rcx | full | ci | 41.5811 | b25a8234375744b2b3b4908b8a6cf2f1 | 36.7 |
| comparator | tb_comparator_idd | comp.idd | tt | sch | full | ci | 21.3653 | 8d03b81fe5eb20b112a6c1d8d2f9a03a | 16.7 |
| comparator | tb_comparator_idd_xc | comp.idd | tt | rcx | full | ci | 41.5249 | ed5c13f753d386a01a7866fa72236665 | 23.9 |
| comparator | tb_comparator_idd_xc | comp.idd | tt | sch | full | ci | 21.349 | 119864c3cabc98184167a64bbcb104e2 | 14.7 |
| comparator | tb_comparator_kick | comp.kickvth | ff | rcx | full | ci | 0 | 20f1a8423f1ac988801ca716e8867893 | 58.9 |
| comparator | tb_comparator_kick | comp.kick | ff | rcx | full | ci | 4.30987 | 20f1a8423f1ac988801ca716e8867893 | 58.9 |
| comparator | tb_comparator_kick | comp.kickvth | ff | sch | full | ci | 0 | f1c06cf569c1c0cf7d96d99d6908a7d3 | 27.6 |
| comparator | tb_comparator_kick | comp.kick | ff | sch | full | ci | 5.07841 | f1c06cf569c1c0cf7d96d99d6908a7d3 | 27.6 |
| comparator | tb_comparator_kick | comp.kickvth | ss | rcx | full | ci | 0.025 | c2b76d6ad9e7dcb45088d80f75138105 | 60.0 |
| comparator | tb_comparator_kick | comp.kick | ss | rcx | full | ci | 3.11719 | c2b76d6ad9e7dcb45088d80f75138105 | 60.0 |
| comparator | tb_comparator_kick | comp.kickvth | ss | sch | full | ci | 0 | 39a86f0e1b189444ff724276d767582a | 25.7 |
| comparator | tb_comparator_kick | comp.kick | ss | sch | full | ci | 4.04687 | 39a86f0e1b189444ff724276d767582a | 25.7 |
| comparator | tb_comparator_kick | comp.kickvth | tt | rcx | full | ci | 0 | d34436e578011c77cc747e81d691a819 | 62.6 |
| comparator | tb_comparator_kick | comp.kick | tt | rcx | full | ci | 3.76037 | d34436e578011c77cc747e81d691a819 | 62.6 |
| comparator | tb_comparator_kick | comp.kickvth | tt | sch | full | ci | 0 | bcdaafdc9cd858ca4298f16baf481ac6 | 26.4 |
| comparator | tb_comparator_kick | comp.kick | tt | sch | full | ci | 4.57817 | bcdaafdc9cd858ca4298f16baf481ac6 | 26.4 |
| comparator | tb_comparator_kick_xc | comp.kick | tt | rcx | full | ci | 3.76299 | 301add88f71d730f1e762cc6b6f62dd4 | 51.0 |
| comparator | tb_comparator_kick_xc | comp.kickvth | tt | rcx | full | ci | 0.0146484 | 301add88f71d730f1e762cc6b6f62dd4 | 51.0 |
| comparator | tb_comparator_kick_xc | comp.kick | tt | sch | full | ci | 4.57818 | 46e3323a55ca7ed1e96062ff5139a1ba | 26.1 |
| comparator | tb_comparator_kick_xc | comp.kickvth | tt | sch | full | ci | 0 | 46e3323a55ca7ed1e96062ff5139a1ba | 26.1 |
| comparator | tb_comparator_lost | comp.lost | ff | rcx | full | ci | 0 | 99a05133a20f36759525ec575e90b6ca | 38.9 |
| comparator | tb_comparator_lost | comp.lost | ff | sch | full | ci | 0 | 611a35914311a569c5200c04470b6038 | 23.0 |
| comparator | tb_comparator_lost | comp.lost | ff_n40C_1v89 | rcx | full | full | 0 | 0352c9f2a44bc6df477fc7a10acd15de | 52.0 |
| comparator | tb_comparator_lost | comp.lost | ff_n40C_1v89 | sch | full | full | 0 | 5cfe85d9b825820dcad7aa663eccfed1 | 23.6 |
| comparator | tb_comparator_lost | comp.lost | fs_n40C_1v71 | rcx | full | full | 0 | 0d0d7a2a17d0e8de4b4ffa6feb95a1cb | 43.5 |
| comparator | tb_comparator_lost | comp.lost | fs_n40C_1v71 | sch | full | full | 0 | 165987ba75ecbba0c634c13c8ee575f3 | 23.5 |
| comparator | tb_comparator_lost | comp.lost | ss | rcx | full | ci | 0 | fab69f6940057a4f99d327f00ce4bbc8 | 42.4 |
| comparator | tb_comparator_lost | comp.lost | ss | sch | full | ci | 0 | bd95aee96db6d5c604f70c3b16164417 | 23.2 |
| comparator | tb_comparator_lost | comp.lost | ss_125C_1v71 | rcx | full | full | 0 | dbc00cb9902e2ee6965601833025d9d1 | 40.8 |
| comparator | tb_comparator_lost | comp.lost | ss_125C_1v71 | sch | full | full | 0 | 6089b186d5d432e76133af0b9ba20b65 | 22.9 |
| comparator | tb_comparator_lost | comp.lost | ss_n40C_1v71 | rcx | full | full | 0 | e4939aca153f1d2309f3114ef5f3afa8 | 40.1 |
| comparator | tb_comparator_lost | comp.lost | ss_n40C_1v71 | sch | full | full | 0 | fefe842d64886ffa7acab09049ef31f1 | 23.5 |
| comparator | tb_comparator_lost | comp.lost | tt | rcx | full | ci | 0 | ad2cdbf22e1790b6f1cdab036e375926 | 39.0 |
| comparator | tb_comparator_lost | comp.lost | tt | sch | full | ci | 0 | e001b4a4a2d4d69f64b43c2bab716022 | 23.3 |
| comparator | tb_comparator_lost_xc | comp.lost | tt | rcx | full | ci | 0 | 04b075080120b6a83045a578ef8b9568 | 49.8 |
| comparator | tb_comparator_lost_xc | comp.lost | tt | sch | full | ci | 0 | 24ae2bd795e7a6d3f642bfc57754660d | 20.7 |
| comparator | tb_comparator_offset | comp.offset | tt | rcx | full | ci | 13.2743 | 70dd3536e779175b9005bdf681c9e276 | 140.1 |
| comparator | tb_comparator_offset | comp.offset | tt | sch | full | ci | 8.52644 | 8d114bedb90e245ec8c400d0799f016b | 51.7 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | rcx | full | ci | 13.0752 | 2aa4481cc2069baebee4fe7aac1a5296 | 178.4 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | sch | full | ci | 8.52522 | 47501a136b10713cccc45f8f88edb82a | 71.0 |
| comparator | tb_comparator_tres | comp.tres | ff | rcx | full | ci | 0.476724 | 4387d6cb9ac8c9f434dad3a9c5cd96a7 | 49.6 |
| comparator | tb_comparator_tres | comp.tres | ff | sch | full | ci | 0.253549 | f928544075974e36e05212c0bccd9617 | 23.9 |
| comparator | tb_comparator_tres | comp.tres | ff_n40C_1v89 | rcx | full | full | 0.464814 | a2c6157d443aa17b5ab67a729cd0b382 | 56.9 |
| comparator | tb_comparator_tres | comp.tres | ff_n40C_1v89 | sch | full | full | 0.244012 | a2eb7555f808a5263044a34516dde44f | 24.2 |
| comparator | tb_comparator_tres | comp.tres | ff_rcnom | rcx | full | full | 0.51876 | 1a237a2317d2b04af7da050aa924675e | 45.1 |
| comparator | tb_comparator_tres | comp.tres | fs_n40C_1v71 | rcx | full | full | 1.03205 | c667a62c729c313af04eee5a4dd74ef3 | 50.9 |
| comparator | tb_comparator_tres | comp.tres | fs_n40C_1v71 | sch | full | full | 0.41282 | 544b691b4dfb0fd7bef8882b3d49f604 | 27.3 |
| comparator | tb_comparator_tres | comp.tres | ss | rcx | full | ci | 0.895643 | 24d2b03546fa407b012f0bd8993dae51 | 46.8 |
| comparator | tb_comparator_tres | comp.tres | ss | sch | full | ci | 0.368558 | d7724ada3feb39ecb527247ab8bc0df3 | 23.2 |
| comparator | tb_comparator_tres | comp.tres | ss_125C_1v71 | rcx | full | full | 0.868341 | c380a6e2fab0bf8b15d364975e46fb53 | 39.8 |
| comparator | tb_comparator_tres | comp.tres | ss_125C_1v71 | sch | full | full | 0.366916 | 001068e01489f8d27b775ef87df046d3 | 24.6 |
| comparator | tb_comparator_tres | comp.tres | ss_n40C_1v71 | rcx | full | full | 1.17213 | 2e44dfffc0ad55af3ded7686cc6430b7 | 49.2 |
| comparator | tb_comparator_tres | comp.tres | ss_n40C_1v71 | sch | full | full | 0.461217 | 3478a97bfac58f744a42844a8e5e32e2 | 25.6 |
| comparator | tb_comparator_tres | comp.tres | ss_rcnom | rcx | full | full | 0.756769 | 7c7c67db282f7673bafa9542835666ec | 44.6 |
| comparator | tb_comparator_tres | comp.tres | tt | rcx | full | ci | 0.614941 | d887ffecedab1926821ab25f4e18577f | 42.3 |
| comparator | tb_comparator_tres | comp.tres | tt | sch | full | ci | 0.301027 | 5f412aa8fe64fc76a9f36512f5a0f5ea | 25.0 |
| comparator | tb_comparator_tres_xc | comp.tres | tt | rcx | full | ci | 0.63139 | 4dac28dd95f05964f70fd1ec60344f77 | 45.8 |
| comparator | tb_comparator_tres_xc | comp.tres | tt | sch | full | ci | 0.30916 | 71948ec9b27b7931acf645c2ef8972b6 | 22.7 |
| reference | tb_ref_delay | ref.delay_drop | behav | behav | short | ci | 33.5132 | ffc34523ee9a034bfa84989e36299b0e | 87.4 |
| reference | tb_ref_delay_xc | ref.delay_drop | behav | behav | short | ci | 33.7613 | 2631cd2c10447732250b1db35e19bad9 | 1.6 |
| reference | tb_ref_delay | ref.delay_drop | behav | behav | full | ci | 33.5132 | 54cb1d56c96e22fe16f655222de2f15e | 203.8 |
| reference | tb_ref_delay_xc | ref.delay_drop | behav | behav | full | ci | 33.7613 | b0c69182609ff9b44d0f37d54e9e68f9 | 4.3 |
| reference | tb_ref_early | ref.early_gain | behav | behav | full | ci | 5.33467 | 60e2d72bf156c1fe41fe52aaa60ebdac | 84.8 |
| reference | tb_ref_early_xc | ref.early_gain | behav | behav | full | ci | 5.51262 | d2bc8f58dad5c9ade3b10a2808ac4e6e | 1.1 |
| reference | tb_ref_k16 | ref.snr_k16 | behav | behav | full | ci | 66.8992 | 4ce243c09b63efc88424728bffe57486 | 53.9 |
| reference | tb_ref_k16_xc | ref.snr_k16 | behav | behav | full | ci | 67.7864 | a05ccfb6d49722c5fb394c76f611a5d0 | 0.7 |
| reference | tb_ref_snr | ref.snr_k8 | behav | behav | full | ci | 57.1473 | 11f2e3d786466860ef3461cb9b2cae27 | 54.4 |
| reference | tb_ref_snr | ref.snr_k8_max | behav | behav | full | ci | 57.1473 | 11f2e3d786466860ef3461cb9b2cae27 | 54.4 |
| reference | tb_ref_snr | ref.k8_minus_k4 | behav | behav | full | ci | 8.63451 | 11f2e3d786466860ef3461cb9b2cae27 | 54.4 |
| reference | tb_ref_snr | ref.k8_minus_k4_max | behav | behav | full | ci | 8.63451 | 11f2e3d786466860ef3461cb9b2cae27 | 54.4 |
| reference | tb_ref_snr_xc | ref.snr_k8 | behav | behav | full | ci | 57.3902 | d47ba4b19a583a52c78181611db5dac3 | 0.9 |
| reference | tb_ref_snr_xc | ref.snr_k8_max | behav | behav | full | ci | 57.3902 | d47ba4b19a583a52c78181611db5dac3 | 0.9 |
| reference | tb_ref_snr_xc | ref.k8_minus_k4 | behav | behav | full | ci | 8.85095 | d47ba4b19a583a52c78181611db5dac3 | 0.9 |
| reference | tb_ref_snr_xc | ref.k8_minus_k4_max | behav | behav | full | ci | 8.85095 | d47ba4b19a583a52c78181611db5dac3 | 0.9 |

## Short forms against full forms

The figure CI gates (the short form) beside the full form's, same row, corner and view; each is held to the same limit.

| bench | row | corner | view | short | full | short - full |
|---|---|---|---|---|---|---|
| tb_comparator_offset | comp.offset | tt | rcx | 6.24264 | 13.2743 | -7.032 (-53.0 %) |
| tb_comparator_offset | comp.offset | tt | sch | 11.3331 | 8.52644 | +2.807 (+32.9 %) |
| tb_comparator_offset_xc | comp.offset | tt | rcx | 6.2915 | 13.0752 | -6.784 (-51.9 %) |
| tb_comparator_offset_xc | comp.offset | tt | sch | 11.8825 | 8.52522 | +3.357 (+39.4 %) |
| tb_ref_delay | ref.delay_drop | behav | behav | 33.5132 | 33.5132 | +0 (+0.0 %) |
| tb_ref_delay_xc | ref.delay_drop | behav | behav | 33.7613 | 33.7613 | +0 (+0.0 %) |

## Time

CPU seconds of the bench runs (ngspice, one thread each) per block and tier: `ci` the runs CI makes (the ci corners, each bench in its short form), `full only` the rest of the full sign-off (the full corners, and the full forms of benches CI runs short). Gates, extraction and tests are not counted here.

| block | tier | runs | CPU s | CPU min |
|---|---|---|---|---|
| comparator | ci | 36 | 1210 | 20.2 |
| comparator | full only | 30 | 1329 | 22.1 |
| reference | ci | 8 | 285 | 4.7 |
| reference | full only | 2 | 208 | 3.5 |

All runs: 3032 CPU s (50.5 CPU min).
The full sign-off's runs (gates, extraction and 76 bench runs to do) took 390 s of wall time on 8 cores (runs/signoff_time_full.txt).

## Inputs

Every input the sign-off depends on and its md5 (a tool: the md5 of its version text). Digest of the list: `7fcdcf855896f5fdfc6678a60cf47fa5`.

| input | md5 | note |
|---|---|---|
| Makefile | ad8070ebdea8d28fc675901c8c250944 |  |
| cells/comparator/bench/comparator_conditions.inc | aca3e4ed683f275ab15e5f266e66d753 |  |
| cells/comparator/bench/comparator_core.inc | 2d7be1625c0109dc489cdc7bc8287752 |  |
| cells/comparator/bench/comparator_harness.inc | aa233aabd2d847451eb084292c06af93 |  |
| cells/comparator/bench/comparator_source.inc | 27ee0d8543423d07b67f2e5a62e84075 |  |
| cells/comparator/bench/tb_comparator_idd.spice | 16a6d2e8d5b905871ae692590f55163b |  |
| cells/comparator/bench/tb_comparator_idd_xc.spice | 9484a633a07445ccd025ad07d6ca87ed |  |
| cells/comparator/bench/tb_comparator_kick.spice | 4f33ca50f4541734238af336b0ad75f6 |  |
| cells/comparator/bench/tb_comparator_kick_xc.spice | 868515a123486e334065b0df86d92e6a |  |
| cells/comparator/bench/tb_comparator_lost.spice | 1113edeb96baf09fc1e8e16481a66f6d |  |
| cells/comparator/bench/tb_comparator_lost_xc.spice | 6734a0117e1e99b088d58341999c3383 |  |
| cells/comparator/bench/tb_comparator_offset.spice | 099d2287dba09b25907fbc28ce316046 |  |
| cells/comparator/bench/tb_comparator_offset_xc.spice | fd500a60e72480d303e3e1c638dee84e |  |
| cells/comparator/bench/tb_comparator_tres.spice | 28d6d5b7ba32be1b287faeb281fec094 |  |
| cells/comparator/bench/tb_comparator_tres_xc.spice | d735d0e5589109c0895089f00aac0b33 |  |
| cells/comparator/layout/comparator.tcl | 7cdffdc8f55ab746383597da01746ed2 |  |
| cells/comparator/xschem/comparator.sch | dbb1236b4ced69c33c5ba9ae0c5696f9 |  |
| cells/comparator/xschem/comparator.sym | 035f6720dcae30468c0c7f6070d24166 |  |
| flow/cell.mk | e668d2070c4783517d6c911e9d566a97 |  |
| flow/check_conditions.tcl | 773f2ef1237aa9d01161b6e7393cca48 |  |
| flow/check_coverage.tcl | 3a3186426ce6ecefab689018a114cb85 |  |
| flow/check_spec.tcl | f587386189cac77bfcea68a89f45c018 |  |
| flow/datasheet.tcl | 9ac94a9c8807f03560fd5b7f9bcdc6e0 |  |
| flow/drc.sh | e5ebd5b09b9ef2131bfb637fffa5b653 |  |
| flow/kit.sh | 458241cf661403e935ff0521cf8a8709 |  |
| flow/layout_lib.tcl | 4eb38797d6f899ad2121aa6b7fc34ba5 |  |
| flow/lvs.sh | 4559caee31bf0df06752d7b43816d513 |  |
| flow/lvs_fingers.tcl | 0724842b6e6eec16d2f687a84e2dc548 |  |
| flow/lvs_setup.tcl | 56148a7daf4527328869d4f4992dddb4 |  |
| flow/magic.sh | ae39c2d5d8e593e6281f056f7e3df7d3 |  |
| flow/magic_steps.tcl | af47a3d822cffbff0903fa31b07078cc |  |
| flow/md_table.tcl | 9b058f702f97ab387a89ca21152f37bd |  |
| flow/mutate_layout.sh | 14bb5499fa9a51fea24a692efbacd8e9 |  |
| flow/netlist.sh | ee9a70b3e0530bc7b034a71bb32dd407 |  |
| flow/rcx_gate.tcl | 4df38c8c2568d0cc10ead6bd76a6b5d9 |  |
| flow/release.tcl | ae266ab5837643516d97dae3af8c8632 |  |
| flow/signoff_report.tcl | 8d2de0dc26aa7fe0edd0cbf9a3aab48c |  |
| flow/sim.sh | f83cf42933f0c0e4c0ae4fac28a7f998 |  |
| flow/sndr.inc | 8f9423e8833edcf66f0953772e27636e |  |
| flow/sndr_movsum.inc | 52cf730c03da28189168c607dc2b5b0c |  |
| reference/bench/ref_cases.inc | 8a3313d9f3fad14bb91439d850a81f83 |  |
| reference/bench/ref_measure.inc | 23ff3c0afe1fa0abbedd05b896dff537 |  |
| reference/bench/ref_modulator.inc | f41cde60fb5b70a10bf5b6fceafe3a33 |  |
| reference/bench/ref_read.inc | b3586dc6500ee4c6c4b3d17c4b72fe0d |  |
| reference/bench/ref_read_stream.inc | 05546acc3d95c7a85475311bc59b1a4e |  |
| reference/bench/ref_run.inc | 209ef560afb0451f373252a229b485a5 |  |
| reference/bench/tb_ref_delay.spice | 3c92fc41f172ca63777098a534172735 |  |
| reference/bench/tb_ref_delay_xc.spice | 9aa23003cd0b40cc3fddf3b7a79bdc96 |  |
| reference/bench/tb_ref_early.spice | 3074c379b7b7b15626d26c0a439d6570 |  |
| reference/bench/tb_ref_early_xc.spice | c5546839a3cda89febfda2f400a1b2bd |  |
| reference/bench/tb_ref_k16.spice | 7e8ac6d7285afb306d62a97a4e5703ff |  |
| reference/bench/tb_ref_k16_xc.spice | 5eb6ccbe3a141c997e3b67e224d955bf |  |
| reference/bench/tb_ref_snr.spice | e120d048c3e04812eec6b01f4e040357 |  |
| reference/bench/tb_ref_snr_xc.spice | fdae761c1a05c54aee77377e4e90dced |  |
| reference/kd1s_integrator.spice | 30fd3c7f2a3965cbc7542e28691b8d42 |  |
| reference/kd1s_k16.spice | 50a613aa32728244d987730e62d7b8cd |  |
| reference/kd1s_k4.spice | d467eea7a9a092f4953b936fc04cf816 |  |
| reference/kd1s_k8.spice | a8279f02e3fdc2c0d397de3f3a923cc7 |  |
| reference/kd1s_path.spice | d1e376d5c5ce1a053879fd194132b16f |  |
| spec/spec_table.md | 60cc7c21f7277f5a3b71f68647821fd8 |  |
| spec/unmet.md | 57ce2772df2916ed5827196a9c58225e |  |
| kit/sky130A/libs.tech/combined/continuous/models_bjt.spice | 3b30a39c5e844d18c29922e57017b574 |  |
| kit/sky130A/libs.tech/combined/continuous/models_capacitors.spice | 1ec7da86578bc3ae87caeb225a3de7a4 |  |
| kit/sky130A/libs.tech/combined/continuous/models_diodes.spice | f250b62dd23022875691083c952111f2 |  |
| kit/sky130A/libs.tech/combined/continuous/models_fet.spice | c5d4afef3389c83c08d96d8798b5179a |  |
| kit/sky130A/libs.tech/combined/continuous/models_global.spice | 4c5bbbd7c6c149898c871be3cc995035 |  |
| kit/sky130A/libs.tech/combined/continuous/models_resistors.spice | e5532c57da2f3b3b241644a7d95d065c |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice | 8b94304a19456f15212cb08c777276b3 |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice | 1e848cdd015da0c67878e86c7c9f55e2 |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice | d2dc7092920fc38c544d9f8af87558d8 |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice | 25bca9868e211c3bd8026ab536691f1f |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice | 3d64ceacb05caba2240d97dd8f9fb14f |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice | 45be95235baa42d7f058c30001e04afa |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice | 53f085d97bf3c6752ddff773d1eda932 |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice | 7410b788d1d6dd580eaa891f31fe5934 |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_res_high.spice | ce916be73bddaa29a9bb9ed67da76808 |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_res_low.spice | bf43f8dfb2f24bcafa18807849d23806 |  |
| kit/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice | 1e3e2992b8581dd09dfdf55c4bb85da6 |  |
| kit/sky130A/libs.tech/combined/corners/ff.spice | 73e6b31638abfa794e2c2649ea11d760 |  |
| kit/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice | eed59b04af81b9024f044aefaf178f51 |  |
| kit/sky130A/libs.tech/combined/corners/fs.spice | d036b9217e84c4e17fb084940c54b77a |  |
| kit/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice | 7ed8c3c06a237df6844145702c75c566 |  |
| kit/sky130A/libs.tech/combined/corners/sf.spice | d58e3e0f94517b8cd52226401b4893a3 |  |
| kit/sky130A/libs.tech/combined/corners/sf/specialized_cells.spice | feab6bd4d2a570f63020a9efc0ce9286 |  |
| kit/sky130A/libs.tech/combined/corners/ss.spice | dde2c66711cf4ae8f423750937348c33 |  |
| kit/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice | d5b6abc37f64c1da29ca82bf4ddf80a0 |  |
| kit/sky130A/libs.tech/combined/corners/tt.spice | 0745308f7a6210dc41bc3c035fdd11f5 |  |
| kit/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice | e51458010ae0af696d844cea6547d923 |  |
| kit/sky130A/libs.tech/combined/parameters/critical.spice | bdaba2afe8e86cb52079e769f7590065 |  |
| kit/sky130A/libs.tech/combined/parameters/montecarlo.spice | c0f6a842cb4cf6cb410a5229225f32ea |  |
| kit/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice | f843d287a7623ba72545c271db261c52 |  |
| kit/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice | c9dc9e02b92db35a7fc5697187bc9315 |  |
| kit/sky130A/libs.tech/combined/rescap/res_high__cap_low.spice | ea30d898e766ecebce00a6c734b29c01 |  |
| kit/sky130A/libs.tech/combined/rescap/res_high__cap_low__lin.spice | fa1369090b0a817ce1f87a4251525cd5 |  |
| kit/sky130A/libs.tech/combined/rescap/res_low__cap_high.spice | a7f7b7752927f610c2dd4dda456da8be |  |
| kit/sky130A/libs.tech/combined/rescap/res_low__cap_high__lin.spice | c68c0f4ef787d698aef0b0e9df4d8c55 |  |
| kit/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice | e1bf7bde70f64a6386fdbf38ecc12a96 |  |
| kit/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice | fa1369090b0a817ce1f87a4251525cd5 |  |
| kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice | 97388965c9b294f8ae0951ab472d752d |  |
| kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice | 58738f7b6c6a24a29a9bb002748b9808 |  |
| kit/sky130A/libs.tech/combined/sky130.lib.spice | 9c31f657d1172b651eb57a13aa27d292 |  |
| kit/sky130A/libs.tech/klayout/drc/sky130A_mr.drc | c7ff0eb18ff1b9712acd503224929b44 |  |
| kit/sky130A/libs.tech/magic/sky130A.magicrc | 0ae0e20be52e909a8288452191ffb18f |  |
| kit/sky130A/libs.tech/magic/sky130A.tech | 31387bb97a47447c251acaaf93d04d05 |  |
| kit/sky130A/libs.tech/netgen/sky130A_setup.tcl | 98532b0fc96c92624d782e071bb14884 |  |
| tool/ngspice | 5629733a63cbd7c4c6555d3800ff8be0 | ngspice-45 |
| tool/magic | c9e9287b5d13decdbcb3a4951996ff34 | 8.3.629 |
| tool/netgen | dcacb60124d976568eeb33475e8eff5d | Netgen 1.5.321 |
| tool/klayout | 6da8af74f12d88fc07469b0721e70b7a | KLayout 0.30.8 |
| tool/xschem | 68174c60666da64c9c453bf8f37b9c0a | XSCHEM V3.4.7 |
