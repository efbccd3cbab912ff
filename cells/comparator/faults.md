# comparator — planted faults

Each fault must be rejected by its gate; `make test` (tests/run_tests.sh) reads this table, plants
every fault on this run's generated files and fails unless the gate prints `expect` (a regex) and
exits non-zero. A netlist fault's fixture is a patch in `tests/cases/` (a unified diff whose first
lines say that it is a deliberate test bug) that `tests/plant_fault.sh` applies with no fuzz to a
fresh copy of the netlist the flow generates now; the design holds no switch for it. A patch that
no longer applies has gone stale and fails, and the copy must differ from the netlist in exactly
the lines `planted` gives (`-removed +added`). Gates:

- `drc`: `flow/drc.sh` on a copy of the generated layout changed by `flow/mutate_layout.sh` with
  `args` (`short LAYER X1 Y1 X2 Y2 ...`: LAYER painted in each box, um). The same copy unchanged
  (`none`) must pass (`drc_read_comparator_twin`).
- `lvs`: `flow/lvs.sh` of the extracted layout against a copy of the schematic's LVS netlist with
  the fixture's patch applied.
- `lvs_layout`: the generated layout copied and changed by `flow/mutate_layout.sh` with `args`
  (`swap_labels A B`: two pin labels trade names, every other pin in place; `short LAYER X1 Y1 X2
  Y2`: LAYER painted in the box, um; `open ...`: LAYER erased there), extracted and compared by
  `flow/lvs.sh` with the design's own schematic netlist. The same copy unchanged (`none`) must
  pass (`comparator_lvs_layout_twin`).
- `rcx`: `flow/rcx_gate.tcl` on a copy of this run's R+C netlist of RC corner `args[1]`, changed by
  `args[0]`: `strip_rc` (all parasitic R and C removed), `drop_device` (the first device card
  removed), `wrong_style:<rc>` (the netlist handed over as RC corner `<rc>`), `double_coupling`
  (each capacitor between two nets also from each end but a supply to VSS: the count Magic's
  extresist leaves when it moves a net's coupling to the substrate and keeps the coupling
  capacitor).
- `spec`: `flow/sim.sh` of bench `args[0]` at corner `args[1]`, view `args[2]` on a copy of the
  schematic's simulation netlist with the fixture's patch applied, then the spec checker on row
  `args[3]`, which must print `expect` and fail; beside it the same bench, corner and view on the
  design's own generated netlist (the fault's twin), whose line must PASS: a row the unchanged
  comparator misses cannot tell a fault from the design.
  Where the good netlist's own line stands in the unmet list, both are checked against a copy of
  the list without the row's lines (else both would print UNMET), and the test's log names the
  listed line. A fault that is not caught stays in this table and in the unmet list's planted
  faults not caught, with its reason; `make test` prints it as a listed miss.

