# umkd1s sign-off report

Written by `make` (flow/signoff_report.tcl write) after the full sign-off; `make test` (CI) checks that its digest matches the current inputs and that every figure CI measures is the figure given here (flow/signoff_report.tcl check). Do not edit: run `make`.

## Verdict

- spec table, tier full: 361 lines, 134 pass, 0 fail, 198 unmet
- conditions: 132 runs, 0 mismatches

## Spec table (tier full: every corner, each bench in its full form)

| row | corner | view | value | limit | margin | status |
|---|---|---|---|---|---|---|
| comp.tres | tt | sch | 0.3217 ns | <= 0.625 ns (specified 1.25) | +0.3033 ns (48.5 %) | PASS |
| comp.tres | tt | rcx | 0.5621 ns | <= 0.625 ns (specified 1.25) | +0.06288 ns (10.1 %) | PASS |
| comp.tres | ss | sch | 0.3977 ns | <= 0.625 ns (specified 1.25) | +0.2273 ns (36.4 %) | PASS |
| comp.tres | ss | rcx | 0.8048 ns | <= 0.625 ns (specified 1.25) | -0.1798 ns (-28.8 %) | UNMET |
| comp.tres | ff | sch | 0.2662 ns | <= 0.625 ns (specified 1.25) | +0.3588 ns (57.4 %) | PASS |
| comp.tres | ff | rcx | 0.4346 ns | <= 0.625 ns (specified 1.25) | +0.1904 ns (30.5 %) | PASS |
| comp.tres | ss_125C_1v71 | sch | missing | <= 0.625 ns (specified 1.25) |  | missing (stretch) |
| comp.tres | ss_125C_1v71 | rcx | 0.7725 ns | <= 0.625 ns (specified 1.25) | -0.1475 ns (-23.6 %) | MISS (stretch) |
| comp.tres | ff_n40C_1v89 | sch | 0.2599 ns | <= 0.625 ns (specified 1.25) | +0.3651 ns (58.4 %) | PASS |
| comp.tres | ff_n40C_1v89 | rcx | 0.4262 ns | <= 0.625 ns (specified 1.25) | +0.1988 ns (31.8 %) | PASS |
| comp.tres | ss_n40C_1v71 | sch | 0.4948 ns | <= 0.625 ns (specified 1.25) | +0.1302 ns (20.8 %) | PASS |
| comp.tres | ss_n40C_1v71 | rcx | 1.048 ns | <= 0.625 ns (specified 1.25) | -0.423 ns (-67.7 %) | MISS (stretch) |
| comp.tres | fs_n40C_1v71 | sch | 0.4563 ns | <= 0.625 ns (specified 1.25) | +0.1687 ns (27.0 %) | PASS |
| comp.tres | fs_n40C_1v71 | rcx | 0.9758 ns | <= 0.625 ns (specified 1.25) | -0.3508 ns (-56.1 %) | MISS (stretch) |
| comp.tres | ss_rcnom | rcx | 0.6982 ns | <= 0.625 ns (specified 1.25) | -0.07319 ns (-11.7 %) | MISS (rcref) |
| comp.tres | ff_rcnom | rcx | 0.4669 ns | <= 0.625 ns (specified 1.25) | +0.1581 ns (25.3 %) | PASS |
| comp.tres | sf | sch | 0.2975 ns | <= 0.625 ns (specified 1.25) | +0.3275 ns (52.4 %) | PASS |
| comp.tres | sf | rcx | 0.5217 ns | <= 0.625 ns (specified 1.25) | +0.1033 ns (16.5 %) | PASS |
| comp.tres | fs | sch | 0.3698 ns | <= 0.625 ns (specified 1.25) | +0.2552 ns (40.8 %) | PASS |
| comp.tres | fs | rcx | 0.6537 ns | <= 0.625 ns (specified 1.25) | -0.0287 ns (-4.6 %) | MISS (stretch) |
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
| comp.idd | tt | sch | 24.51 uA | <= 50 uA | +25.49 uA (51.0 %) | PASS |
| comp.idd | tt | rcx | 38.5 uA | <= 50 uA | +11.5 uA (23.0 %) | PASS |
| comp.idd | ss | sch | 24.75 uA | <= 50 uA | +25.25 uA (50.5 %) | PASS |
| comp.idd | ss | rcx | 41.98 uA | <= 50 uA | +8.019 uA (16.0 %) | PASS |
| comp.idd | ff | sch | 24.33 uA | <= 50 uA | +25.67 uA (51.3 %) | PASS |
| comp.idd | ff | rcx | 37.27 uA | <= 50 uA | +12.73 uA (25.5 %) | PASS |
| comp.idd | ss_125C_1v71 | sch | 25.42 uA | <= 50 uA | +24.58 uA (49.2 %) | PASS |
| comp.idd | ss_125C_1v71 | rcx | 42.62 uA | <= 50 uA | +7.379 uA (14.8 %) | PASS |
| comp.idd | ff_n40C_1v89 | sch | 24.13 uA | <= 50 uA | +25.87 uA (51.7 %) | PASS |
| comp.idd | ff_n40C_1v89 | rcx | 37.24 uA | <= 50 uA | +12.76 uA (25.5 %) | PASS |
| comp.idd | ss_125C_1v89 | sch | 27.74 uA | <= 50 uA | +22.26 uA (44.5 %) | PASS |
| comp.idd | ss_125C_1v89 | rcx | 47.03 uA | <= 50 uA | +2.974 uA (5.9 %) | PASS |
| comp.idd | ss_rcnom | rcx | 38.48 uA | <= 50 uA | +11.52 uA (23.0 %) | PASS |
| comp.idd | ff_rcnom | rcx | 38.7 uA | <= 50 uA | +11.3 uA (22.6 %) | PASS |
| comp.idd | sf | sch | 23.19 uA | <= 50 uA | +26.81 uA (53.6 %) | PASS |
| comp.idd | sf | rcx | 37.21 uA | <= 50 uA | +12.79 uA (25.6 %) | PASS |
| comp.idd | fs | sch | 25.68 uA | <= 50 uA | +24.32 uA (48.6 %) | PASS |
| comp.idd | fs | rcx | 39.61 uA | <= 50 uA | +10.39 uA (20.8 %) | PASS |
| comp.kick | tt | sch | 2.788 mV | <= 10 mV | +7.212 mV (72.1 %) | PASS |
| comp.kick | tt | rcx | 2.539 mV | <= 10 mV | +7.461 mV (74.6 %) | PASS |
| comp.kick | ss | sch | 2.713 mV | <= 10 mV | +7.287 mV (72.9 %) | PASS |
| comp.kick | ss | rcx | 2.588 mV | <= 10 mV | +7.412 mV (74.1 %) | PASS |
| comp.kick | ff | sch | 2.832 mV | <= 10 mV | +7.168 mV (71.7 %) | PASS |
| comp.kick | ff | rcx | 2.482 mV | <= 10 mV | +7.518 mV (75.2 %) | PASS |
| comp.kickvth | tt | sch | 0.025 mV | <= 0.5 mV | +0.475 mV (95.0 %) | PASS |
| comp.kickvth | tt | rcx | 0.05 mV | <= 0.5 mV | +0.45 mV (90.0 %) | PASS |
| comp.kickvth | ss | sch | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.kickvth | ss | rcx | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.kickvth | ff | sch | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.kickvth | ff | rcx | 0 mV | <= 0.5 mV | +0.5 mV (100.0 %) | PASS |
| comp.offset | tt | sch | 9.806 mV | <= 20 mV | +10.19 mV (51.0 %) | PASS |
| comp.offset | tt | rcx | 14.29 mV | <= 20 mV | +5.709 mV (28.5 %) | PASS |
| ref.snr_k8 | behav | behav | 57.15 dB | >= 56.5 dB | +0.6473 dB (1.1 %) | PASS |
| ref.snr_k8_max | behav | behav | 57.15 dB | <= 60.5 dB | +3.353 dB (5.5 %) | PASS |
| ref.k8_minus_k4 | behav | behav | 8.635 dB | >= 7 dB | +1.635 dB (23.4 %) | PASS |
| ref.k8_minus_k4_max | behav | behav | 8.635 dB | <= 11 dB | +2.365 dB (21.5 %) | PASS |
| ref.delay_drop | behav | behav | 18.96 dB | >= 12 dB (specified 0) | +6.96 dB (58.0 %) | PASS |
| ref.early_gain | behav | behav | -0.7996 dB | >= 3 dB (specified 0) | -3.8 dB (-126.7 %) | UNMET |
| ref.snr_k16 | behav | behav | 66.9 dB | >= 65.6 dB | +1.299 dB (2.0 %) | PASS |
| ref.vint_swing | behav | behav | 0.8769 V | <= 0.9 V | +0.02314 V (2.6 %) | PASS |
| ref.bud_gain | behav | behav | 0.3719 dB | <= 1 dB | +0.6281 dB (62.8 %) | PASS |
| ref.bud_gain_stress | behav | behav | 4.092 dB | >= 2.5 dB | +1.592 dB (63.7 %) | PASS |
| ref.bud_tau | behav | behav | 0.04195 dB | <= 1 dB | +0.958 dB (95.8 %) | PASS |
| ref.bud_tau_stress | behav | behav | 5.532 dB | >= 4 dB | +1.532 dB (38.3 %) | PASS |
| ref.bud_slew | behav | behav | -0.3842 dB | <= 1 dB | +1.384 dB (138.4 %) | PASS |
| ref.bud_slew_stress | behav | behav | 5.877 dB | >= 3.5 dB | +2.377 dB (67.9 %) | PASS |
| ref.bud_offset | behav | behav | -0.5783 dB | <= 1 dB | +1.578 dB (157.8 %) | PASS |
| ref.bud_offset_stress | behav | behav | 6.272 dB | >= 4.5 dB | +1.772 dB (39.4 %) | PASS |
| ref.bud_hys | behav | behav | -0.059 dB | <= 1 dB | +1.059 dB (105.9 %) | PASS |
| ref.bud_hys_stress | behav | behav | 6.597 dB | >= 5 dB | +1.597 dB (31.9 %) | PASS |
| ref.bud_mem | behav | behav | -1.039 dB | <= 1 dB | +2.039 dB (203.9 %) | PASS |
| ref.bud_mem_stress | behav | behav | 4.534 dB | >= 3 dB | +1.534 dB (51.1 %) | PASS |
| ref.bud_capmis | behav | behav | -1.13 dB | <= 1 dB | +2.13 dB (213.0 %) | PASS |
| ref.bud_capmis_stress | behav | behav | 6.035 dB | >= 4 dB | +2.035 dB (50.9 %) | PASS |
| ref.bud_skew | behav | behav | -0.1803 dB | <= 1 dB | +1.18 dB (118.0 %) | PASS |
| ref.bud_skew_stress | behav | behav | 7.671 dB | >= 6 dB | +1.671 dB (27.9 %) | PASS |
| ref.bud_ktc | behav | behav | 0.238 dB | <= 1 dB | +0.762 dB (76.2 %) | PASS |
| ref.bud_ktc_stress | behav | behav | 3.75 dB | >= 2 dB | +1.75 dB (87.5 %) | PASS |
| ref.bud_ripple | behav | behav | 50.56 dB | >= 40 dB | +10.56 dB (26.4 %) | PASS |
| ref.bud_ripple_stress | behav | behav | 23.11 dB | >= 21 dB | +2.106 dB (10.0 %) | PASS |
| ref.bud_all | behav | behav | 55.44 dB | >= 50 dB | +5.436 dB (10.9 %) | PASS |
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
| opamp.ugf | tt | sch | missing | >= 600 MHz (specified 300) |  | not built (stretch) |
| opamp.ugf | tt | rcx | missing | >= 600 MHz (specified 300) |  | not built (stretch) |
| opamp.ugf | ss | sch | missing | >= 600 MHz (specified 300) |  | not built (stretch) |
| opamp.ugf | ss | rcx | missing | >= 600 MHz (specified 300) |  | not built (stretch) |
| opamp.ugf | ff | sch | missing | >= 600 MHz (specified 300) |  | not built (stretch) |
| opamp.ugf | ff | rcx | missing | >= 600 MHz (specified 300) |  | not built (stretch) |
| opamp.pm | tt | sch | missing | >= 60 deg |  | UNMET |
| opamp.pm | tt | rcx | missing | >= 60 deg |  | UNMET |
| opamp.pm | ss | sch | missing | >= 60 deg |  | UNMET |
| opamp.pm | ss | rcx | missing | >= 60 deg |  | UNMET |
| opamp.pm | ff | sch | missing | >= 60 deg |  | UNMET |
| opamp.pm | ff | rcx | missing | >= 60 deg |  | UNMET |
| opamp.settle | tt | sch | missing | <= 0.625 ns |  | UNMET |
| opamp.settle | tt | rcx | missing | <= 0.625 ns |  | UNMET |
| opamp.settle | ss | sch | missing | <= 0.625 ns |  | UNMET |
| opamp.settle | ss | rcx | missing | <= 0.625 ns |  | UNMET |
| opamp.settle | ff | sch | missing | <= 0.625 ns |  | UNMET |
| opamp.settle | ff | rcx | missing | <= 0.625 ns |  | UNMET |
| opamp.slew | tt | sch | missing | >= 4 V/ns |  | UNMET |
| opamp.slew | tt | rcx | missing | >= 4 V/ns |  | UNMET |
| opamp.slew | ss | sch | missing | >= 4 V/ns |  | UNMET |
| opamp.slew | ss | rcx | missing | >= 4 V/ns |  | UNMET |
| opamp.slew | ff | sch | missing | >= 4 V/ns |  | UNMET |
| opamp.slew | ff | rcx | missing | >= 4 V/ns |  | UNMET |
| opamp.swing | tt | sch | missing | >= 0.9 V |  | UNMET |
| opamp.swing | tt | rcx | missing | >= 0.9 V |  | UNMET |
| opamp.swing | ss | sch | missing | >= 0.9 V |  | UNMET |
| opamp.swing | ss | rcx | missing | >= 0.9 V |  | UNMET |
| opamp.swing | ff | sch | missing | >= 0.9 V |  | UNMET |
| opamp.swing | ff | rcx | missing | >= 0.9 V |  | UNMET |
| opamp.cm_err | tt | sch | missing | <= 30 mV |  | UNMET |
| opamp.cm_err | tt | rcx | missing | <= 30 mV |  | UNMET |
| opamp.cm_err | ss | sch | missing | <= 30 mV |  | UNMET |
| opamp.cm_err | ss | rcx | missing | <= 30 mV |  | UNMET |
| opamp.cm_err | ff | sch | missing | <= 30 mV |  | UNMET |
| opamp.cm_err | ff | rcx | missing | <= 30 mV |  | UNMET |
| opamp.cmfb_pm | tt | sch | missing | >= 45 deg |  | UNMET |
| opamp.cmfb_pm | tt | rcx | missing | >= 45 deg |  | UNMET |
| opamp.cmfb_pm | ss | sch | missing | >= 45 deg |  | UNMET |
| opamp.cmfb_pm | ss | rcx | missing | >= 45 deg |  | UNMET |
| opamp.cmfb_pm | ff | sch | missing | >= 45 deg |  | UNMET |
| opamp.cmfb_pm | ff | rcx | missing | >= 45 deg |  | UNMET |
| opamp.cmfb_ugf | tt | sch | missing | >= 100 MHz |  | UNMET |
| opamp.cmfb_ugf | tt | rcx | missing | >= 100 MHz |  | UNMET |
| opamp.cmfb_ugf | ss | sch | missing | >= 100 MHz |  | UNMET |
| opamp.cmfb_ugf | ss | rcx | missing | >= 100 MHz |  | UNMET |
| opamp.cmfb_ugf | ff | sch | missing | >= 100 MHz |  | UNMET |
| opamp.cmfb_ugf | ff | rcx | missing | >= 100 MHz |  | UNMET |
| opamp.noise | tt | sch | missing | <= 0.6 mV |  | UNMET |
| opamp.noise | tt | rcx | missing | <= 0.6 mV |  | UNMET |
| opamp.noise | ss | sch | missing | <= 0.6 mV |  | UNMET |
| opamp.noise | ss | rcx | missing | <= 0.6 mV |  | UNMET |
| opamp.noise | ff | sch | missing | <= 0.6 mV |  | UNMET |
| opamp.noise | ff | rcx | missing | <= 0.6 mV |  | UNMET |
| opamp.psrr | tt | sch | missing | >= 20 dB |  | UNMET |
| opamp.psrr | tt | rcx | missing | >= 20 dB |  | UNMET |
| opamp.psrr | ss | sch | missing | >= 20 dB |  | UNMET |
| opamp.psrr | ss | rcx | missing | >= 20 dB |  | UNMET |
| opamp.psrr | ff | sch | missing | >= 20 dB |  | UNMET |
| opamp.psrr | ff | rcx | missing | >= 20 dB |  | UNMET |
| opamp.offset | tt | sch | missing | <= 10 mV |  | UNMET |
| opamp.offset | tt | rcx | missing | <= 10 mV |  | UNMET |
| opamp.idd | tt | sch | missing | <= 1.3 mA |  | UNMET |
| opamp.idd | tt | rcx | missing | <= 1.3 mA |  | UNMET |
| opamp.idd | ss | sch | missing | <= 1.3 mA |  | UNMET |
| opamp.idd | ss | rcx | missing | <= 1.3 mA |  | UNMET |
| opamp.idd | ff | sch | missing | <= 1.3 mA |  | UNMET |
| opamp.idd | ff | rcx | missing | <= 1.3 mA |  | UNMET |
| opamp.area | tt | rcx | missing | <= 0.02 mm2 |  | UNMET |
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
| bsw.ron | tt | sch | missing | <= 1000 ohm |  | UNMET |
| bsw.ron | tt | rcx | missing | <= 1000 ohm |  | UNMET |
| bsw.ron | ss | sch | missing | <= 1000 ohm |  | UNMET |
| bsw.ron | ss | rcx | missing | <= 1000 ohm |  | UNMET |
| bsw.ron | ff | sch | missing | <= 1000 ohm |  | UNMET |
| bsw.ron | ff | rcx | missing | <= 1000 ohm |  | UNMET |
| bsw.oxide | tt | sch | missing | <= 1.98 V |  | UNMET |
| bsw.oxide | tt | rcx | missing | <= 1.98 V |  | UNMET |
| bsw.oxide | ss | sch | missing | <= 1.98 V |  | UNMET |
| bsw.oxide | ss | rcx | missing | <= 1.98 V |  | UNMET |
| bsw.oxide | ff | sch | missing | <= 1.98 V |  | UNMET |
| bsw.oxide | ff | rcx | missing | <= 1.98 V |  | UNMET |
| bsw.idd | tt | sch | missing | <= 0.15 mA |  | UNMET |
| bsw.idd | tt | rcx | missing | <= 0.15 mA |  | UNMET |
| bsw.idd | ss | sch | missing | <= 0.15 mA |  | UNMET |
| bsw.idd | ss | rcx | missing | <= 0.15 mA |  | UNMET |
| bsw.idd | ff | sch | missing | <= 0.15 mA |  | UNMET |
| bsw.idd | ff | rcx | missing | <= 0.15 mA |  | UNMET |
| bsw.area | tt | rcx | missing | <= 0.01 mm2 |  | UNMET |
| clkgen.width | tt | sch | missing | >= 1.15 ns |  | UNMET |
| clkgen.width | tt | rcx | missing | >= 1.15 ns |  | UNMET |
| clkgen.width | ss | sch | missing | >= 1.15 ns |  | UNMET |
| clkgen.width | ss | rcx | missing | >= 1.15 ns |  | UNMET |
| clkgen.width | ff | sch | missing | >= 1.15 ns |  | UNMET |
| clkgen.width | ff | rcx | missing | >= 1.15 ns |  | UNMET |
| clkgen.gap | tt | sch | missing | >= 25 ps |  | UNMET |
| clkgen.gap | tt | rcx | missing | >= 25 ps |  | UNMET |
| clkgen.gap | ss | sch | missing | >= 25 ps |  | UNMET |
| clkgen.gap | ss | rcx | missing | >= 25 ps |  | UNMET |
| clkgen.gap | ff | sch | missing | >= 25 ps |  | UNMET |
| clkgen.gap | ff | rcx | missing | >= 25 ps |  | UNMET |
| clkgen.gap | sf | sch | missing | >= 25 ps |  | not built (stretch) |
| clkgen.gap | sf | rcx | missing | >= 25 ps |  | not built (stretch) |
| clkgen.gap | fs | sch | missing | >= 25 ps |  | not built (stretch) |
| clkgen.gap | fs | rcx | missing | >= 25 ps |  | not built (stretch) |
| clkgen.skew | tt | sch | missing | <= 50 ps |  | UNMET |
| clkgen.skew | tt | rcx | missing | <= 50 ps |  | UNMET |
| clkgen.skew | ss | sch | missing | <= 50 ps |  | UNMET |
| clkgen.skew | ss | rcx | missing | <= 50 ps |  | UNMET |
| clkgen.skew | ff | sch | missing | <= 50 ps |  | UNMET |
| clkgen.skew | ff | rcx | missing | <= 50 ps |  | UNMET |
| clkgen.edge | tt | sch | missing | <= 60 ps |  | UNMET |
| clkgen.edge | tt | rcx | missing | <= 60 ps |  | UNMET |
| clkgen.edge | ss | sch | missing | <= 60 ps |  | UNMET |
| clkgen.edge | ss | rcx | missing | <= 60 ps |  | UNMET |
| clkgen.edge | ff | sch | missing | <= 60 ps |  | UNMET |
| clkgen.edge | ff | rcx | missing | <= 60 ps |  | UNMET |
| clkgen.order | tt | sch | missing | <= 0 errors |  | UNMET |
| clkgen.order | tt | rcx | missing | <= 0 errors |  | UNMET |
| clkgen.order | ss | sch | missing | <= 0 errors |  | UNMET |
| clkgen.order | ss | rcx | missing | <= 0 errors |  | UNMET |
| clkgen.order | ff | sch | missing | <= 0 errors |  | UNMET |
| clkgen.order | ff | rcx | missing | <= 0 errors |  | UNMET |
| clkgen.startup | tt | sch | missing | <= 16 cycles |  | UNMET |
| clkgen.startup | tt | rcx | missing | <= 16 cycles |  | UNMET |
| clkgen.startup | ss | sch | missing | <= 16 cycles |  | UNMET |
| clkgen.startup | ss | rcx | missing | <= 16 cycles |  | UNMET |
| clkgen.startup | ff | sch | missing | <= 16 cycles |  | UNMET |
| clkgen.startup | ff | rcx | missing | <= 16 cycles |  | UNMET |
| clkgen.idd | tt | sch | missing | <= 0.65 mA |  | UNMET |
| clkgen.idd | tt | rcx | missing | <= 0.65 mA |  | UNMET |
| clkgen.idd | ss | sch | missing | <= 0.65 mA |  | UNMET |
| clkgen.idd | ss | rcx | missing | <= 0.65 mA |  | UNMET |
| clkgen.idd | ff | sch | missing | <= 0.65 mA |  | UNMET |
| clkgen.idd | ff | rcx | missing | <= 0.65 mA |  | UNMET |
| clkgen.area | tt | rcx | missing | <= 0.015 mm2 |  | UNMET |
| pathnet.cap_match | tt | sch | missing | <= 0.1 % |  | UNMET |
| pathnet.cap_match | tt | rcx | missing | <= 0.1 % |  | UNMET |
| pathnet.idd | tt | sch | missing | <= 0.2 mA |  | UNMET |
| pathnet.idd | tt | rcx | missing | <= 0.2 mA |  | UNMET |
| pathnet.idd | ss | sch | missing | <= 0.2 mA |  | UNMET |
| pathnet.idd | ss | rcx | missing | <= 0.2 mA |  | UNMET |
| pathnet.idd | ff | sch | missing | <= 0.2 mA |  | UNMET |
| pathnet.idd | ff | rcx | missing | <= 0.2 mA |  | UNMET |
| pathnet.area | tt | rcx | missing | <= 0.02 mm2 |  | UNMET |
| bias.accuracy | tt | sch | missing | <= 10 % |  | UNMET |
| bias.accuracy | tt | rcx | missing | <= 10 % |  | UNMET |
| bias.accuracy | ss | sch | missing | <= 10 % |  | UNMET |
| bias.accuracy | ss | rcx | missing | <= 10 % |  | UNMET |
| bias.accuracy | ff | sch | missing | <= 10 % |  | UNMET |
| bias.accuracy | ff | rcx | missing | <= 10 % |  | UNMET |
| bias.vcm_err | tt | sch | missing | <= 20 mV |  | UNMET |
| bias.vcm_err | tt | rcx | missing | <= 20 mV |  | UNMET |
| bias.vcm_err | ss | sch | missing | <= 20 mV |  | UNMET |
| bias.vcm_err | ss | rcx | missing | <= 20 mV |  | UNMET |
| bias.vcm_err | ff | sch | missing | <= 20 mV |  | UNMET |
| bias.vcm_err | ff | rcx | missing | <= 20 mV |  | UNMET |
| bias.startup | tt | sch | missing | <= 10 us |  | UNMET |
| bias.startup | tt | rcx | missing | <= 10 us |  | UNMET |
| bias.startup | ss | sch | missing | <= 10 us |  | UNMET |
| bias.startup | ss | rcx | missing | <= 10 us |  | UNMET |
| bias.startup | ff | sch | missing | <= 10 us |  | UNMET |
| bias.startup | ff | rcx | missing | <= 10 us |  | UNMET |
| bias.psrr | tt | sch | missing | >= 20 dB |  | UNMET |
| bias.psrr | tt | rcx | missing | >= 20 dB |  | UNMET |
| bias.psrr | ss | sch | missing | >= 20 dB |  | UNMET |
| bias.psrr | ss | rcx | missing | >= 20 dB |  | UNMET |
| bias.psrr | ff | sch | missing | >= 20 dB |  | UNMET |
| bias.psrr | ff | rcx | missing | >= 20 dB |  | UNMET |
| bias.idd | tt | sch | missing | <= 0.15 mA |  | UNMET |
| bias.idd | tt | rcx | missing | <= 0.15 mA |  | UNMET |
| bias.idd | ss | sch | missing | <= 0.15 mA |  | UNMET |
| bias.idd | ss | rcx | missing | <= 0.15 mA |  | UNMET |
| bias.idd | ff | sch | missing | <= 0.15 mA |  | UNMET |
| bias.idd | ff | rcx | missing | <= 0.15 mA |  | UNMET |
| bias.area | tt | rcx | missing | <= 0.025 mm2 |  | UNMET |

