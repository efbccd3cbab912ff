# comparator — worst values on unequal inputs

Each worst value a bench of this cell takes (over decisions, the sign of the kickback, polarities,
common modes, outputs) is run on unequal inputs in both orders: `make test` (tests/run_tests.sh)
reads this table, runs each case's bench at its `run` (corner and view) and judges the run with
`tests/worst_items.tcl`: the items the bench takes its worst over are read from the bench's own
lines with `items` (Tcl regular expressions separated by ` ;; `; every group but the last names an
item, the last is its figure), the worst item (the greatest for a `<=` row, the least for `>=`)
must be the one `worse` names and at least 2 % worse than every other, and the bench's RESULT must
equal it within 0.1 %. So a bench that reports the better decision, sign, polarity or output, or
the first or last common mode it visits instead of the worst, fails. The mirror couplings make the
worse decision's kickback positive (the "-" decision) in one order and negative (the "+" decision)
in the other, so the same two patches hold the larger sign within a decision first and then second.

`order` is `-` (the design and bench as they are) or a patch in `tests/cases/` whose first lines
say that it is a deliberate test bug, applied by `tests/plant_fault.sh` with no fuzz to a fresh
copy of the file it names: the schematic's simulation netlist the flow generates now (the copy
must differ from it in exactly the lines `planted` gives) or a bench of this folder (run from a
copy of the bench folder). The two lines of one worst value (its `worst value`, `bench` and `row`)
must put the worst item at different places in the order the bench prints its items (the test
`<cell>_worst_orders_NN` checks it from the runs): the worst first and last, or the one decision,
polarity or output and then the other.

| worst value | bench | row | run | order | planted | items | worse |
|-------------|-------|-----|-----|-------|---------|-------|-------|
| the worse decision | tb_comparator_kick | comp.kick | tt sch | comparator_kick_xn_inp.patch | -0 +1 | `^INFO comp\.kick decision_(\S+) .*other_slices_peak_mV (\S+)` | minus |
| the worse decision | tb_comparator_kick | comp.kick | tt sch | comparator_kick_xp_inn.patch | -0 +1 | `^INFO comp\.kick decision_(\S+) .*other_slices_peak_mV (\S+)` | plus |
| the worse decision | tb_comparator_kick_xc | comp.kick | tt sch | comparator_kick_xn_inp.patch | -0 +1 | `^INFO comp\.kick_xc decision_(\S+) .*other_slices_peak_mV (\S+)` | minus |
| the worse decision | tb_comparator_kick_xc | comp.kick | tt sch | comparator_kick_xp_inn.patch | -0 +1 | `^INFO comp\.kick_xc decision_(\S+) .*other_slices_peak_mV (\S+)` | plus |
| the larger sign | tb_comparator_kick | comp.kick | tt sch | comparator_kick_xn_inp.patch | -0 +1 | `^INFO comp\.kick decision_(\S+) .*(other_slices_pos)_mV (\S+) ;; ^INFO comp\.kick decision_(\S+) .*(other_slices_neg)_mV (\S+)` | minus other_slices_pos |
| the larger sign | tb_comparator_kick | comp.kick | tt sch | comparator_kick_xp_inn.patch | -0 +1 | `^INFO comp\.kick decision_(\S+) .*(other_slices_pos)_mV (\S+) ;; ^INFO comp\.kick decision_(\S+) .*(other_slices_neg)_mV (\S+)` | plus other_slices_neg |
| the larger sign | tb_comparator_kick_xc | comp.kick | tt sch | comparator_kick_xn_inp.patch | -0 +1 | `^INFO comp\.kick_xc decision_(\S+) (other_slices_pos)_mV (\S+) ;; ^INFO comp\.kick_xc decision_(\S+) .*(other_slices_neg)_mV (\S+)` | minus other_slices_pos |
| the larger sign | tb_comparator_kick_xc | comp.kick | tt sch | comparator_kick_xp_inn.patch | -0 +1 | `^INFO comp\.kick_xc decision_(\S+) (other_slices_pos)_mV (\S+) ;; ^INFO comp\.kick_xc decision_(\S+) .*(other_slices_neg)_mV (\S+)` | plus other_slices_neg |
| the worse polarity | tb_comparator_tres | comp.tres | tt sch | comparator_load_sn.patch | -0 +1 | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) pos \S+ (neg) (\S+)` | 0.85 pos |
| the worse polarity | tb_comparator_tres | comp.tres | tt sch | comparator_load_sp.patch | -0 +1 | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) pos \S+ (neg) (\S+)` | 0.85 neg |
| the worst common mode | tb_comparator_tres | comp.tres | tt sch | - | - | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) pos \S+ (neg) (\S+)` | 0.85 * |
| the worst common mode | tb_comparator_tres | comp.tres | tt sch | tb_comparator_tres_vcm_reversed.patch | -1 +1 | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) pos \S+ (neg) (\S+)` | 0.85 * |
| the worse polarity | tb_comparator_tres_xc | comp.tres | tt sch | comparator_load_sn.patch | -0 +1 | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) (neg) (\S+)` | 0.85 pos |
| the worse polarity | tb_comparator_tres_xc | comp.tres | tt sch | comparator_load_sp.patch | -0 +1 | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) (neg) (\S+)` | 0.85 neg |
| the worst common mode | tb_comparator_tres_xc | comp.tres | tt sch | - | - | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) (neg) (\S+)` | 0.85 * |
| the worst common mode | tb_comparator_tres_xc | comp.tres | tt sch | tb_comparator_tres_xc_vcm_reversed.patch | -1 +1 | `^INFO comp\.tres_ns vcm (\S+) (pos) (\S+) ;; ^INFO comp\.tres_ns vcm (\S+) (neg) (\S+)` | 0.85 * |
| the later output | tb_comparator_tres_xc | comp.tres | tt sch | - | - | `^INFO comp\.tres_ns vcm 0\.85 pos \S+ \((outp 95 %) (\S+), ;; ^INFO comp\.tres_ns vcm 0\.85 pos \S+ \(outp 95 % \S+, (outn 5 %) (\S+);` | outp 95 % |
| the later output | tb_comparator_tres_xc | comp.tres | tt sch | comparator_weak_pulldown_outn.patch | -2 +2 | `^INFO comp\.tres_ns vcm 0\.85 pos \S+ \((outp 95 %) (\S+), ;; ^INFO comp\.tres_ns vcm 0\.85 pos \S+ \(outp 95 % \S+, (outn 5 %) (\S+);` | outn 5 % |
