# reference — planted faults

Each fault must be rejected by its gate; `make test` (tests/run_tests.sh) reads this table, plants
every fault and fails unless the gate prints `expect`. The behavioural reference has no layout, so
its faults are `spec` faults: `flow/sim.sh` of bench `args[0]` at corner `args[1]`, view `args[2]`
with a copy of the model netlist the flow generates now (`runs/reference/netlist/reference_sim.spice`),
the fixture's patch applied, then the spec checker on row `args[3]`, which must print FAIL. A
fixture is a patch in `tests/cases/` (a unified diff whose first lines say that it is a deliberate
test bug) that `tests/plant_fault.sh` applies with no fuzz to the fresh copy; the model holds no
switch for it (each path's phases and comparator clock follow its index alone). A patch that no
longer applies has gone stale and fails, and the copy must differ from the model netlist in
exactly the lines `planted` gives (`-removed +added`).

| fault | gate | fixture | planted | args | expect |
|-------|------|---------|---------|------|--------|
| all phases of paths 3 and 4 of the K=8 modulator swapped: path 3 samples, integrates and decides in slice 4 and path 4 in slice 3; the loop is the same, but the bits leave in the wrong order, and the path sum weighs them wrongly | spec | reference_swapped_phases.patch | -2 +2 | tb_ref_snr behav behav ref.snr_k8 | FAIL |
| the comparator clocks of paths 3 and 4 of the K=8 modulator swapped, their sampling and integrating phases in place (a clock wiring mistake like the one of the test chip of Saxena et al., KD1S modulator, Sec. V, which put Ts/4 of skew into two paths; here one slice): path 3 decides a slice late, path 4 a slice early, inside the loop (the patch moves the comparator clock, and its copy that gates the DAC, of paths 3 and 4 of a K=8 modulator in the path cell) | spec | reference_swapped_comparator_clocks.patch | -2 +2 | tb_ref_snr behav behav ref.snr_k8 | FAIL |
