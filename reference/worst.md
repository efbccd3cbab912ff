# reference — worst values on unequal inputs

Each worst value a reference bench takes over items it prints is run on unequal inputs in both
orders, as the comparator's (cells/comparator/worst.md says how: `make test` runs each case's
bench at its `run` and `tests/worst_items.tcl` holds the bench's RESULT to its worst item, which
must be the one `worse` names and 2 % worse than every other; `order` is `-` or a patch in
`tests/cases/` applied to a fresh copy of the file it names, the model netlist the flow generates
or a part of this folder's `bench/`, run from a copy of the bench folder; the cases of one worst
value must put the worst item at different places).

The cross-check of ref.vint_swing reports the larger of its two readings of the integrator
output (its largest |v(vint)| at the comparators' sampling instants and half a slice after them).
The patches pass the model's integrator output to the measured node through a 0.3 V pulse, at
one reading's times and not at the other's, in a copy of the bench part: the loop is unchanged.

| worst value | bench | row | run | order | planted | items | worse |
|-------------|-------|-----|-----|-------|---------|-------|-------|
| the larger reading | tb_ref_vint_xc | ref.vint_swing | behav behav | ref_vint_bump_half.patch | -1 +2 | `^INFO ref\.vint largest .*(at the sampling instants) (\S+) V ;; ^INFO ref\.vint largest .*(half a slice after them) (\S+) V` | half a slice after them |
| the larger reading | tb_ref_vint_xc | ref.vint_swing | behav behav | ref_vint_bump_instants.patch | -1 +2 | `^INFO ref\.vint largest .*(at the sampling instants) (\S+) V ;; ^INFO ref\.vint largest .*(half a slice after them) (\S+) V` | at the sampling instants |