RC-corner shift on the R+C view (corner extraction against nominal, same devices):

| row | corner | rc | value | value with nominal RC | shift |
|---|---|---|---|---|---|
| comp.tres | ss | hrhc | 0.8048 ns | 0.6982 ns | +0.1066 ns (+15.3 %) |
| comp.idd | ss | hrhc | 41.98 uA | 38.48 uA | +3.501 uA (+9.1 %) |
| comp.tres | ff | lrlc | 0.4346 ns | 0.4669 ns | -0.03232 ns (-6.9 %) |
| comp.idd | ff | lrlc | 37.27 uA | 38.7 uA | -1.422 uA (-3.7 %) |

Cross-checks (second bench against the row's bench):

| row | corner | view | first | second | difference | tol | status |
|---|---|---|---|---|---|---|---|
| comp.tres | tt | sch | 0.3217 ns | 0.3315 ns | +0.00981 ns (3.0 %) | 10 % | PASS |
| comp.tres | tt | rcx | 0.5621 ns | 0.577 ns | +0.0149 ns (2.7 %) | 10 % | PASS |
| comp.lost | tt | sch | 0 decisions | 0 decisions | +0 decisions | 25 % | PASS |
| comp.lost | tt | rcx | 0 decisions | 0 decisions | +0 decisions | 25 % | PASS |
| comp.idd | tt | sch | 24.51 uA | 24.56 uA | +0.046 uA (0.2 %) | 2 % | PASS |
| comp.idd | tt | rcx | 38.5 uA | 38.46 uA | -0.0403 uA (0.1 %) | 2 % | PASS |
| comp.kick | tt | sch | 2.788 mV | 2.791 mV | +0.00261 mV (0.1 %) | 10 % | PASS |
| comp.kick | tt | rcx | 2.539 mV | 2.542 mV | +0.00279 mV (0.1 %) | 10 % | PASS |
| comp.kickvth | tt | sch | 0.025 mV | 0 mV | -0.025 mV (100.0 %) | 10 % + 0.1 mV | PASS |
| comp.kickvth | tt | rcx | 0.05 mV | 0.0293 mV | -0.0207 mV (41.4 %) | 10 % + 0.1 mV | PASS |
| comp.offset | tt | sch | 9.806 mV | 9.813 mV | +0.00701 mV (0.1 %) | 10 % | PASS |
| comp.offset | tt | rcx | 14.29 mV | 14.31 mV | +0.0178 mV (0.1 %) | 10 % | PASS |
| ref.snr_k8 | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.snr_k8_max | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4 | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4_max | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.delay_drop | behav | behav | 18.96 dB | 19.11 dB | +0.152 dB (0.8 %) | 0 % + 1 dB | PASS |
| ref.early_gain | behav | behav | -0.7996 dB | -0.6031 dB | +0.196 dB (24.6 %) | 0 % + 1 dB | PASS |
| ref.snr_k16 | behav | behav | 66.9 dB | 67.79 dB | +0.887 dB (1.3 %) | 0 % + 1 dB | PASS |
| ref.vint_swing | behav | behav | 0.8769 V | 0.8438 V | -0.033 V (3.8 %) | 15 % | PASS |
| ref.bud_gain | behav | behav | 0.3719 dB | 0.5708 dB | +0.199 dB (53.5 %) | 0 % + 1 dB | PASS |
| ref.bud_gain_stress | behav | behav | 4.092 dB | 4.19 dB | +0.0974 dB (2.4 %) | 0 % + 1 dB | PASS |
| ref.bud_tau | behav | behav | 0.04195 dB | 0.2006 dB | +0.159 dB (378.1 %) | 0 % + 1 dB | PASS |
| ref.bud_tau_stress | behav | behav | 5.532 dB | 5.84 dB | +0.308 dB (5.6 %) | 0 % + 1 dB | PASS |
| ref.bud_slew | behav | behav | -0.3842 dB | -0.1964 dB | +0.188 dB (48.9 %) | 0 % + 1 dB | PASS |
| ref.bud_slew_stress | behav | behav | 5.877 dB | 5.717 dB | -0.159 dB (2.7 %) | 0 % + 1 dB | PASS |
| ref.bud_offset | behav | behav | -0.5783 dB | -0.4732 dB | +0.105 dB (18.2 %) | 0 % + 1 dB | PASS |
| ref.bud_offset_stress | behav | behav | 6.272 dB | 6.362 dB | +0.0903 dB (1.4 %) | 0 % + 1 dB | PASS |
| ref.bud_hys | behav | behav | -0.059 dB | -0.08318 dB | -0.0242 dB (41.0 %) | 0 % + 1 dB | PASS |
| ref.bud_hys_stress | behav | behav | 6.597 dB | 6.512 dB | -0.0844 dB (1.3 %) | 0 % + 1 dB | PASS |
| ref.bud_mem | behav | behav | -1.039 dB | -0.9158 dB | +0.124 dB (11.9 %) | 0 % + 1 dB | PASS |
| ref.bud_mem_stress | behav | behav | 4.534 dB | 4.405 dB | -0.129 dB (2.9 %) | 0 % + 1 dB | PASS |
| ref.bud_capmis | behav | behav | -1.13 dB | -1.252 dB | -0.122 dB (10.8 %) | 0 % + 1 dB | PASS |
| ref.bud_capmis_stress | behav | behav | 6.035 dB | 5.882 dB | -0.153 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.bud_skew | behav | behav | -0.1803 dB | -0.5424 dB | -0.362 dB (200.7 %) | 0 % + 1 dB | PASS |
| ref.bud_skew_stress | behav | behav | 7.671 dB | 7.267 dB | -0.405 dB (5.3 %) | 0 % + 1 dB | PASS |
| ref.bud_ktc | behav | behav | 0.238 dB | 0.3253 dB | +0.0874 dB (36.7 %) | 0 % + 1 dB | PASS |
| ref.bud_ktc_stress | behav | behav | 3.75 dB | 3.871 dB | +0.121 dB (3.2 %) | 0 % + 1 dB | PASS |
| ref.bud_ripple | behav | behav | 50.56 dB | 50.55 dB | -0.0041 dB (0.0 %) | 0 % + 1 dB | PASS |
| ref.bud_ripple_stress | behav | behav | 23.11 dB | 23.01 dB | -0.094 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.bud_all | behav | behav | 55.44 dB | 55.73 dB | +0.298 dB (0.5 %) | 0 % + 1 dB | PASS |

Row verdicts (every line and cross-check of a row; the worst gating line):

| row | kind | lines | worst line | margin | verdict |
|---|---|---|---|---|---|
| comp.tres | binding | 13/20 pass (6 gating) | ss/rcx | -0.1798 ns | UNMET |
| comp.lost | binding | 14/14 pass (6 gating) | tt/sch | +0 decisions | PASS |
| comp.idd | binding | 18/18 pass (6 gating) | ss/rcx | +8.019 uA | PASS |
| comp.kick | binding | 6/6 pass (6 gating) | ff/sch | +7.168 mV | PASS |
| comp.kickvth | binding | 6/6 pass (6 gating) | tt/rcx | +0.45 mV | PASS |
| comp.offset | binding | 2/2 pass (2 gating) | tt/rcx | +5.709 mV | PASS |
| ref.snr_k8 | binding | 1/1 pass (1 gating) | behav/behav | +0.6473 dB | PASS |
| ref.snr_k8_max | binding | 1/1 pass (1 gating) | behav/behav | +3.353 dB | PASS |
| ref.k8_minus_k4 | binding | 1/1 pass (1 gating) | behav/behav | +1.635 dB | PASS |
| ref.k8_minus_k4_max | binding | 1/1 pass (1 gating) | behav/behav | +2.365 dB | PASS |
| ref.delay_drop | binding | 1/1 pass (1 gating) | behav/behav | +6.96 dB | PASS |
| ref.early_gain | binding | 0/1 pass (1 gating) | behav/behav | -3.8 dB | UNMET |
| ref.snr_k16 | stretch | 1/1 pass (0 gating) | behav/behav | +1.299 dB | PASS |
| ref.vint_swing | binding | 1/1 pass (1 gating) | behav/behav | +0.02314 V | PASS |
| ref.bud_gain | binding | 1/1 pass (1 gating) | behav/behav | +0.6281 dB | PASS |
| ref.bud_gain_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.592 dB | PASS |
| ref.bud_tau | binding | 1/1 pass (1 gating) | behav/behav | +0.958 dB | PASS |
| ref.bud_tau_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.532 dB | PASS |
| ref.bud_slew | binding | 1/1 pass (1 gating) | behav/behav | +1.384 dB | PASS |
| ref.bud_slew_stress | binding | 1/1 pass (1 gating) | behav/behav | +2.377 dB | PASS |
| ref.bud_offset | binding | 1/1 pass (1 gating) | behav/behav | +1.578 dB | PASS |
| ref.bud_offset_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.772 dB | PASS |
| ref.bud_hys | binding | 1/1 pass (1 gating) | behav/behav | +1.059 dB | PASS |
| ref.bud_hys_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.597 dB | PASS |
| ref.bud_mem | binding | 1/1 pass (1 gating) | behav/behav | +2.039 dB | PASS |
| ref.bud_mem_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.534 dB | PASS |
| ref.bud_capmis | binding | 1/1 pass (1 gating) | behav/behav | +2.13 dB | PASS |
| ref.bud_capmis_stress | binding | 1/1 pass (1 gating) | behav/behav | +2.035 dB | PASS |
| ref.bud_skew | binding | 1/1 pass (1 gating) | behav/behav | +1.18 dB | PASS |
| ref.bud_skew_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.671 dB | PASS |
| ref.bud_ktc | binding | 1/1 pass (1 gating) | behav/behav | +0.762 dB | PASS |
| ref.bud_ktc_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.75 dB | PASS |
| ref.bud_ripple | binding | 1/1 pass (1 gating) | behav/behav | +10.56 dB | PASS |
| ref.bud_ripple_stress | binding | 1/1 pass (1 gating) | behav/behav | +2.106 dB | PASS |
| ref.bud_all | binding | 1/1 pass (1 gating) | behav/behav | +5.436 dB | PASS |
| mod.sndr | binding | 0/6 pass (6 gating) | - | - | UNMET |
| mod.idd | binding | 0/6 pass (6 gating) | - | - | UNMET |
| mod.ripple | binding | 0/6 pass (6 gating) | - | - | UNMET |
| mod.area | binding | 0/1 pass (1 gating) | - | - | UNMET |
| mod.fs_spur | stretch | 0/1 pass (0 gating) | - | - | not built |
| mod.early_gain | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.gain | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.ugf | stretch | 0/6 pass (0 gating) | - | - | not built |
| opamp.pm | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.settle | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.slew | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.swing | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.cm_err | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.cmfb_pm | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.cmfb_ugf | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.noise | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.psrr | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.offset | binding | 0/2 pass (2 gating) | - | - | UNMET |
| opamp.idd | binding | 0/6 pass (6 gating) | - | - | UNMET |
| opamp.area | binding | 0/1 pass (1 gating) | - | - | UNMET |
| bsw.ron_spread | stretch | 0/6 pass (0 gating) | - | - | not built |
| bsw.thd | stretch | 0/6 pass (0 gating) | - | - | not built |
| bsw.ron | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bsw.oxide | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bsw.idd | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bsw.area | binding | 0/1 pass (1 gating) | - | - | UNMET |
| clkgen.width | binding | 0/6 pass (6 gating) | - | - | UNMET |
| clkgen.gap | binding | 0/10 pass (6 gating) | - | - | UNMET |
| clkgen.skew | binding | 0/6 pass (6 gating) | - | - | UNMET |
| clkgen.edge | binding | 0/6 pass (6 gating) | - | - | UNMET |
| clkgen.order | binding | 0/6 pass (6 gating) | - | - | UNMET |
| clkgen.startup | binding | 0/6 pass (6 gating) | - | - | UNMET |
| clkgen.idd | binding | 0/6 pass (6 gating) | - | - | UNMET |
| clkgen.area | binding | 0/1 pass (1 gating) | - | - | UNMET |
| pathnet.cap_match | binding | 0/2 pass (2 gating) | - | - | UNMET |
| pathnet.idd | binding | 0/6 pass (6 gating) | - | - | UNMET |
| pathnet.area | binding | 0/1 pass (1 gating) | - | - | UNMET |
| bias.accuracy | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bias.vcm_err | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bias.startup | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bias.psrr | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bias.idd | binding | 0/6 pass (6 gating) | - | - | UNMET |
| bias.area | binding | 0/1 pass (1 gating) | - | - | UNMET |

Unmet list, binding figures not met (spec/unmet.md):
- comp.tres ss rcx: 0.805 ns on the R+C netlist (hrhc extraction, 164 fF in its 336 capacitors, each net's coupling counted once) against 0.398 ns on the schematic (full sign-off, this netlist): the extracted capacitance and the RC of the slow corner double the time to resolve 1 mV; tt rcx reads 0.562 ns (10 % margin); 1.033 ns while the R+C netlists counted each net's coupling twice (the sign-off of commit 2e8b37c) -- now: ss/rcx UNMET
- mod.sndr * *: block not built: the transistor-level modulator needs its op-amp, clock generator, path network, input switch and bias cell -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- mod.idd * *: block not built: the transistor-level modulator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- mod.ripple * *: block not built: the transistor-level modulator (and the bias cell that sets its references) -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- mod.area * *: block not built: the layout of the whole modulator -- now: tt/rcx UNMET
- mod.early_gain * *: block not built: the transistor-level modulator and its early-phase bench -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- ref.early_gain behav behav: early less nominal SNDR -0.80 dB at Tcomp 0.95 Ts/K = 1.1875 ns (early 46.56 dB, nominal 47.36 dB, means of bins 17 19 23; limit 3 dB), on the model with the op-amp of the hand analysis (tau = T1/10 = 125 ps, a0 1e5, the DAC gated by the decision): at the row's point, fixed before the sweep, nominal is ahead on the row's bins although its op-amp has only 62.5 ps (0.5 tau) to settle each decision's charge. Over the regime Ts/2K < Tcomp <= Ts/K the full form (hand analysis, Sec. 11) has nominal ahead at every point up to 0.875 Ts/K on both sets of bins; above it early wins at 0.9, 0.925 and 0.975 Ts/K on bins 17 19 23 (by 3 dB or more at 0.9 Ts/K: 3.50 dB) and at 0.9, 0.95 and 0.975 Ts/K on bins 29 31 37 (by 3 dB or more at 0.9 and 0.975 Ts/K; which points clear 3 dB moves by the cross-check's 0.3 dB), so use case 3's early-phase gain shows in this model only within about one op-amp time constant of Ts/K, and not at the row's point -- now: behav/behav UNMET
- opamp.gain * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.pm * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.settle * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.slew * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.swing * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.cm_err * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.cmfb_pm * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.cmfb_ugf * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.noise * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.psrr * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.offset * *: block not built: the integrator op-amp with CMFB -- now: tt/rcx UNMET, tt/sch UNMET
- opamp.idd * *: block not built: the integrator op-amp with CMFB -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- opamp.area * *: block not built: the integrator op-amp with CMFB -- now: tt/rcx UNMET
- bsw.ron * *: block not built: the bootstrapped input switch -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bsw.oxide * *: block not built: the bootstrapped input switch -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bsw.idd * *: block not built: the bootstrapped input switch -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bsw.area * *: block not built: the bootstrapped input switch -- now: tt/rcx UNMET
- clkgen.width * *: block not built: the 8-phase clock generator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- clkgen.gap * *: block not built: the 8-phase clock generator -- now: ff/rcx UNMET, ff/sch UNMET, fs/rcx not built (stretch), fs/sch not built (stretch), sf/rcx not built (stretch), sf/sch not built (stretch), ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- clkgen.skew * *: block not built: the 8-phase clock generator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- clkgen.edge * *: block not built: the 8-phase clock generator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- clkgen.order * *: block not built: the 8-phase clock generator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- clkgen.startup * *: block not built: the 8-phase clock generator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- clkgen.idd * *: block not built: the 8-phase clock generator -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- clkgen.area * *: block not built: the 8-phase clock generator -- now: tt/rcx UNMET
- pathnet.cap_match * *: block not built: the path network -- now: tt/rcx UNMET, tt/sch UNMET
- pathnet.idd * *: block not built: the path network -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- pathnet.area * *: block not built: the path network -- now: tt/rcx UNMET
- bias.accuracy * *: block not built: the bias cell -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bias.vcm_err * *: block not built: the bias cell -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bias.startup * *: block not built: the bias cell -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bias.psrr * *: block not built: the bias cell -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bias.idd * *: block not built: the bias cell -- now: ff/rcx UNMET, ff/sch UNMET, ss/rcx UNMET, ss/sch UNMET, tt/rcx UNMET, tt/sch UNMET
- bias.area * *: block not built: the bias cell -- now: tt/rcx UNMET
Unmet list, items of the specification not built (42, spec/unmet.md; spec/coverage.md says where each is to be built):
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
- p2.k16: not built: the transistor-level K=16 option
- p2.decimator: not built: the on-tile adder and decimator
- p2.tile: not built: the top-level tile with analog pads
- p2.mc200: not built: make mc with 200 Monte Carlo samples
- design.fd_1v8: not built: the fully differential 1.8 V signal path with its one shared integrator op-amp (the comparator is differential at 1.8 V; the op-amp and the path network are not built)
- ci.miss_fails: not built: nothing records a release yet; once one is cut, a listed binding line must stop passing CI (today a miss not in the unmet list fails CI, a listed one reads UNMET)
- ci.lvs_no_black_box: not built: no check or planted fault shows that LVS black-boxes none of the project's own cells (the comparator's only subcells are the kit generator's devices)
Unmet list, planted faults not caught (1, spec/unmet.md; each stays in make test as a listed miss):
- comparator_fault16_spec: the hold latch's overwrite devices M19/M20 cut from W 4 to 1 um: the push-pull pair M25/M26 still writes every decision, so comp.lost reads 0 of 30 at tt on the schematic as the design does; the copy with M25/M26 cut as well (fault 18 of the comparator's faults.md) is caught

