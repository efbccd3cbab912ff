# Coverage of the specification

One line per item of the specification (`../shared/specification.md`): every block, every row
(binding and stretch), every use case and its acceptance, every hand-over view, every fault that
must fail, every duty of its CI paragraph, the first milestone and every phase-2 item. `section`
names where the specification says it; `where` is the block, bench, flow step or test that builds
it, or `-` while nothing does; `proof` is what shows it holds, as tokens:

- `row:<id>` a row of `spec/spec_table.md`: proven when its row verdict (flow/check_spec.tcl)
  reads PASS (a stretch row: measured and printed, PASS or MISS, since a stretch row gates
  nothing);
- `test:<name>` a test of `make test` (a glob matches several, each must have run and passed);
- `-` no proof yet (only with `where` `-`).

`flow/check_coverage.tcl` holds this table against the unmet list (`spec/unmet.md`) and the run:
an item whose `where` is `-` must stand in the unmet list's last table (items of the specification not built); an item neither proven
nor listed fails CI, and so does a listed item that is proven. CI prints the result and the list.

| item | section | the specification's words | where | proof |
|------|---------|---------------------------|-------|-------|
| design.paths_band | Opening | K=8 time-interleaved 1-bit paths, fs = 100 MHz per path (800 MHz effective), OSR*K = 64, a 6.25 MHz band, first-order NTF 2 sin(2 pi f/(K fs)) | reference/ (kd1s_k8, the benches' fs and band), flow/sndr.inc (band bins 1..64) | row:ref.snr_k8 test:sndr_known_answer |
| design.fd_1v8 | Opening | fully differential, at 1.8 V, one shared integrator op-amp | - | - |
| block.clkgen | Blocks | 8-phase non-overlapping clock generator | - | - |
| block.opamp | Blocks | shared integrator op-amp with CMFB | - | - |
| block.comparator | Blocks | 8 regenerative-latch comparators | cells/comparator (one cell, signed off; the modulator places eight) | test:signoff_comparator test:conditions_comparator |
| block.pathnet | Blocks | switched-capacitor path network with delta blocks | - | - |
| block.bootswitch | Blocks | bootstrapped input sampling switch | - | - |
| block.bias | Blocks | bias cell | - | - |
| block.one_cell_per_file | Blocks | one cell per file | every cell folder and model file | test:one_cell_per_file |
| stack.languages | Stack | Tcl drives xschem, Magic, netgen and the spec checker; ngspice control scripts measure SNDR; there is no other language | the repository | test:languages_only |
| stack.devices | Stack | Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_xhigh_po, pnp_05v5 | every built cell's schematic and extracted netlists | test:devices_allowed |
| uc1.model | Use case 1 | an ngspice behavioural KD1S (B-sources and XSPICE digital) with the 8-path sum done in the control script | reference/ | test:signoff_reference test:conditions_reference |
| uc1.snr | Use case 1, Accept | SNR within 2 dB of 58.5 dB | reference/bench/tb_ref_snr | row:ref.snr_k8 row:ref.snr_k8_max |
| uc1.k4 | Use case 1, Accept | K=4 against K=8 differs by 9 dB +/- 2 | reference/bench/tb_ref_snr | row:ref.k8_minus_k4 row:ref.k8_minus_k4_max |
| uc1.delay | Use case 1, Accept | SNR falls as comparator delay grows from Ts/2K to Ts/2 | reference/bench/tb_ref_delay | row:ref.delay_drop |
| uc2.modulator | Use case 2 | transistor-level modulator at tt, ss and ff, coherent tone near 2 MHz on a prime bin, 1024 points | - | - |
| uc2.sndr | Use case 2, binding rows | SNDR >= 48 dB | - | row:mod.sndr |
| uc2.opamp_gain | Use case 2, binding rows | integrator op-amp DC gain >= 40 dB | - | row:opamp.gain |
| uc2.comp_delay | Use case 2, binding rows | comparator 1 mV overdrive resolved in <= 1.25 ns (Ts/K) | cells/comparator/bench/tb_comparator_tres | row:comp.tres |
| uc2.idd | Use case 2, binding rows | analog supply current <= 3 mA | - | row:mod.idd |
| uc2.ripple | Use case 2, binding rows | 10 mV VDD ripple at 1 MHz appears in-band >= 40 dB below the tone | - | row:mod.ripple |
| uc2.area | Use case 2, binding rows | area <= 0.25 mm2 | - | row:mod.area |
| uc2.ugf | Use case 2, stretch rows | op-amp unity-gain frequency >= 300 MHz | - | row:opamp.ugf |
| uc2.fs_spur | Use case 2, stretch rows | spurs at multiples of fs <= -50 dBFS over 20 fixed-seed Monte Carlo runs | - | row:mod.fs_spur |
| uc2.table | Use case 2, Accept | the CI table prints every row | flow/check_spec.tcl, printed by make test | test:spec_table_prints_every_row |
| uc3.behav | Use case 3, Accept | the bench shows the early-phase assignment beating the nominal one on SNDR (behavioural modulator) | reference/bench/tb_ref_early | row:ref.early_gain |
| uc3.mod | Use case 3, Accept | the bench shows the early-phase assignment beating the nominal one on SNDR (transistor-level modulator) | - | row:mod.early_gain |
| uc4.layout | Use case 4 | layout of the whole modulator | - | - |
| uc4.cc_caps | Use case 4 | common-centroid integrator and sampling capacitors | - | - |
| uc4.dummies | Use case 4 | dummies | - | - |
| uc4.guard_rings | Use case 4 | guard rings around the op-amp and comparators | - | - |
| uc4.shields | Use case 4 | clock lines shielded from the integrator nodes | - | - |
| uc4.drc_lvs | Use case 4, Accept | clean DRC and LVS of the whole modulator | - | - |
| uc4.rcx | Use case 4, Accept | the extracted netlist still meets every binding row | - | - |
| uc4.layout_check | Use case 4, Accept | a Tcl layout check proves the guard rings and shields are present | - | - |
| uc5.ron | Use case 5, stretch rows | on-resistance spread over the input range <= 20% | - | row:bsw.ron_spread |
| uc5.thd | Use case 5, stretch rows | track-mode THD <= -60 dBc at 2 MHz | - | row:bsw.thd |
| uc6.symbol | Use case 6 | hand-over view: xschem symbol (of the modulator) | - | - |
| uc6.lef | Use case 6 | hand-over view: LEF | - | - |
| uc6.veriloga | Use case 6 | hand-over view: a Verilog-A model checked against the ideal reference | - | - |
| uc6.datasheet | Use case 6 | hand-over view: a datasheet (of the modulator) | - | - |
| fault.phase_swap_lvs | Faults that must fail | clock phases of two paths swapped in the layout: LVS must catch it | - | - |
| fault.phase_swap_sndr | Faults that must fail | clock phases of two paths swapped in the layout: SNDR must catch it | - | - |
| fault.opamp_pair_min | Faults that must fail | op-amp input pair shrunk to minimum, which drops the gain row | - | - |
| fault.slow_latch | Faults that must fail | one comparator's latch widths cut so that Tcomp exceeds Ts/K, which fails the delay row | - | - |
| fault.cap_spacing | Faults that must fail | a spacing cut in a capacitor array, which DRC must catch | - | - |
| fault.guard_ring | Faults that must fail | a guard ring removed, which the layout check must catch | - | - |
| ci.short_forms | CI | ngspice runs the short form of every test bench | spec/spec_table.md (Conditions `tier`, Benches `short`), flow/cell.mk and the Makefile (TIER=ci in make test, full in make), flow/signoff_report.tcl (spec/signoff.md: the full sign-off, checked current by CI) | test:tiers_split_runs test:signoff_runs test:signoff_report_* test:conditions_short_form_* test:ci_tier_* |
| ci.every_bench | CI | ngspice runs every test bench, and a script holds each measured figure against the specification table at typical and at least two extreme corners | flow/cell.mk (runs from the spec table), flow/check_spec.tcl | test:signoff_* test:conditions_* test:spec_table_all test:limit_edges_spec_table test:corners_tt_and_extremes |
| ci.monte_carlo | CI | a short fixed-seed Monte Carlo where matching matters | cells/comparator/bench/tb_comparator_offset (20 samples, setseed 1) | row:comp.offset |
| ci.every_row_stays | CI | every row of the specification's table stays | spec/spec_table.md, this table, flow/check_coverage.tcl | test:coverage_catches_dropped_spec_row |
| ci.unmet_list | CI | a binding row not yet met stands in one list that CI prints | spec/unmet.md, flow/check_spec.tcl, flow/check_coverage.tcl | test:unmet_list_must_shrink test:coverage_catches_* |
| ci.release | CI | no release is cut while the list holds a row | make release (flow/release.tcl) | test:release_* |
| ci.miss_fails | CI | from the first release on a miss fails CI (a binding miss not in the unmet list fails CI already: limit_edges tests) | - | - |
| ci.stretch | CI | a row marked stretch is measured and printed, and gates nothing | flow/check_spec.tcl | test:limit_edges_both_sides test:limit_edges_single_both_sides |
| ci.limit_revision | CI | a limit may be revised once, at the first milestone, from hand analysis, by a factor of 2 at most; the specification's figure is printed beside it (here: never eased) | spec/spec_table.md `specified`, flow/check_spec.tcl | test:limit_not_eased_* |
| ci.central_layout | CI | the central block is laid out whole | - | - |
| ci.drc | CI | each layout has zero errors on the kit's full DRC deck | flow/drc.sh (Magic and KLayout, on the whole hierarchy read without a message; flow/gds_cells.sh; KLayout's report lists every rule of the deck's three sections, flow/klayout_report.sh) | test:signoff_comparator test:drc_edge_* test:drc_read_* test:gds_cells_* test:drc_garbled_case test:klayout_report_* test:drc_section_* test:drc_feol_case |
| ci.lvs | CI | matches its schematic in LVS with pins and device sizes (no property errors) | flow/lvs.sh (pins in the subckt line's order too), flow/lvs_fingers.tcl, flow/datasheet.tcl (the datasheet's pin order) | test:signoff_comparator test:comparator_fault*_lvs test:comparator_fault*_lvs_layout test:comparator_lvs_layout_twin test:lvs_ports_comparator_* test:lvs_portswap_case test:datasheet_pins_comparator_* |
| ci.lvs_no_black_box | CI | LVS with no black box of own cells | - | - |
| ci.rcx | CI | meets its figures after parasitic extraction | flow/magic_steps.tcl (rcx: each net's capacitance counted once), flow/rcx_gate.tcl (each net within 1 % of the capacitance-only extraction), the rcx view of every row | test:signoff_comparator test:rcx_gate_* test:rcx_cap_* test:rcx_step_* test:rcx_capsum_case |
| ci.memories | CI | memories also pass a transistor-level write-and-read pattern test | n/a while the design holds no memory (the Blocks table names none; the test fails when one appears) | test:no_memory_block |
| ci.fault_missized | CI | CI plants a key device mis-sized | cells/comparator/faults.md (patches in tests/cases/ applied to a fresh copy by tests/plant_fault.sh; no switch in the design) | test:comparator_fault*_lvs test:comparator_fault*_spec test:plant_refuses_* test:planted_fresh_* test:no_fault_switch_* test:fault_patches_case |
| ci.fault_short_open | CI | CI plants a net shorted or opened in the layout | cells/comparator/faults.md (lvs_layout: flow/mutate_layout.sh) | test:comparator_fault*_lvs_layout test:comparator_lvs_layout_twin |
| ci.fault_spacing | CI | CI plants a spacing cut | cells/comparator/faults.md, tests/cases/drc_edges | test:comparator_fault*_drc test:drc_edge_* |
| ci.time | CI | CI ends within 60 minutes | tests/run_tests.sh (the time of make test so far, at its end; the CPU seconds of every run printed) | test:ci_time_* |
| ci.nokit | CI | a test of an unknown kit calls it nokit | tests/run_tests.sh | test:nokit_* |
| milestone.hand_analysis | First milestone | hand analysis confirms or revises the table, with reasons | spec/hand_analysis.md (derivations, budgets, the verdict on every row the specification gives), flow/check_hand_analysis.tcl (the document against the spec table), the reference's budget sweeps (reference/bench/tb_ref_budget_*) and tb_ref_vint | test:hand_analysis_* row:ref.vint_swing row:ref.bud_all row:ref.bud_tau row:ref.bud_mem row:ref.delay_drop |
| p2.k16 | Phase 2 | K=16 option (the behavioural model runs K=16: row ref.snr_k16; the transistor-level option is not built) | - | - |
| p2.decimator | Phase 2 | on-tile adder and decimator in sky130_fd_sc_hd through Yosys and OpenROAD, co-simulated | - | - |
| p2.tile | Phase 2 | a top-level tile with analog pads | - | - |
| p2.mc200 | Phase 2 | make mc runs 200 Monte Carlo samples | - | - |
| repo.test_inputs | Keep test inputs | test inputs the project writes in tests/cases/, files taken from elsewhere in tests/fixtures/ | tests/ | test:test_inputs_in_place |
| repo.no_generated | Out of scope | no committed GDS, waveforms or extraction files | .gitignore | test:no_generated_files_committed |
| repo.documents | Reference documents | the reference documents copied into shared/ by command, with a one-page index | ../shared/seeds/INDEX.md | test:document_index_complete |
| repo.packages | Stack, Packages | the tools the specification names (xschem, Magic 8.3, netgen, ngspice 45, Tcl) and the packages CI installs; where one is not served, the nearest one that is, said in the README | README (Set-up), .ci/run (a failed install stops it before the tests) | test:readme_names_tools test:ci_install_* test:ci_aptfail_case |
| ci.every_landing | CI | CI must run this check on every landing | .ci/run (runs make test) | test:ci_runs_make_test |
| repo.out_of_scope | Out of scope | no copies of the kits' own macros or bitcells, no other foundry's process, no commercial EDA tool, no committed GDS, waveforms or extraction files, no web pages or servers | the repository | test:no_kit_macros_copied test:no_generated_files_committed test:nokit_unknown_kit |
