# The unmet list

Binding figures not yet met. CI prints this list; no release is cut while it holds a row, and a
row that now passes must leave it (the spec checker fails otherwise). One line per
row x corner x view (`*` for every corner or view of the row), each with its reason.

| row | corner | view | reason |
|-----|--------|------|--------|
| comp.tres | ss | rcx | 1.29 ns against 1.25 with the ss corner's own high-R high-C extraction (1.08 ns with nominal RC): the one-row floorplan's risers and met2 channel put about 28 fF of wiring on each latch node, and regeneration slows with it; the layout rework is issue 6 (comparator hardened) |
| comp.kick | * | sch | 1.21-1.46 mV against 0.5 (tt 1.33, ss 1.21, ff 1.46): the latch reset after a decision, which lands at the start of the next path's slice (0.02-0.05 mV at its first instant; at tt the peak comes 0.16 ns into it). The side whose latch node fell has its drain node recharged through two reset devices (its own, and the latch node's through the latch NMOS that is still on), the other side's drain through one, so the input pair's drains rise at different rates and couple unequally through the pair's gate-drain capacitance. A schematic matter (equal reset paths for dn/dp, an equalising device between them, or a reset that ends before the next phase), not the layout rework; issue 6 |
| comp.kick | * | rcx | 0.89-1.28 mV against 0.5 (tt 1.13, ss 0.89, ff 1.28): the schematic's reset asymmetry (comp.kick on sch) plus the layout's unequal coupling of clk and the drain nodes to the two inputs (comp.kickvth), which leaves 0.28-0.77 mV already at the next path's edge (0.77 at ss, whose own 1 mV decision, 1.29 ns, runs into the next slice); issue 6 |
| comp.kickvth | * | rcx | 0.83-0.90 mV against 0.5 (tt 0.90, ss 0.83, ff 0.85; 0 on sch): the extracted layout couples clk to inp more than to inn (0.29 vs 0.09 fF) and dn to inn more than dp to inp (0.32 vs 0.03 fF, nominal extraction), so the rising clock edge and the evaluation kick the two inputs unequally while the pair still integrates; the mirror-symmetric layout rework is issue 6 |