| cell | gate | status | detail |
|---|---|---|---|
| comparator | drc_klayout | PASS | 0 errors |
| comparator | drc_magic | PASS | 0 errors |
| comparator | lvs | PASS | Circuits match uniquely, no property errors, ports in the same order |
| comparator | rcx_hrhc | PASS | ngspice(hrhc): 2 device kinds with the schematic's W, 226 R (53166 ohm), 336 C (163.6 fF), all 14 signal nets loaded, each net's C within 1 % of the capacitance-only extraction (largest off: tail +0.000 %) |
| comparator | rcx_lrlc | PASS | ngspice(lrlc): 2 device kinds with the schematic's W, 226 R (29040 ohm), 336 C (121.0 fF), all 14 signal nets loaded, each net's C within 1 % of the capacitance-only extraction (largest off: inp -0.001 %) |
| comparator | rcx_nom | PASS | ngspice(): 2 device kinds with the schematic's W, 226 R (39852 ohm), 336 C (131.8 fF), all 14 signal nets loaded, each net's C within 1 % of the capacitance-only extraction (largest off: dn +0.000 %) |

## Figures

Every figure of every run of the full sign-off, as the bench printed it; `form` short is the bench's short form, which CI runs at the ci corners; `deck` the digest of the run's deck (deck.md5). CI's figures must equal these: to the last printed digit where its deck is the same, within the row's cross-check tolerance where it is not.

