# reference — planted faults

Each fault must be rejected by its gate; `make test` (tests/run_tests.sh) reads this table, plants
every fault and fails unless the gate prints `expect`. The behavioural reference has no layout, so
its faults are `spec` faults: `flow/sim.sh` of bench `args[0]` at corner `args[1]`, view `args[2]`
with the fixture (in `tests/cases/`) as the model netlist, then the spec checker on row `args[3]`,
which must print FAIL. A fixture must differ from the model netlist the flow generates now
(`runs/reference/netlist/reference_sim.spice`) in exactly the lines `planted` gives (`-removed
+added`), else it has gone stale.

| fault | gate | fixture | planted | args | expect |
|-------|------|---------|---------|------|--------|
| all phases of paths 3 and 4 of the K=8 modulator swapped: path 3 samples, integrates and decides in slice 4 and path 4 in slice 3; the loop is the same, but the bits leave in the wrong order, and the path sum weighs them wrongly | spec | reference_swapped_phases.spice | -2 +2 | tb_ref_snr behav behav ref.snr_k8 | FAIL |
| the comparator clocks of paths 3 and 4 of the K=8 modulator swapped, their sampling and integrating phases in place (a clock wiring mistake like the one of the test chip of Saxena et al., KD1S modulator, Sec. V, which put Ts/4 of skew into two paths; here one slice): path 3 decides a slice late, path 4 a slice early, inside the loop | spec | reference_swapped_comparator_clocks.spice | -2 +2 | tb_ref_snr behav behav ref.snr_k8 | FAIL |
