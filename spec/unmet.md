# The unmet list

Binding figures not yet met. CI prints this list; no release is cut while it holds a row, and a
row that now passes must leave it (the spec checker fails otherwise). One line per
row x corner x view (`*` for every corner or view of the row), each with its reason.

| row | corner | view | reason |
|-----|--------|------|--------|
| comp.tres | ss | rcx | 1.49 ns against 1.25 with the ss corner's own high-R high-C extraction, worst at the low end of the common-mode window (Vcm 0.85 V; 1.28 ns at 0.9 V, 1.18 ns at 0.95 V; 1.24 ns at 0.85 V with nominal RC): the one-row floorplan's risers and met2 channel put about 28 fF of wiring on each latch node, and regeneration slows with it; the layout rework is issue 6 (comparator hardened) |