| block | bench | row | corner | view | form | tier | value | deck | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| comparator | tb_comparator_offset | comp.offset | tt | rcx | short | ci | 17.6125 | 9ff97c1f14fe19a5a45a6fb285af8867 | 46.8 |
| comparator | tb_comparator_offset | comp.offset | tt | sch | short | ci | 9.23327 | 0e96a1bc66793ae1a3bc8664fbf465d7 | 28.6 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | rcx | short | ci | 17.8141 | 7eab851f707da922f84b41295b5d93dc | 65.3 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | sch | short | ci | 8.97268 | e72cf92c8fef41b60e84f9b9abd84393 | 33.5 |
| comparator | tb_comparator_idd | comp.idd | ff | rcx | full | ci | 37.2742 | 7be93f10b4d3075913200dc04f639b27 | 35.9 |
| comparator | tb_comparator_idd | comp.idd | ff | sch | full | ci | 24.3293 | 143c221485858fc1cc45611436f79ef3 | 18.8 |
| comparator | tb_comparator_idd | comp.idd | ff_n40C_1v89 | rcx | full | full | 37.2401 | 528b2a055dea6156abdfa08fe6df9275 | 40.1 |
| comparator | tb_comparator_idd | comp.idd | ff_n40C_1v89 | sch | full | full | 24.1268 | 763a57d5ab2c66922dfdf8ffec81722e | 18.5 |
| comparator | tb_comparator_idd | comp.idd | ff_rcnom | rcx | full | full | 38.6967 | 1d2895cfd87895a3047eed2827afe6fe | 39.1 |
| comparator | tb_comparator_idd | comp.idd | fs | rcx | full | full | 39.6097 | 9474df557a4eebebf2da072bbad242bf | 38.3 |
| comparator | tb_comparator_idd | comp.idd | fs | sch | full | full | 25.6784 | 0af48917432fe977116b560fab4c3f71 | 16.1 |
| comparator | tb_comparator_idd | comp.idd | sf | rcx | full | full | 37.2123 | 50f513c0107a8dfdf0f035f801b07dbe | 37.9 |
| comparator | tb_comparator_idd | comp.idd | sf | sch | full | full | 23.1933 | c69b9a2bc07f5d1654cdc53758648270 | 16.3 |
| comparator | tb_comparator_idd | comp.idd | ss | rcx | full | ci | 41.981 | 9787102864a2121955abd7c3fedf5f51 | 36.0 |
| comparator | tb_comparator_idd | comp.idd | ss | sch | full | ci | 24.7545 | 66c2d2fd77b9d04d94f23db18b0ca5b0 | 19.2 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v71 | rcx | full | full | 42.6214 | 0b25280e18dcfd5cfb9d70ccc415ff37 | 36.2 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v71 | sch | full | full | 25.4168 | 7a126f5c5c01f5df03d60c93124060a2 | 20.2 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v89 | rcx | full | full | 47.0257 | d4977039e27aec71fce59edf63b3afdb | 36.3 |
| comparator | tb_comparator_idd | comp.idd | ss_125C_1v89 | sch | full | full | 27.7412 | bcf8c322734b54158e6bfd77303074b7 | 18.4 |
| comparator | tb_comparator_idd | comp.idd | ss_rcnom | rcx | full | full | 38.4796 | d819209f39dffa47f2e324a8a5269c73 | 39.6 |
| comparator | tb_comparator_idd | comp.idd | tt | rcx | full | ci | 38.5045 | 1d3a23d4d05bda681c01784831c44362 | 36.4 |
| comparator | tb_comparator_idd | comp.idd | tt | sch | full | ci | 24.5116 | 320a0beea2304b93da115a8c822d0cb0 | 18.0 |
| comparator | tb_comparator_idd_xc | comp.idd | tt | rcx | full | ci | 38.4642 | 4ee67f4b6d8d9e8fe44b31cace3fa5cc | 15.0 |
| comparator | tb_comparator_idd_xc | comp.idd | tt | sch | full | ci | 24.5576 | 32cf9afb1c3e3c951dd754c4baa2f2e7 | 10.3 |
| comparator | tb_comparator_kick | comp.kickvth | ff | rcx | full | ci | 0 | 13aca7d7de9e2314625b9a8a964a931f | 37.7 |
| comparator | tb_comparator_kick | comp.kick | ff | rcx | full | ci | 2.4819 | 13aca7d7de9e2314625b9a8a964a931f | 37.7 |
| comparator | tb_comparator_kick | comp.kickvth | ff | sch | full | ci | 0 | 8bc61e0c074e3a0b5e5e1f0a7f858677 | 16.0 |
| comparator | tb_comparator_kick | comp.kick | ff | sch | full | ci | 2.83209 | 8bc61e0c074e3a0b5e5e1f0a7f858677 | 16.0 |
| comparator | tb_comparator_kick | comp.kickvth | ss | rcx | full | ci | 0 | f187bab382a3124fcea18f92c8cbcb30 | 37.2 |
| comparator | tb_comparator_kick | comp.kick | ss | rcx | full | ci | 2.58846 | f187bab382a3124fcea18f92c8cbcb30 | 37.2 |
| comparator | tb_comparator_kick | comp.kickvth | ss | sch | full | ci | 0 | 71311f66ed69e6b3aaf308c8777fa7f6 | 15.6 |
| comparator | tb_comparator_kick | comp.kick | ss | sch | full | ci | 2.71296 | 71311f66ed69e6b3aaf308c8777fa7f6 | 15.6 |
| comparator | tb_comparator_kick | comp.kickvth | tt | rcx | full | ci | 0.05 | ece3ff6a582de91453399eb70b0f36b5 | 42.1 |
| comparator | tb_comparator_kick | comp.kick | tt | rcx | full | ci | 2.53907 | ece3ff6a582de91453399eb70b0f36b5 | 42.1 |
| comparator | tb_comparator_kick | comp.kickvth | tt | sch | full | ci | 0.025 | f56886e9daa62f736a3db66254142bd8 | 15.6 |
| comparator | tb_comparator_kick | comp.kick | tt | sch | full | ci | 2.78845 | f56886e9daa62f736a3db66254142bd8 | 15.6 |
| comparator | tb_comparator_kick_xc | comp.kick | tt | rcx | full | ci | 2.54186 | 34db236098c2f49cf6f276f905fc37a0 | 38.0 |
| comparator | tb_comparator_kick_xc | comp.kickvth | tt | rcx | full | ci | 0.0292969 | 34db236098c2f49cf6f276f905fc37a0 | 38.0 |
| comparator | tb_comparator_kick_xc | comp.kick | tt | sch | full | ci | 2.79106 | 25640e7ec8bff6d352d5edc4ac055305 | 17.9 |
| comparator | tb_comparator_kick_xc | comp.kickvth | tt | sch | full | ci | 0 | 25640e7ec8bff6d352d5edc4ac055305 | 17.9 |
| comparator | tb_comparator_lost | comp.lost | ff | rcx | full | ci | 0 | e52f84c50e593e19a5fa95d05f716773 | 50.2 |
| comparator | tb_comparator_lost | comp.lost | ff | sch | full | ci | 0 | b6aafd199e280288e1b44a5dd1452971 | 25.9 |
| comparator | tb_comparator_lost | comp.lost | ff_n40C_1v89 | rcx | full | full | 0 | 9c74a6cfcd6053a420405fbd07925282 | 54.1 |
| comparator | tb_comparator_lost | comp.lost | ff_n40C_1v89 | sch | full | full | 0 | e51c2d07ecca2676c80059c5b197b9fa | 22.4 |
| comparator | tb_comparator_lost | comp.lost | fs_n40C_1v71 | rcx | full | full | 0 | 29526c5cdc2b949a920907bedf3e7436 | 47.9 |
| comparator | tb_comparator_lost | comp.lost | fs_n40C_1v71 | sch | full | full | 0 | 5707b6b96afcbcff5c1419c508aafe5a | 21.1 |
| comparator | tb_comparator_lost | comp.lost | ss | rcx | full | ci | 0 | b0475f3309b7b77ab70d6fc46cdad3ee | 50.6 |
| comparator | tb_comparator_lost | comp.lost | ss | sch | full | ci | 0 | 30fc8240b2f41765a601003af4012c8d | 26.6 |
| comparator | tb_comparator_lost | comp.lost | ss_125C_1v71 | rcx | full | full | 0 | 6cb64bbb0e2ffce5b6eec056e55f31eb | 46.5 |
| comparator | tb_comparator_lost | comp.lost | ss_125C_1v71 | sch | full | full | 0 | 813f469705a789bd2ffae751da3c2979 | 24.7 |
| comparator | tb_comparator_lost | comp.lost | ss_n40C_1v71 | rcx | full | full | 0 | dab5d6bdd3c0b985836b67b549c978d9 | 50.8 |
| comparator | tb_comparator_lost | comp.lost | ss_n40C_1v71 | sch | full | full | 0 | 24c52adfeccad7af81f127db1e818970 | 28.2 |
| comparator | tb_comparator_lost | comp.lost | tt | rcx | full | ci | 0 | d87c5670d9fbfca1295407356cca5a1e | 51.6 |
| comparator | tb_comparator_lost | comp.lost | tt | sch | full | ci | 0 | 0a8d2338efb64b38c1bb377f85676d09 | 22.1 |
| comparator | tb_comparator_lost_xc | comp.lost | tt | rcx | full | ci | 0 | a2d0367d2647e80a39ce76a9cf9cbe33 | 34.2 |
| comparator | tb_comparator_lost_xc | comp.lost | tt | sch | full | ci | 0 | e963a48a1a972a6e3239a0ec46d3f17a | 16.5 |
| comparator | tb_comparator_offset | comp.offset | tt | rcx | full | ci | 14.2914 | da304ca4c91c5716099f6a7e02cc70cd | 85.7 |
| comparator | tb_comparator_offset | comp.offset | tt | sch | full | ci | 9.80637 | be1c22844c91c788fb407d61a40e6722 | 48.8 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | rcx | full | ci | 14.3092 | bba8ef37a6aaf34dbdbe654ab1098d87 | 101.1 |
| comparator | tb_comparator_offset_xc | comp.offset | tt | sch | full | ci | 9.81338 | 509c508375b9ef7bce7f21c16b576d96 | 56.4 |
| comparator | tb_comparator_tres | comp.tres | ff | rcx | full | ci | 0.434553 | 57b474f130cd110efe63d29a41bc24d4 | 57.3 |
| comparator | tb_comparator_tres | comp.tres | ff | sch | full | ci | 0.266242 | 4706d74325ad77f66c2da164ab8d3565 | 27.2 |
| comparator | tb_comparator_tres | comp.tres | ff_n40C_1v89 | rcx | full | full | 0.426201 | b70beda5be057a8f895dafb391bd66da | 84.6 |
| comparator | tb_comparator_tres | comp.tres | ff_n40C_1v89 | sch | full | full | 0.259902 | ee0cbd76ddaf83d28d92518ec57d0bf0 | 30.3 |
| comparator | tb_comparator_tres | comp.tres | ff_rcnom | rcx | full | full | 0.466876 | a4a06c82bad556375cf69581cddfb724 | 60.3 |
| comparator | tb_comparator_tres | comp.tres | fs | rcx | full | full | 0.653698 | 1663d513bda018d25ccf40824a2ed366 | 70.1 |
| comparator | tb_comparator_tres | comp.tres | fs | sch | full | full | 0.369841 | 200c2405ce0a420dcd613ba7d9390bec | 28.2 |
| comparator | tb_comparator_tres | comp.tres | fs_n40C_1v71 | rcx | full | full | 0.975799 | b56671c143e26c20adb396dc25964a56 | 56.9 |
| comparator | tb_comparator_tres | comp.tres | fs_n40C_1v71 | sch | full | full | 0.456292 | af8acbb8d10190a72b50a23c4d9da58f | 24.2 |
| comparator | tb_comparator_tres | comp.tres | sf | rcx | full | full | 0.521698 | 5e354ef2adee3f84bf4e5dfd07c4513c | 63.6 |
| comparator | tb_comparator_tres | comp.tres | sf | sch | full | full | 0.297508 | a65dcdddbb232eba826c8f8654c6c6ed | 24.4 |
| comparator | tb_comparator_tres | comp.tres | ss | rcx | full | ci | 0.804822 | 859bb46139ffeb93816be9b3acde52e4 | 55.5 |
| comparator | tb_comparator_tres | comp.tres | ss | sch | full | ci | 0.397743 | bfd09238478708a32e25e01328634fb5 | 27.5 |
| comparator | tb_comparator_tres | comp.tres | ss_125C_1v71 | rcx | full | full | 0.772516 | fe90f7be39b42ef6b58072bb99a8774d | 51.8 |
| comparator | tb_comparator_tres | - | ss_125C_1v71 | sch | full | full | no figure | 24fc8e590b984cb01ffafec3088d85de | 33.0 |
| comparator | tb_comparator_tres | comp.tres | ss_n40C_1v71 | rcx | full | full | 1.04804 | 966fd32312005eb05b280d1233ec701b | 52.3 |
| comparator | tb_comparator_tres | comp.tres | ss_n40C_1v71 | sch | full | full | 0.494832 | cbadbbce78c650422bc5b4df6c43f85c | 27.6 |
| comparator | tb_comparator_tres | comp.tres | ss_rcnom | rcx | full | full | 0.698191 | ad71b4d21b5895b0291ed304b56145bc | 66.1 |
| comparator | tb_comparator_tres | comp.tres | tt | rcx | full | ci | 0.56212 | a61b02aef27ae692257c64c294b66be6 | 64.8 |
| comparator | tb_comparator_tres | comp.tres | tt | sch | full | ci | 0.321684 | c237573c3d80bbbd9fdf70ab05b19aff | 25.9 |
| comparator | tb_comparator_tres_xc | comp.tres | tt | rcx | full | ci | 0.57703 | 42ce75aaa3d4edad7a5b5503fb25bb43 | 38.9 |
| comparator | tb_comparator_tres_xc | comp.tres | tt | sch | full | ci | 0.33149 | bc4c58b4fc21e96d965b63cb9f509d51 | 16.6 |
| reference | tb_ref_budget_all | ref.bud_all | behav | behav | short | ci | 55.6914 | 360422dd5c4ef9fd4aa4a12b9762e239 | 61.1 |
| reference | tb_ref_budget_all_xc | ref.bud_all | behav | behav | short | ci | 55.7045 | a19724ca147788899bcbf792ae60d9a5 | 0.6 |
| reference | tb_ref_budget_capmis | ref.bud_capmis | behav | behav | short | ci | -0.941131 | 0ba80555dcbde3a36079c4b5258a0ce9 | 32.2 |
| reference | tb_ref_budget_capmis | ref.bud_capmis_stress | behav | behav | short | ci | 5.95379 | 0ba80555dcbde3a36079c4b5258a0ce9 | 32.2 |
| reference | tb_ref_budget_capmis_xc | ref.bud_capmis | behav | behav | short | ci | -0.688695 | 6461c745272c67d737913d93331d3541 | 0.7 |
| reference | tb_ref_budget_capmis_xc | ref.bud_capmis_stress | behav | behav | short | ci | 6.23134 | 6461c745272c67d737913d93331d3541 | 0.7 |
| reference | tb_ref_budget_gain | ref.bud_gain | behav | behav | short | ci | -0.229734 | 215e9a1d22c852716f541fe6f8c14cbd | 52.0 |
| reference | tb_ref_budget_gain | ref.bud_gain_stress | behav | behav | short | ci | 5.15409 | 215e9a1d22c852716f541fe6f8c14cbd | 52.0 |
| reference | tb_ref_budget_gain_xc | ref.bud_gain | behav | behav | short | ci | 0.140803 | b3b29343620473e4cf26c03910369eb3 | 0.8 |
| reference | tb_ref_budget_gain_xc | ref.bud_gain_stress | behav | behav | short | ci | 5.32225 | b3b29343620473e4cf26c03910369eb3 | 0.8 |
| reference | tb_ref_budget_hys | ref.bud_hys | behav | behav | short | ci | 0.679981 | 06f0026d6e1db5f57708f8b0de68ebe4 | 61.5 |
| reference | tb_ref_budget_hys | ref.bud_hys_stress | behav | behav | short | ci | 7.61996 | 06f0026d6e1db5f57708f8b0de68ebe4 | 61.5 |
| reference | tb_ref_budget_hys_xc | ref.bud_hys | behav | behav | short | ci | 0.900268 | 056784f4f20f98cdecccdaf3e9b479d4 | 0.8 |
| reference | tb_ref_budget_hys_xc | ref.bud_hys_stress | behav | behav | short | ci | 8.17635 | 056784f4f20f98cdecccdaf3e9b479d4 | 0.8 |
| reference | tb_ref_budget_ktc | ref.bud_ktc | behav | behav | short | ci | 0.380849 | e008ee629830e008fed52e4d0d79fd91 | 59.6 |
| reference | tb_ref_budget_ktc | ref.bud_ktc_stress | behav | behav | short | ci | 3.76029 | e008ee629830e008fed52e4d0d79fd91 | 59.6 |
| reference | tb_ref_budget_ktc_xc | ref.bud_ktc | behav | behav | short | ci | 0.688871 | be493eb0e9a80213fde88b1ce9eb5109 | 0.9 |
| reference | tb_ref_budget_ktc_xc | ref.bud_ktc_stress | behav | behav | short | ci | 4.38794 | be493eb0e9a80213fde88b1ce9eb5109 | 0.9 |
| reference | tb_ref_budget_mem | ref.bud_mem | behav | behav | short | ci | -0.234099 | 3485465ddcdad6c11b183d8705f85696 | 87.3 |
| reference | tb_ref_budget_mem | ref.bud_mem_stress | behav | behav | short | ci | 8.72925 | 3485465ddcdad6c11b183d8705f85696 | 87.3 |
| reference | tb_ref_budget_mem_xc | ref.bud_mem | behav | behav | short | ci | 0.199351 | 6428ff4fd202ad273080ff3c9fa58f4a | 1.0 |
| reference | tb_ref_budget_mem_xc | ref.bud_mem_stress | behav | behav | short | ci | 9.36702 | 6428ff4fd202ad273080ff3c9fa58f4a | 1.0 |
| reference | tb_ref_budget_offset | ref.bud_offset | behav | behav | short | ci | -0.937805 | 8e0c826dbc77a806674bae6a2a341a20 | 67.2 |
| reference | tb_ref_budget_offset | ref.bud_offset_stress | behav | behav | short | ci | 7.69739 | 8e0c826dbc77a806674bae6a2a341a20 | 67.2 |
| reference | tb_ref_budget_offset_xc | ref.bud_offset | behav | behav | short | ci | -0.628847 | ea6d488cc115b2ac953027d0af73148e | 1.0 |
| reference | tb_ref_budget_offset_xc | ref.bud_offset_stress | behav | behav | short | ci | 8.29369 | ea6d488cc115b2ac953027d0af73148e | 1.0 |
| reference | tb_ref_budget_ripple | ref.bud_ripple | behav | behav | short | ci | 50.5657 | 00b59bc5f8acbb2c20da3ec167c4340e | 68.6 |
| reference | tb_ref_budget_ripple | ref.bud_ripple_stress | behav | behav | short | ci | 22.824 | 00b59bc5f8acbb2c20da3ec167c4340e | 68.6 |
| reference | tb_ref_budget_ripple_xc | ref.bud_ripple | behav | behav | short | ci | 50.555 | 74bf4a04aba3ecfb1a1bd04e1ee03e22 | 1.0 |
| reference | tb_ref_budget_ripple_xc | ref.bud_ripple_stress | behav | behav | short | ci | 22.8305 | 74bf4a04aba3ecfb1a1bd04e1ee03e22 | 1.0 |
| reference | tb_ref_budget_skew | ref.bud_skew | behav | behav | short | ci | 0.00889471 | 118f4de520cafbf14c29f7d67dd3d900 | 66.9 |
| reference | tb_ref_budget_skew | ref.bud_skew_stress | behav | behav | short | ci | 7.80465 | 118f4de520cafbf14c29f7d67dd3d900 | 66.9 |
| reference | tb_ref_budget_skew_xc | ref.bud_skew | behav | behav | short | ci | -0.187597 | 1ab2f208a53e7ddbf3e380535fcf7822 | 0.9 |
| reference | tb_ref_budget_skew_xc | ref.bud_skew_stress | behav | behav | short | ci | 7.28281 | 1ab2f208a53e7ddbf3e380535fcf7822 | 0.9 |
| reference | tb_ref_budget_slew | ref.bud_slew | behav | behav | short | ci | -0.384207 | 8ae3bcbf7d5d72bed8e369960ac34356 | 176.5 |
| reference | tb_ref_budget_slew | ref.bud_slew_stress | behav | behav | short | ci | 5.87652 | 8ae3bcbf7d5d72bed8e369960ac34356 | 176.5 |
| reference | tb_ref_budget_slew_xc | ref.bud_slew | behav | behav | short | ci | -0.196384 | bddf7e02f2e92bed02a4cbe47fbe3f61 | 2.6 |
| reference | tb_ref_budget_slew_xc | ref.bud_slew_stress | behav | behav | short | ci | 5.71741 | bddf7e02f2e92bed02a4cbe47fbe3f61 | 2.6 |
| reference | tb_ref_budget_tau | ref.bud_tau | behav | behav | short | ci | -0.124814 | 3e029c0615067b74aea151bdba16c69c | 59.4 |
| reference | tb_ref_budget_tau | ref.bud_tau_stress | behav | behav | short | ci | 9.54995 | 3e029c0615067b74aea151bdba16c69c | 59.4 |
| reference | tb_ref_budget_tau_xc | ref.bud_tau | behav | behav | short | ci | -0.090646 | 59e72e37d5f447919143468a946f8d71 | 0.9 |
| reference | tb_ref_budget_tau_xc | ref.bud_tau_stress | behav | behav | short | ci | 9.71837 | 59e72e37d5f447919143468a946f8d71 | 0.9 |
| reference | tb_ref_delay | ref.delay_drop | behav | behav | short | ci | 18.9596 | 390d58e4766ba83ca3781c1eee9ea13c | 119.2 |
| reference | tb_ref_delay_xc | ref.delay_drop | behav | behav | short | ci | 19.1118 | e83ca0112f65855b36a6c902e39fa973 | 1.7 |
| reference | tb_ref_early | ref.early_gain | behav | behav | short | ci | -0.799624 | f61d4a1b40e39060ed0ff352ea8640d6 | 109.9 |
| reference | tb_ref_early_xc | ref.early_gain | behav | behav | short | ci | -0.603129 | 43ae4dfa56138efac5e8c002ce5da073 | 1.7 |
| reference | tb_ref_budget_all | ref.bud_all | behav | behav | full | ci | 55.4363 | fbb9d5606afc10850adad6012e70bef1 | 358.9 |
| reference | tb_ref_budget_all_xc | ref.bud_all | behav | behav | full | ci | 55.734 | 176510236c05c1fbe25b24317bbec451 | 3.3 |
| reference | tb_ref_budget_capmis | ref.bud_capmis | behav | behav | full | ci | -1.13043 | 44f6ad4ec46eb0fa16279c4e09495bd0 | 222.6 |
| reference | tb_ref_budget_capmis | ref.bud_capmis_stress | behav | behav | full | ci | 6.03542 | 44f6ad4ec46eb0fa16279c4e09495bd0 | 222.6 |
| reference | tb_ref_budget_capmis_xc | ref.bud_capmis | behav | behav | full | ci | -1.25229 | b7aa64944c1d55f92a9a12e6b580cc12 | 3.8 |
| reference | tb_ref_budget_capmis_xc | ref.bud_capmis_stress | behav | behav | full | ci | 5.88201 | b7aa64944c1d55f92a9a12e6b580cc12 | 3.8 |
| reference | tb_ref_budget_gain | ref.bud_gain | behav | behav | full | ci | 0.37187 | a795d741f4ad4f5b20de1d904a3d1c05 | 490.8 |
| reference | tb_ref_budget_gain | ref.bud_gain_stress | behav | behav | full | ci | 4.09226 | a795d741f4ad4f5b20de1d904a3d1c05 | 490.8 |
| reference | tb_ref_budget_gain_xc | ref.bud_gain | behav | behav | full | ci | 0.570805 | 826681239eba28bc874caef2af48948b | 6.4 |
| reference | tb_ref_budget_gain_xc | ref.bud_gain_stress | behav | behav | full | ci | 4.18965 | 826681239eba28bc874caef2af48948b | 6.4 |
| reference | tb_ref_budget_hys | ref.bud_hys | behav | behav | full | ci | -0.0590033 | 9b644b4b6d367d3aa2a080da446f18cd | 564.9 |
| reference | tb_ref_budget_hys | ref.bud_hys_stress | behav | behav | full | ci | 6.59658 | 9b644b4b6d367d3aa2a080da446f18cd | 564.9 |
| reference | tb_ref_budget_hys_xc | ref.bud_hys | behav | behav | full | ci | -0.0831757 | e98914f27ac802c18bd8837b42dd2cfa | 6.4 |
| reference | tb_ref_budget_hys_xc | ref.bud_hys_stress | behav | behav | full | ci | 6.51215 | e98914f27ac802c18bd8837b42dd2cfa | 6.4 |
| reference | tb_ref_budget_ktc | ref.bud_ktc | behav | behav | full | ci | 0.237974 | 367883d77cec4051c1c9b155ffb9facd | 578.1 |
| reference | tb_ref_budget_ktc | ref.bud_ktc_stress | behav | behav | full | ci | 3.7497 | 367883d77cec4051c1c9b155ffb9facd | 578.1 |
| reference | tb_ref_budget_ktc_xc | ref.bud_ktc | behav | behav | full | ci | 0.325333 | 26b7caa19f0b5584599961644b01b5f3 | 6.4 |
| reference | tb_ref_budget_ktc_xc | ref.bud_ktc_stress | behav | behav | full | ci | 3.87091 | 26b7caa19f0b5584599961644b01b5f3 | 6.4 |
| reference | tb_ref_budget_mem | ref.bud_mem | behav | behav | full | ci | -1.03938 | 35cbb950037e5e22cd261437a40c82b7 | 857.0 |
| reference | tb_ref_budget_mem | ref.bud_mem_stress | behav | behav | full | ci | 4.53423 | 35cbb950037e5e22cd261437a40c82b7 | 857.0 |
| reference | tb_ref_budget_mem_xc | ref.bud_mem | behav | behav | full | ci | -0.915788 | 91a4608624ac0271753a99ae3d208d53 | 7.9 |
| reference | tb_ref_budget_mem_xc | ref.bud_mem_stress | behav | behav | full | ci | 4.4049 | 91a4608624ac0271753a99ae3d208d53 | 7.9 |
| reference | tb_ref_budget_offset | ref.bud_offset | behav | behav | full | ci | -0.578317 | 64a242a6648e47df9c6146d1cddaa490 | 583.0 |
| reference | tb_ref_budget_offset | ref.bud_offset_stress | behav | behav | full | ci | 6.2717 | 64a242a6648e47df9c6146d1cddaa490 | 583.0 |
| reference | tb_ref_budget_offset_xc | ref.bud_offset | behav | behav | full | ci | -0.473211 | 0b7731c9b39253cb216f3093c33a7883 | 6.4 |
| reference | tb_ref_budget_offset_xc | ref.bud_offset_stress | behav | behav | full | ci | 6.36205 | 0b7731c9b39253cb216f3093c33a7883 | 6.4 |
| reference | tb_ref_budget_ripple | ref.bud_ripple | behav | behav | full | ci | 50.5552 | 3ed04ea80625aa82d9bf6fca45829e12 | 277.4 |
| reference | tb_ref_budget_ripple | ref.bud_ripple_stress | behav | behav | full | ci | 23.1061 | 3ed04ea80625aa82d9bf6fca45829e12 | 277.4 |
| reference | tb_ref_budget_ripple_xc | ref.bud_ripple | behav | behav | full | ci | 50.5511 | 98409234e11cbda5777a27b0e562c966 | 3.3 |
| reference | tb_ref_budget_ripple_xc | ref.bud_ripple_stress | behav | behav | full | ci | 23.0121 | 98409234e11cbda5777a27b0e562c966 | 3.3 |
| reference | tb_ref_budget_skew | ref.bud_skew | behav | behav | full | ci | -0.180346 | 15afe5c58848ab91877c7f528eff7cf5 | 476.5 |
| reference | tb_ref_budget_skew | ref.bud_skew_stress | behav | behav | full | ci | 7.67127 | 15afe5c58848ab91877c7f528eff7cf5 | 476.5 |
| reference | tb_ref_budget_skew_xc | ref.bud_skew | behav | behav | full | ci | -0.54239 | 734df101a7439888322d6e67bb57b683 | 6.5 |
| reference | tb_ref_budget_skew_xc | ref.bud_skew_stress | behav | behav | full | ci | 7.26661 | 734df101a7439888322d6e67bb57b683 | 6.5 |
| reference | tb_ref_budget_slew | ref.bud_slew | behav | behav | full | ci | -0.384207 | 1df03c7686a287ea4d513fff7d59e15c | 514.8 |
| reference | tb_ref_budget_slew | ref.bud_slew_stress | behav | behav | full | ci | 5.87652 | 1df03c7686a287ea4d513fff7d59e15c | 514.8 |
| reference | tb_ref_budget_slew_xc | ref.bud_slew | behav | behav | full | ci | -0.196384 | a3bf966353aff4f78a63fd781e7c7b84 | 6.7 |
| reference | tb_ref_budget_slew_xc | ref.bud_slew_stress | behav | behav | full | ci | 5.71741 | a3bf966353aff4f78a63fd781e7c7b84 | 6.7 |
| reference | tb_ref_budget_tau | ref.bud_tau | behav | behav | full | ci | 0.0419537 | 6f0d4c764827eaa6d665ecad34e506af | 494.1 |
| reference | tb_ref_budget_tau | ref.bud_tau_stress | behav | behav | full | ci | 5.5316 | 6f0d4c764827eaa6d665ecad34e506af | 494.1 |
| reference | tb_ref_budget_tau_xc | ref.bud_tau | behav | behav | full | ci | 0.200594 | 0eaf3dfe7bedcaf9518426f8cdcdd0f3 | 6.6 |
| reference | tb_ref_budget_tau_xc | ref.bud_tau_stress | behav | behav | full | ci | 5.83956 | 0eaf3dfe7bedcaf9518426f8cdcdd0f3 | 6.6 |
| reference | tb_ref_delay | ref.delay_drop | behav | behav | full | ci | 18.9596 | df8d5589f15900028acdb66d70ead3dd | 563.5 |
| reference | tb_ref_delay_xc | ref.delay_drop | behav | behav | full | ci | 19.1118 | 716fd1721583c9e0c9f62aa1b1b29dab | 7.4 |
| reference | tb_ref_early | ref.early_gain | behav | behav | full | ci | -0.799624 | b34c60646ec5b302a02893ba457cabd2 | 2769.8 |
| reference | tb_ref_early_xc | ref.early_gain | behav | behav | full | ci | -0.603129 | 9a6e095b6d74b268c172d52eac204f5f | 31.9 |
| reference | tb_ref_k16 | ref.snr_k16 | behav | behav | full | ci | 66.8992 | 24cc424b6f43bfb983252a5d090a8541 | 33.6 |
| reference | tb_ref_k16_xc | ref.snr_k16 | behav | behav | full | ci | 67.7864 | 26a503704c94e54fa2f8ed58c38b0470 | 0.6 |
| reference | tb_ref_snr | ref.snr_k8 | behav | behav | full | ci | 57.1473 | 1f454f17f9292ec1f15163815b2ca8df | 37.8 |
| reference | tb_ref_snr | ref.snr_k8_max | behav | behav | full | ci | 57.1473 | 1f454f17f9292ec1f15163815b2ca8df | 37.8 |
| reference | tb_ref_snr | ref.k8_minus_k4 | behav | behav | full | ci | 8.63451 | 1f454f17f9292ec1f15163815b2ca8df | 37.8 |
| reference | tb_ref_snr | ref.k8_minus_k4_max | behav | behav | full | ci | 8.63451 | 1f454f17f9292ec1f15163815b2ca8df | 37.8 |
| reference | tb_ref_snr_xc | ref.snr_k8 | behav | behav | full | ci | 57.3902 | ad680f678d70491b97e75135499ceb28 | 0.7 |
| reference | tb_ref_snr_xc | ref.snr_k8_max | behav | behav | full | ci | 57.3902 | ad680f678d70491b97e75135499ceb28 | 0.7 |
| reference | tb_ref_snr_xc | ref.k8_minus_k4 | behav | behav | full | ci | 8.85095 | ad680f678d70491b97e75135499ceb28 | 0.7 |
| reference | tb_ref_snr_xc | ref.k8_minus_k4_max | behav | behav | full | ci | 8.85095 | ad680f678d70491b97e75135499ceb28 | 0.7 |
| reference | tb_ref_vint | ref.vint_swing | behav | behav | full | ci | 0.876859 | ee267469e1cf1407093a650a6eeb22eb | 17.6 |
| reference | tb_ref_vint_xc | ref.vint_swing | behav | behav | full | ci | 0.84381 | acc33ee6f817a40741667953ff6fc62d | 0.3 |