| fault | gate | fixture | planted | args | expect |
|-------|------|---------|---------|------|--------|
| met1 spacing 0.135 um (one grid step under m1.2) beside the cell: two 1 x 2 um met1 boxes left of it | drc | - | - | short metal1 -3.0 0 -2.0 2.0 -1.865 0 -0.865 2.0 | magic FAIL .*met1\.2.*klayout FAIL .*m1\.2 |
| clock and an input swapped on the tail and an input device | lvs | comparator_swap_clk_inp.patch | -2 +2 | - | lvs comparator: FAIL |
| latch device W one grid step narrower (4 -> 3.995 um) | lvs | comparator_w_step.patch | -1 +1 | - | lvs comparator: FAIL.*property errors |
| latch device L one grid step longer (0.15 -> 0.155 um) | lvs | comparator_l_step.patch | -1 +1 | - | lvs comparator: FAIL.*property errors |
| input device with 2 fingers instead of 4 at the same total W | lvs | comparator_nf_changed.patch | -1 +1 | - | lvs comparator: FAIL |
| reset device missing | lvs | comparator_missing_device.patch | -1 +0 | - | lvs comparator: FAIL |
| extra device (nfet outp to VSS) | lvs | comparator_extra_device.patch | -0 +1 | - | lvs comparator: FAIL |
| clk and inp pin labels swapped in the layout, every other pin in place | lvs_layout | - | - | swap_labels clk inp | lvs comparator: FAIL .*pins differ: (clk . inp \*\*Mismatch\*\*; inp . clk\|inp . clk \*\*Mismatch\*\*; clk . inp) \*\*Mismatch\*\*; subckt ports differ by position: port 1 is inp in the schematic, clk in the layout; port 3 is clk in the schematic, inp in the layout \( |
| outp and outn pin labels swapped in the layout (netgen's pin table pairs them, the circuit does not) | lvs_layout | - | - | swap_labels outp outn | lvs comparator: FAIL .*Netlists do not match |
| inp and inn shorted in the layout (met2 joining their tracks beside the pins) | lvs_layout | - | - | short metal2 1.03 7.3 1.13 7.86 | lvs comparator: FAIL Netlists do not match \(nets 15 in the layout, 16 in the schematic\) |
| clk opened in the layout (its met2 track cut on the centre line, devices on both pieces) | lvs_layout | - | - | open metal2 18.26 9.78 18.51 10.0 | lvs comparator: FAIL .*Netlists do not match\.? \(nets 17 in the layout, 16 in the schematic\) |
| R+C netlist without its parasitics | rcx | - | - | strip_rc nom | rcx_nom comparator: FAIL no parasitic resistor; no capacitance on |
| R+C netlist that lost a device | rcx | - | - | drop_device nom | rcx_nom comparator: FAIL sky130_fd_pr__.*total W |
| nominal extraction handed over as the ss corner's hrhc | rcx | - | - | wrong_style:hrhc nom | rcx_hrhc comparator: FAIL extracted in style ngspice\(\), not ngspice\(hrhc\) |
| tail starved (W 6 -> 0.42, L 0.15 -> 0.55): too slow; the bench finds no switch point in its fine ramp (no decision there resolves and holds within its period), so the row has no figure, which fails | spec | comparator_slow_tail.patch | -2 +2 | tb_comparator_tres tt sch comp.tres | missing .*FAIL |
| hold-latch overwrite devices M19/M20 weak (W 4 -> 1 um, nf 2 -> 1): meant to leave the held decision in place; not caught: the push-pull pair M25/M26 still writes every decision (listed miss) | spec | comparator_weak_overwrite.patch | -2 +2 | tb_comparator_lost tt sch comp.lost | FAIL |
| 1 fF from clk to inp (asymmetric clock coupling): threshold shift on the integrator's 1 kOhm + 0.5 pF source | spec | comparator_kick_clk_inp.patch | -0 +1 | tb_comparator_kick tt sch comp.kickvth | FAIL |
| hold-latch overwrite weak on both of its paths (M19/M20 and the push-pull M25/M26, W 4 -> 0.42 um, nf 2 -> 1): held decisions not overwritten | spec | comparator_weak_overwrite_all.patch | -4 +4 | tb_comparator_lost tt sch comp.lost | FAIL |
| R+C netlist with every coupling capacitance counted twice (once more to VSS from each end) | rcx | - | - | double_coupling nom | rcx_nom comparator: FAIL capacitance per net: net .* fF in the R\+C netlist, .* fF in the capacitance-only one \(\+[0-9.]+ %, limit 1 %\) |
| poly spacing 0.205 um (one grid step under poly.2, a rule of the front-end section of KLayout's deck) beside the cell: two 0.5 x 1 um poly boxes left of it | drc | - | - | short poly -3.0 0 -2.5 1.0 -2.295 0 -1.795 1.0 | magic FAIL .*\(poly\.2\).*klayout FAIL .*poly\.2 |