## Short forms against full forms

The figure CI gates (the short form) beside the full form's, same row, corner and view; each is held to the same limit.

| bench | row | corner | view | short | full | short - full |
|---|---|---|---|---|---|---|
| tb_comparator_offset | comp.offset | tt | rcx | 17.6125 | 14.2914 | +3.321 (+23.2 %) |
| tb_comparator_offset | comp.offset | tt | sch | 9.23327 | 9.80637 | -0.5731 (-5.8 %) |
| tb_comparator_offset_xc | comp.offset | tt | rcx | 17.8141 | 14.3092 | +3.505 (+24.5 %) |
| tb_comparator_offset_xc | comp.offset | tt | sch | 8.97268 | 9.81338 | -0.8407 (-8.6 %) |
| tb_ref_budget_all | ref.bud_all | behav | behav | 55.6914 | 55.4363 | +0.2551 (+0.5 %) |
| tb_ref_budget_all_xc | ref.bud_all | behav | behav | 55.7045 | 55.734 | -0.0295 (-0.1 %) |
| tb_ref_budget_capmis | ref.bud_capmis | behav | behav | -0.941131 | -1.13043 | +0.1893 (+16.7 %) |
| tb_ref_budget_capmis | ref.bud_capmis_stress | behav | behav | 5.95379 | 6.03542 | -0.08163 (-1.4 %) |
| tb_ref_budget_capmis_xc | ref.bud_capmis | behav | behav | -0.688695 | -1.25229 | +0.5636 (+45.0 %) |
| tb_ref_budget_capmis_xc | ref.bud_capmis_stress | behav | behav | 6.23134 | 5.88201 | +0.3493 (+5.9 %) |
| tb_ref_budget_gain | ref.bud_gain | behav | behav | -0.229734 | 0.37187 | -0.6016 (-161.8 %) |
| tb_ref_budget_gain | ref.bud_gain_stress | behav | behav | 5.15409 | 4.09226 | +1.062 (+25.9 %) |
| tb_ref_budget_gain_xc | ref.bud_gain | behav | behav | 0.140803 | 0.570805 | -0.43 (-75.3 %) |
| tb_ref_budget_gain_xc | ref.bud_gain_stress | behav | behav | 5.32225 | 4.18965 | +1.133 (+27.0 %) |
| tb_ref_budget_hys | ref.bud_hys | behav | behav | 0.679981 | -0.0590033 | +0.739 (+1252.4 %) |
| tb_ref_budget_hys | ref.bud_hys_stress | behav | behav | 7.61996 | 6.59658 | +1.023 (+15.5 %) |
| tb_ref_budget_hys_xc | ref.bud_hys | behav | behav | 0.900268 | -0.0831757 | +0.9834 (+1182.4 %) |
| tb_ref_budget_hys_xc | ref.bud_hys_stress | behav | behav | 8.17635 | 6.51215 | +1.664 (+25.6 %) |
| tb_ref_budget_ktc | ref.bud_ktc | behav | behav | 0.380849 | 0.237974 | +0.1429 (+60.0 %) |
| tb_ref_budget_ktc | ref.bud_ktc_stress | behav | behav | 3.76029 | 3.7497 | +0.01059 (+0.3 %) |
| tb_ref_budget_ktc_xc | ref.bud_ktc | behav | behav | 0.688871 | 0.325333 | +0.3635 (+111.7 %) |
| tb_ref_budget_ktc_xc | ref.bud_ktc_stress | behav | behav | 4.38794 | 3.87091 | +0.517 (+13.4 %) |
| tb_ref_budget_mem | ref.bud_mem | behav | behav | -0.234099 | -1.03938 | +0.8053 (+77.5 %) |
| tb_ref_budget_mem | ref.bud_mem_stress | behav | behav | 8.72925 | 4.53423 | +4.195 (+92.5 %) |
| tb_ref_budget_mem_xc | ref.bud_mem | behav | behav | 0.199351 | -0.915788 | +1.115 (+121.8 %) |
| tb_ref_budget_mem_xc | ref.bud_mem_stress | behav | behav | 9.36702 | 4.4049 | +4.962 (+112.7 %) |
| tb_ref_budget_offset | ref.bud_offset | behav | behav | -0.937805 | -0.578317 | -0.3595 (-62.2 %) |
| tb_ref_budget_offset | ref.bud_offset_stress | behav | behav | 7.69739 | 6.2717 | +1.426 (+22.7 %) |
| tb_ref_budget_offset_xc | ref.bud_offset | behav | behav | -0.628847 | -0.473211 | -0.1556 (-32.9 %) |
| tb_ref_budget_offset_xc | ref.bud_offset_stress | behav | behav | 8.29369 | 6.36205 | +1.932 (+30.4 %) |
| tb_ref_budget_ripple | ref.bud_ripple | behav | behav | 50.5657 | 50.5552 | +0.0105 (+0.0 %) |
| tb_ref_budget_ripple | ref.bud_ripple_stress | behav | behav | 22.824 | 23.1061 | -0.2821 (-1.2 %) |
| tb_ref_budget_ripple_xc | ref.bud_ripple | behav | behav | 50.555 | 50.5511 | +0.0039 (+0.0 %) |
| tb_ref_budget_ripple_xc | ref.bud_ripple_stress | behav | behav | 22.8305 | 23.0121 | -0.1816 (-0.8 %) |
| tb_ref_budget_skew | ref.bud_skew | behav | behav | 0.00889471 | -0.180346 | +0.1892 (+104.9 %) |
| tb_ref_budget_skew | ref.bud_skew_stress | behav | behav | 7.80465 | 7.67127 | +0.1334 (+1.7 %) |
| tb_ref_budget_skew_xc | ref.bud_skew | behav | behav | -0.187597 | -0.54239 | +0.3548 (+65.4 %) |
| tb_ref_budget_skew_xc | ref.bud_skew_stress | behav | behav | 7.28281 | 7.26661 | +0.0162 (+0.2 %) |
| tb_ref_budget_slew | ref.bud_slew | behav | behav | -0.384207 | -0.384207 | +0 (+0.0 %) |
| tb_ref_budget_slew | ref.bud_slew_stress | behav | behav | 5.87652 | 5.87652 | +0 (+0.0 %) |
| tb_ref_budget_slew_xc | ref.bud_slew | behav | behav | -0.196384 | -0.196384 | +0 (+0.0 %) |
| tb_ref_budget_slew_xc | ref.bud_slew_stress | behav | behav | 5.71741 | 5.71741 | +0 (+0.0 %) |
| tb_ref_budget_tau | ref.bud_tau | behav | behav | -0.124814 | 0.0419537 | -0.1668 (-397.5 %) |
| tb_ref_budget_tau | ref.bud_tau_stress | behav | behav | 9.54995 | 5.5316 | +4.018 (+72.6 %) |
| tb_ref_budget_tau_xc | ref.bud_tau | behav | behav | -0.090646 | 0.200594 | -0.2912 (-145.2 %) |
| tb_ref_budget_tau_xc | ref.bud_tau_stress | behav | behav | 9.71837 | 5.83956 | +3.879 (+66.4 %) |
| tb_ref_delay | ref.delay_drop | behav | behav | 18.9596 | 18.9596 | +0 (+0.0 %) |
| tb_ref_delay_xc | ref.delay_drop | behav | behav | 19.1118 | 19.1118 | +0 (+0.0 %) |
| tb_ref_early | ref.early_gain | behav | behav | -0.799624 | -0.799624 | +0 (+0.0 %) |
| tb_ref_early_xc | ref.early_gain | behav | behav | -0.603129 | -0.603129 | +0 (+0.0 %) |

## Time

CPU seconds of the bench runs (ngspice, one thread each) per block and tier: `ci` the runs CI makes (the ci corners, each bench in its short form), `full only` the rest of the full sign-off (the full corners, and the full forms of benches CI runs short). Gates, extraction and tests are not counted here.

| block | tier | runs | CPU s | CPU min |
|---|---|---|---|---|
| comparator | ci | 36 | 1175 | 19.6 |
| comparator | full only | 38 | 1618 | 27.0 |
| reference | ci | 32 | 1127 | 18.8 |
| reference | full only | 26 | 8854 | 147.6 |

All runs: 12774 CPU s (212.9 CPU min).
The full sign-off's runs (gates, extraction and 132 bench runs to do) took 2809 s of wall time on 8 cores (runs/signoff_time_full.txt).

## Inputs

Every input the sign-off depends on and its md5 (a tool: the md5 of its version text). Digest of the list: `028737ba150d1cd3335fdfa457adbd15`.

| input | md5 | note |
|---|---|---|
| Makefile | ad8070ebdea8d28fc675901c8c250944 |  |
| cells/comparator/bench/comparator_conditions.inc | aca3e4ed683f275ab15e5f266e66d753 |  |
| cells/comparator/bench/comparator_core.inc | 2d7be1625c0109dc489cdc7bc8287752 |  |
| cells/comparator/bench/comparator_harness.inc | aa233aabd2d847451eb084292c06af93 |  |
| cells/comparator/bench/comparator_source.inc | 27ee0d8543423d07b67f2e5a62e84075 |  |
| cells/comparator/bench/tb_comparator_idd.spice | abec067c880511d308099fe31a8cb132 |  |
| cells/comparator/bench/tb_comparator_idd_xc.spice | 420d69ab3c7637501dcfc935d1ed3d11 |  |
| cells/comparator/bench/tb_comparator_kick.spice | 774f7a9bc5f04e94c206cf123040713a |  |
| cells/comparator/bench/tb_comparator_kick_xc.spice | aff2bd67a1e3ab0d5ee6f779012ac7d9 |  |
| cells/comparator/bench/tb_comparator_lost.spice | 0274d2db0d100d96f71605c3f8ba232e |  |
| cells/comparator/bench/tb_comparator_lost_xc.spice | ee4bef53d192c40e56335551b5b33f2f |  |
| cells/comparator/bench/tb_comparator_offset.spice | 8eb824944c4e1b767f71f445a5438fbc |  |
| cells/comparator/bench/tb_comparator_offset_xc.spice | 477bb9de595d83c129fb07977f52c5c6 |  |
| cells/comparator/bench/tb_comparator_tres.spice | 700ae6fd3a41d7eb941f532130fbd47c |  |
| cells/comparator/bench/tb_comparator_tres_xc.spice | d44f85cd805573afb569d9eafb60e079 |  |
| cells/comparator/layout/comparator.tcl | 8cf878b0463f2963c8c9676b3e5e2333 |  |
| cells/comparator/xschem/comparator.sch | 73355cdf42dc6aeed7228e80a831c53f |  |
| cells/comparator/xschem/comparator.sym | 035f6720dcae30468c0c7f6070d24166 |  |
| flow/budget_tables.tcl | c7c337e0414388f4f3533b080559c8d9 |  |
| flow/cell.mk | 755cfe5740ff4f9e8d88f3a298f6a3ee |  |
| flow/check_conditions.tcl | 773f2ef1237aa9d01161b6e7393cca48 |  |
| flow/check_coverage.tcl | 00e79a75a49abcc2b9b4df07569b7d03 |  |
| flow/check_hand_analysis.tcl | 3e4cad945a35560f031656e94ccd2966 |  |
| flow/check_spec.tcl | 8b01920a1217c7b4dbbb93a9fa346f20 |  |
| flow/datasheet.tcl | c07f85b36c4ac89ad2c666cb8946f541 |  |
| flow/drc.sh | 3c3e5fc61779964174f030d35f50f9f5 |  |
| flow/gds_cells.sh | 4b72ba3c76dac288196644e30e3b7127 |  |
| flow/kit.sh | 458241cf661403e935ff0521cf8a8709 |  |
| flow/klayout_report.sh | caa099a8af5419c020590958527b52ac |  |
| flow/klayout_rules.md | bcb66f4b28013adbda389c45701fd88a |  |
| flow/layout_lib.tcl | 4eb38797d6f899ad2121aa6b7fc34ba5 |  |
| flow/lvs.sh | 6c1719d3502a8d7e12087e8b35b91d3d |  |
| flow/lvs_fingers.tcl | c90ae8322de7a9ee26b755c62a948a76 |  |
| flow/lvs_setup.tcl | 630797643c38780aa4c9bce5cc9691b2 |  |
| flow/magic.sh | ae39c2d5d8e593e6281f056f7e3df7d3 |  |
| flow/magic_steps.tcl | 69a8c568582589b8db8ff60b7316b13c |  |
| flow/md_table.tcl | 9b058f702f97ab387a89ca21152f37bd |  |
| flow/mutate_layout.sh | 284a8d9bc5f957ad6acfe81e95d59899 |  |
| flow/netlist.sh | ee9a70b3e0530bc7b034a71bb32dd407 |  |
| flow/rcx_gate.tcl | 5ea506ae14b3b3c8061e44d1f2868ddc |  |
| flow/release.tcl | 27f8755d74cc1f9371669fff3fa077f6 |  |
| flow/signoff_report.tcl | 8d2de0dc26aa7fe0edd0cbf9a3aab48c |  |
| flow/sim.sh | f83cf42933f0c0e4c0ae4fac28a7f998 |  |
| flow/sndr.inc | 5b25629483ec11a817f9df1c66626d09 |  |
| flow/sndr_movsum.inc | 9f81696beb423063d1bdc4aed544f5be |  |
| reference/bench/ref_budget.inc | 29555b921bf4dd972dd9390dd73b1922 |  |
| reference/bench/ref_cases.inc | 5f01166831b2feac99cac0ddf21f1e3e |  |
| reference/bench/ref_measure.inc | 4324441de394b7ba7bf47eec420e979e |  |
| reference/bench/ref_modulator.inc | 0553fb0726985dde818a675c2637d8a7 |  |
| reference/bench/ref_read.inc | b3586dc6500ee4c6c4b3d17c4b72fe0d |  |
| reference/bench/ref_read_stream.inc | 05546acc3d95c7a85475311bc59b1a4e |  |
| reference/bench/ref_run.inc | 367c43f72d39f09136be5d6f9fa3b93e |  |
| reference/bench/tb_ref_budget_all.spice | 2e27cf2af4576801750337106c42887a |  |
| reference/bench/tb_ref_budget_all_xc.spice | fafe44889035408a5e90e64522226d27 |  |
| reference/bench/tb_ref_budget_capmis.spice | 5e0b3933e2700152bf4b43c40b672834 |  |
| reference/bench/tb_ref_budget_capmis_xc.spice | cfe4c5602bec0a3055dae35a0844a8f0 |  |
| reference/bench/tb_ref_budget_gain.spice | 27842002494e3809a80cd75023d2797e |  |
| reference/bench/tb_ref_budget_gain_xc.spice | 343afdecea84bbec113f6875e06f9244 |  |
| reference/bench/tb_ref_budget_hys.spice | 7d41b06ca5de8e0aba5a67d37d304c48 |  |
| reference/bench/tb_ref_budget_hys_xc.spice | c5f08848b7dba5c5f6b71a06c9a291ac |  |
| reference/bench/tb_ref_budget_ktc.spice | bf020ff72ac6875208d97e523a4ab498 |  |
| reference/bench/tb_ref_budget_ktc_xc.spice | 451f0b51959dfbb6895e54a81ca1b744 |  |
| reference/bench/tb_ref_budget_mem.spice | d45dcbb1db191bfe0ef85443f42ac263 |  |
| reference/bench/tb_ref_budget_mem_xc.spice | 06bf1d0dc2a242ec079024b03701b906 |  |
| reference/bench/tb_ref_budget_offset.spice | 4c24b992921e8dbbf4d14197aff0548b |  |
| reference/bench/tb_ref_budget_offset_xc.spice | 2e73d26bbaf072b6cd6da9c5067a709e |  |
| reference/bench/tb_ref_budget_ripple.spice | 15e8183b3c420d1258539fb70ec6a66c |  |
| reference/bench/tb_ref_budget_ripple_xc.spice | df2c90f6bd762a3bee9e80f313d41099 |  |
| reference/bench/tb_ref_budget_skew.spice | b7ea7cb572a0f3d993d3ffd264e23bd5 |  |
| reference/bench/tb_ref_budget_skew_xc.spice | b7c75ee03ceb173ae2e5edefa0ae1c4b |  |
| reference/bench/tb_ref_budget_slew.spice | 22c520c8c14f5b2491c8824db8a0d725 |  |
| reference/bench/tb_ref_budget_slew_xc.spice | 3da0bbdf0156901ce3bca07eef05069e |  |
| reference/bench/tb_ref_budget_tau.spice | 7dab1d40b5369a9cf150b3c239f082f4 |  |
| reference/bench/tb_ref_budget_tau_xc.spice | 3c599e6dcc4e6ceb3eea5fcd1ffd83ef |  |
| reference/bench/tb_ref_delay.spice | 44074b440cab71097759cae1c9280a6d |  |
| reference/bench/tb_ref_delay_xc.spice | 9aa23003cd0b40cc3fddf3b7a79bdc96 |  |
| reference/bench/tb_ref_early.spice | aaf0cde040661177fc73a3ec3a08c9e9 |  |
| reference/bench/tb_ref_early_xc.spice | 7b76a98d75f8dd4eea10f3f1dc13c240 |  |
| reference/bench/tb_ref_k16.spice | 7e8ac6d7285afb306d62a97a4e5703ff |  |
| reference/bench/tb_ref_k16_xc.spice | 5eb6ccbe3a141c997e3b67e224d955bf |  |
| reference/bench/tb_ref_snr.spice | a0a9868d912ea7c26da4dd9e304e55da |  |
| reference/bench/tb_ref_snr_xc.spice | fdae761c1a05c54aee77377e4e90dced |  |
| reference/bench/tb_ref_vint.spice | 401517bf7957a48205f8e46d408e7947 |  |
| reference/bench/tb_ref_vint_xc.spice | d375ee0f9cc3670330bdf2ed656fb2f4 |  |
| reference/kd1s_integrator.spice | 30fd3c7f2a3965cbc7542e28691b8d42 |  |
| reference/kd1s_k16.spice | 50a613aa32728244d987730e62d7b8cd |  |
| reference/kd1s_k4.spice | d467eea7a9a092f4953b936fc04cf816 |  |
| reference/kd1s_k8.spice | 7cd0184e413b7da5c4c51acfc001f897 |  |
| reference/kd1s_opamp_integrator.spice | bf98633fd7fd3ce4706b5549ac58a5a9 |  |
| reference/kd1s_path.spice | f57eceec2f294cf7ed5d9f1dca295444 |  |
| spec/spec_table.md | 46004569bdcbed6b7e63c2cef51e54a0 |  |
| spec/unmet.md | 2fd9e9298c897712ff59db1773d8bc45 |  |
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
