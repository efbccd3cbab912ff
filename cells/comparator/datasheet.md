# comparator — datasheet

Regenerative-latch comparator for the umkd1s KD1S modulator: eight of them quantize the shared
integrator, one per path, each clocked by its own phase of the 8-phase generator. A decision
must land within Ts/2K = 0.625 ns of its clock edge (the hand analysis's budget,
`spec/hand_analysis.md` Sec. 4.1) and be held until the next edge.

## Pins (subckt order)

| pin | dir | function |
|---|---|---|
| inp, inn | in | differential input (common mode 0.85-0.95 V, the integrator's window: tres and lost decisions are measured at 0.85, 0.9 and 0.95 V, the other benches at 0.9 V) |
| clk | in | the path's phase: high = evaluate (one slice, 1.25 ns), low = reset; it presents 30-35 fF (extracted, tt-ss) to the clock generator |
| outp, outn | out | decision, complementary, held through the reset phase until the next evaluation |
| VDD, VSS | supply | 1.8 V, ground (VSS is also the guard ring and substrate) |

`outp` goes high when inp > inn at the clock's rising edge.

## Circuit (`xschem/comparator.sch`)

- StrongARM latch: input pair M1A/M1B (inp), M2A/M2B (inn), each W 12 / L 0.15 um, nf 4, so
  24 um a side (W x L per side 3.6 um2, against 4.8 before the two-row rework: the offset row still holds);
  split tail M0A/M0B (6/0.15, nf 2, one each side of the pair); NMOS latch M3/M4 4/0.15 (nf 2,
  the latch node on the middle stripe); PMOS latch M5/M6 2/0.15; reset PMOS M7/M8 0.5/0.15 on
  the latch nodes only. The drain nodes dn/dp are not reset to VDD: they follow the latch nodes
  to VDD - Vt through M3/M4, which saves the charge of a full swing on the two largest nodes
  every cycle (5.5 uA of supply current at ss/hrhc, +-10 mV toggling, measured by taking the two
  reset devices out of an extracted netlist); without them the reset kicks the inputs harder
  (comp.kick, below). With the modulator's input timing the unreset nodes are also its memory
  (Margins and what to watch: comp.tres and comp.lost miss).
- Inverters M11..M14 (P 2, N 1): the latch nodes xn/xp drive only these, whose input load does
  not depend on the held state (driving the hold latch directly gave the comparator memory).
- Output stage, push-pull: M19/M20 (4/0.15, gates sn/sp) pull the losing side's output down
  while M25/M26 (PMOS 6/0.15, gates snb/spb from the inverters M21..M24, P 4 / N 2) pull the
  other output up in the same step; the hold latch M15..M18 (P 2, N 1) only keeps the decision
  through the reset phase. Before the two-row rework the rising output waited for the falling one through
  the hold latch: on the first two-row layout that stage took 0.34 of the 1.06 ns at ss/hrhc.
- Dummies MD1/MD2 (3/0.15) beside the input pair, all terminals on VSS.

## Layout (`layout/comparator.tcl`, view in `mag/`)

37.7 um x 19.8 um (746 um2; eight comparators take 0.006 mm2 of the 0.25 mm2 budget). Two rows
of kit-generated devices face one met2 channel, mirror-symmetric about the latch core's centre
line: the input stage in the bottom row (ABBA pair with dummies, split tail at its ends, the two
gate straps of each half side by side so inp's and inn's see the same neighbours), the latch
core in the top row above it (one n-well, the regenerating PMOS pair at the centre, the NMOS
latch just outside), the output stage's NMOS beside the input stage and its PMOS in a well at
each end of the top row. Every latch-node riser is a short drop from the top row into the top
of the channel; the nets both rows use sit in its middle. Mirror partners' tracks are mirror
images (their spans made equal), pairs sit between grounded shield tracks, nets that never cross
the axis share a slot (sn|sp, snb|spb), and the tail's track is 0.8 um wide so its IR drop does
not favour the outer (inp) devices over the inner (inn) ones (it alone made 0.5 mV of systematic
threshold at ss/hrhc). The layout script proves that no two risers of different nets meet and
moves devices apart, symmetrically, where they would. Guard ring (VSS) around the cell, p-tap
strips under and over the NMOS, n-tap strips (VDD) in the wells. The systematic threshold of the
extracted layout at each corner and common mode is in the bench notes under Figures.

## Figures

Measured by `make CELL=comparator signoff`; limits, their reasons and every condition are in
`spec/spec_table.md`. sch = xschem netlist; rcx = flat R+C extraction of the layout in the
corner's own RC extraction corner (Magic `ngspice(<rc>)`): tt with nominal, ss with high-R
high-C (hrhc), ff with low-R low-C (lrlc), at 27 C and 1.8 V. Stretch lines (gate nothing):
ss at 125 C and 1.71 V (hrhc), ff at -40 C and 1.89 V (lrlc), ss and fs at -40 C and 1.71 V
(hrhc; tres and lost decisions), ss at 125 C and 1.89 V (hrhc; supply current), sf and fs at
27 C and 1.8 V (nominal wiring; tres and supply current, which depend on the N/P balance:
`spec/hand_analysis.md` Sec. 9). `ss_rcnom` /
`ff_rcnom` are the ss and ff devices with the nominal extraction, printed to show what each RC
corner costs. Every figure is cross-checked by a second bench (below the spec lines).

<!-- figures: generated by `make CELL=comparator datasheet` from a sign-off run; `make test` compares them with its own run -->

| row | corner | view | value | limit | margin | status |
|---|---|---|---|---|---|---|
| comp.tres | tt | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | UNMET |
| comp.tres | tt | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | UNMET |
| comp.tres | ss | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | UNMET |
| comp.tres | ss | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | UNMET |
| comp.tres | ff | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | UNMET |
| comp.tres | ff | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | UNMET |
| comp.tres | ss_125C_1v71 | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | ss_125C_1v71 | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | ff_n40C_1v89 | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | ff_n40C_1v89 | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | ss_n40C_1v71 | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | ss_n40C_1v71 | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | fs_n40C_1v71 | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | fs_n40C_1v71 | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | ss_rcnom | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (rcref) |
| comp.tres | ff_rcnom | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (rcref) |
| comp.tres | sf | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | sf | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | fs | sch | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.tres | fs | rcx | 10 ns | <= 0.625 ns (specified 1.25) | -9.375 ns (-1500.0 %) | MISS (stretch) |
| comp.lost | tt | sch | 30 decisions | <= 0 decisions | -30 decisions | UNMET |
| comp.lost | tt | rcx | 24 decisions | <= 0 decisions | -24 decisions | UNMET |
| comp.lost | ss | sch | 30 decisions | <= 0 decisions | -30 decisions | UNMET |
| comp.lost | ss | rcx | 24 decisions | <= 0 decisions | -24 decisions | UNMET |
| comp.lost | ff | sch | 30 decisions | <= 0 decisions | -30 decisions | UNMET |
| comp.lost | ff | rcx | 24 decisions | <= 0 decisions | -24 decisions | UNMET |
| comp.lost | ss_125C_1v71 | sch | 26 decisions | <= 0 decisions | -26 decisions | MISS (stretch) |
| comp.lost | ss_125C_1v71 | rcx | 24 decisions | <= 0 decisions | -24 decisions | MISS (stretch) |
| comp.lost | ff_n40C_1v89 | sch | 30 decisions | <= 0 decisions | -30 decisions | MISS (stretch) |
| comp.lost | ff_n40C_1v89 | rcx | 24 decisions | <= 0 decisions | -24 decisions | MISS (stretch) |
| comp.lost | ss_n40C_1v71 | sch | 24 decisions | <= 0 decisions | -24 decisions | MISS (stretch) |
| comp.lost | ss_n40C_1v71 | rcx | 24 decisions | <= 0 decisions | -24 decisions | MISS (stretch) |
| comp.lost | fs_n40C_1v71 | sch | 30 decisions | <= 0 decisions | -30 decisions | MISS (stretch) |
| comp.lost | fs_n40C_1v71 | rcx | 24 decisions | <= 0 decisions | -24 decisions | MISS (stretch) |
| comp.idd | tt | sch | 22.32 uA | <= 50 uA | +27.68 uA (55.4 %) | PASS |
| comp.idd | tt | rcx | 42.21 uA | <= 50 uA | +7.79 uA (15.6 %) | PASS |
| comp.idd | ss | sch | 22.43 uA | <= 50 uA | +27.57 uA (55.1 %) | PASS |
| comp.idd | ss | rcx | 46.85 uA | <= 50 uA | +3.149 uA (6.3 %) | PASS |
| comp.idd | ff | sch | 22.24 uA | <= 50 uA | +27.76 uA (55.5 %) | PASS |
| comp.idd | ff | rcx | 40.72 uA | <= 50 uA | +9.284 uA (18.6 %) | PASS |
| comp.idd | ss_125C_1v71 | sch | 23.08 uA | <= 50 uA | +26.92 uA (53.8 %) | PASS |
| comp.idd | ss_125C_1v71 | rcx | 47.33 uA | <= 50 uA | +2.673 uA (5.3 %) | PASS |
| comp.idd | ff_n40C_1v89 | sch | 22.08 uA | <= 50 uA | +27.92 uA (55.8 %) | PASS |
| comp.idd | ff_n40C_1v89 | rcx | 40.88 uA | <= 50 uA | +9.116 uA (18.2 %) | PASS |
| comp.idd | ss_125C_1v89 | sch | 25.43 uA | <= 50 uA | +24.57 uA (49.1 %) | PASS |
| comp.idd | ss_125C_1v89 | rcx | 52.78 uA | <= 50 uA | -2.777 uA (-5.6 %) | MISS (stretch) |
| comp.idd | ss_rcnom | rcx | 41.95 uA | <= 50 uA | +8.053 uA (16.1 %) | PASS |
| comp.idd | ff_rcnom | rcx | 42.57 uA | <= 50 uA | +7.428 uA (14.9 %) | PASS |
| comp.idd | sf | sch | 21.43 uA | <= 50 uA | +28.57 uA (57.1 %) | PASS |
| comp.idd | sf | rcx | 41.53 uA | <= 50 uA | +8.466 uA (16.9 %) | PASS |
| comp.idd | fs | sch | 23.11 uA | <= 50 uA | +26.89 uA (53.8 %) | PASS |
| comp.idd | fs | rcx | 42.69 uA | <= 50 uA | +7.313 uA (14.6 %) | PASS |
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

RC-corner shift on the R+C view (corner extraction against nominal, same devices):

| row | corner | rc | value | value with nominal RC | shift |
|---|---|---|---|---|---|
| comp.tres | ss | hrhc | 10 ns | 10 ns | +0 ns (+0.0 %) |
| comp.idd | ss | hrhc | 46.85 uA | 41.95 uA | +4.904 uA (+11.7 %) |
| comp.tres | ff | lrlc | 10 ns | 10 ns | +0 ns (+0.0 %) |
| comp.idd | ff | lrlc | 40.72 uA | 42.57 uA | -1.856 uA (-4.4 %) |

Cross-checks (second bench against the row's bench):

| row | corner | view | first | second | difference | tol | status |
|---|---|---|---|---|---|---|---|
| comp.tres | tt | sch | 10 ns | 10 ns | +0 ns (0.0 %) | 10 % | PASS |
| comp.tres | tt | rcx | 10 ns | 10 ns | +0 ns (0.0 %) | 10 % | PASS |
| comp.lost | tt | sch | 30 decisions | 30 decisions | +0 decisions (0.0 %) | 25 % | PASS |
| comp.lost | tt | rcx | 24 decisions | 24 decisions | +0 decisions (0.0 %) | 25 % | PASS |
| comp.idd | tt | sch | 22.32 uA | 22.35 uA | +0.027 uA (0.1 %) | 2 % | PASS |
| comp.idd | tt | rcx | 42.21 uA | 42.18 uA | -0.0314 uA (0.1 %) | 2 % | PASS |
| comp.kick | tt | sch | 4.578 mV | 4.578 mV | +1e-05 mV (0.0 %) | 10 % | PASS |
| comp.kick | tt | rcx | 3.76 mV | 3.763 mV | +0.00262 mV (0.1 %) | 10 % | PASS |
| comp.kickvth | tt | sch | 0 mV | 0 mV | +0 mV | 10 % + 0.1 mV | PASS |
| comp.kickvth | tt | rcx | 0 mV | 0.01465 mV | +0.0146 mV | 10 % + 0.1 mV | PASS |
| comp.offset | tt | sch | 8.526 mV | 8.525 mV | -0.00122 mV (0.0 %) | 10 % | PASS |
| comp.offset | tt | rcx | 13.27 mV | 13.08 mV | -0.199 mV (1.5 %) | 10 % | PASS |

Row verdicts (every line and cross-check of a row; the worst gating line):

| row | kind | lines | worst line | margin | verdict |
|---|---|---|---|---|---|
| comp.tres | binding | 0/20 pass (6 gating) | tt/sch | -9.375 ns | UNMET |
| comp.lost | binding | 0/14 pass (6 gating) | tt/sch | -30 decisions | UNMET |
| comp.idd | binding | 17/18 pass (6 gating) | ss/rcx | +3.149 uA | PASS |
| comp.kick | binding | 6/6 pass (6 gating) | ff/sch | +4.922 mV | PASS |
| comp.kickvth | binding | 6/6 pass (6 gating) | ss/rcx | +0.475 mV | PASS |
| comp.offset | binding | 2/2 pass (2 gating) | tt/rcx | +6.726 mV | PASS |

Unmet list, binding figures not met (spec/unmet.md):
- comp.tres tt sch: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) every measured 1 mV decision is wrong, so tres reads the whole period (10 ns) at Vcm 0.85, 0.9 and 0.95 V: the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the two switch points 24.8-30.2 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history; on the schematic a right decision would not be held either: the own charge, still against it while the clock falls, overturns it about 0.7 ns after the fall (decisions of 30 to 200 mV overturned, 400 mV held, at Vcm 0.9 V, measured apart; a step after the fall did not) -- now: tt/sch UNMET
- comp.tres tt rcx: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) every measured 1 mV decision is wrong, so tres reads the whole period (10 ns) at Vcm 0.85, 0.9 and 0.95 V: the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the two switch points 21.5-27.3 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history -- now: tt/rcx UNMET
- comp.tres ss sch: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) every measured 1 mV decision is wrong, so tres reads the whole period (10 ns) at Vcm 0.85, 0.9 and 0.95 V: the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the two switch points 23.9-27.9 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history; on the schematic the own charge, still against a decision while the clock falls, also overturns held decisions of 50 mV (comp.lost) -- now: ss/sch UNMET
- comp.tres ss rcx: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) every measured 1 mV decision is wrong, so tres reads the whole period (10 ns) at Vcm 0.85, 0.9 and 0.95 V: the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the two switch points 19.0-25.5 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history; and on a quiet input it resolved in 0.896 ns (the sign-off before this timing), beyond the hand analysis's 0.625 ns as well -- now: ss/rcx UNMET
- comp.tres ff sch: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) every measured 1 mV decision is wrong, so tres reads the whole period (10 ns) at Vcm 0.85, 0.9 and 0.95 V: the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the two switch points 26.1-33.6 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history; on the schematic the own charge, still against a decision while the clock falls, also overturns held decisions of 50 mV (comp.lost) -- now: ff/sch UNMET
- comp.tres ff rcx: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) every measured 1 mV decision is wrong, so tres reads the whole period (10 ns) at Vcm 0.85, 0.9 and 0.95 V: the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the two switch points 23.6-28.8 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history -- now: ff/rcx UNMET
- comp.lost tt sch: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) all 30 decisions are lost: the 24 of 1 mV because the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the switch points 24.8-30.2 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history; the 6 of 50 mV because the own charge, still against the decision while the clock falls, overturns it about 0.7 ns after the fall (decisions of 30 to 200 mV overturned, 400 mV held, at Vcm 0.9 V, measured apart; a step after the fall did not) -- now: tt/sch UNMET
- comp.lost tt rcx: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) 24 of the 30 decisions are lost, every one of 1 mV (those of 50 mV are written and held): the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the switch points 21.6-27.4 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history -- now: tt/rcx UNMET
- comp.lost ss sch: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) all 30 decisions are lost: the 24 of 1 mV because the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the switch points 24.0-27.8 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history; the 6 of 50 mV because the own charge, still against the decision while the clock falls, overturns it (as at tt, measured apart) -- now: ss/sch UNMET
- comp.lost ss rcx: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) 24 of the 30 decisions are lost, every one of 1 mV (those of 50 mV are written and held): the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the switch points 19.0-25.6 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history -- now: ss/rcx UNMET
- comp.lost ff sch: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) all 30 decisions are lost: the 24 of 1 mV because the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the switch points 26.2-33.6 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history; the 6 of 50 mV because the own charge, still against the decision while the clock falls, overturns it (as at tt, measured apart) -- now: ff/sch UNMET
- comp.lost ff rcx: with the modulator's input timing (spec/hand_analysis.md, Sec. 4.4: the last step 0.9 V from the opposite side 0.625 ns before the edge, the own charge 0.9 V against the decision 0.625 ns after it) 24 of the 30 decisions are lost, every one of 1 mV (those of 50 mV are written and held): the drain nodes dn/dp (and the tail) are not reset, so the last step leaves the switch points 23.6-28.8 mV either side of the threshold (the memory, INFO) and a 1 mV input follows its history -- now: ff/rcx UNMET
Unmet list, items of the specification not built (42, spec/unmet.md; spec/coverage.md says where each is to be built):

| cell | gate | status | detail |
|---|---|---|---|
| comparator | drc_klayout | PASS | 0 errors |
| comparator | drc_magic | PASS | 0 errors |
| comparator | lvs | PASS | Circuits match uniquely, no property errors |
| comparator | rcx_hrhc | PASS | ngspice(hrhc): 2 device kinds with the schematic's W, 234 R (55311 ohm), 346 C (277.5 fF), all 14 signal nets loaded |
| comparator | rcx_lrlc | PASS | ngspice(lrlc): 2 device kinds with the schematic's W, 234 R (30344 ohm), 346 C (203.7 fF), all 14 signal nets loaded |
| comparator | rcx_nom | PASS | ngspice(): 2 device kinds with the schematic's W, 234 R (41541 ohm), 346 C (222.4 fF), all 14 signal nets loaded |

Bench notes (INFO lines of the runs):

- tb_comparator_idd-ff-rcx: comp.idd vth_mV 0.00017 (up 24.9, down -24.8997)
- tb_comparator_idd-ff-rcx: comp.idd_10mV_uA 41.058
- tb_comparator_idd-ff-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ff-rcx: comp.cclk_fF 30.926 (rising edge charge / VDD)
- tb_comparator_idd-ff-rcx: comp.cclk_fall_fF 30.9218 (falling edge charge / VDD)
- tb_comparator_idd-ff-rcx: comp.idd_edge_uA 44.7325 (+/-25.8998 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ff-sch: comp.idd vth_mV -0.19981 (up 28, down -28.3996)
- tb_comparator_idd-ff-sch: comp.idd_10mV_uA 22.3994
- tb_comparator_idd-ff-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ff-sch: comp.cclk_fF 18.1576 (rising edge charge / VDD)
- tb_comparator_idd-ff-sch: comp.cclk_fall_fF 18.0773 (falling edge charge / VDD)
- tb_comparator_idd-ff-sch: comp.idd_edge_uA 28.4652 (+/-29.1998 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd vth_mV 0.00015 (up 21.4, down -21.3997)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd_10mV_uA 41.2681
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.cclk_fF 30.7207 (rising edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.cclk_fall_fF 30.7105 (falling edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd_edge_uA 44.1331 (+/-22.3999 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd vth_mV -0.749855 (up 24, down -25.4997)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd_10mV_uA 22.2258
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ff_n40C_1v89-sch: comp.cclk_fF 17.9379 (rising edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.cclk_fall_fF 17.8844 (falling edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd_edge_uA 27.9606 (+/-25.7499 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd-ff_rcnom-rcx: comp.idd vth_mV -0.149895 (up 26.1, down -26.3998)
- tb_comparator_idd-ff_rcnom-rcx: comp.idd_10mV_uA 42.9291
- tb_comparator_idd-ff_rcnom-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ff_rcnom-rcx: comp.cclk_fF 32.6175 (rising edge charge / VDD)
- tb_comparator_idd-ff_rcnom-rcx: comp.cclk_fall_fF 32.6183 (falling edge charge / VDD)
- tb_comparator_idd-ff_rcnom-rcx: comp.idd_edge_uA 45.3186 (+/-27.2499 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-fs-rcx: comp.idd vth_mV 0.000115 (up 22.2, down -22.1998)
- tb_comparator_idd-fs-rcx: comp.idd_10mV_uA 43.0172
- tb_comparator_idd-fs-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-fs-rcx: comp.cclk_fF 31.8816 (rising edge charge / VDD)
- tb_comparator_idd-fs-rcx: comp.cclk_fall_fF 31.8852 (falling edge charge / VDD)
- tb_comparator_idd-fs-rcx: comp.idd_edge_uA 45.2592 (+/-23.1999 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-fs-sch: comp.idd vth_mV 0.000145 (up 25.5, down -25.4997)
- tb_comparator_idd-fs-sch: comp.idd_10mV_uA 23.2132
- tb_comparator_idd-fs-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-fs-sch: comp.cclk_fF 17.518 (rising edge charge / VDD)
- tb_comparator_idd-fs-sch: comp.cclk_fall_fF 17.4162 (falling edge charge / VDD)
- tb_comparator_idd-fs-sch: comp.idd_edge_uA 29.2048 (+/-26.4999 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd-sf-rcx: comp.idd vth_mV -0.149895 (up 26.1, down -26.3998)
- tb_comparator_idd-sf-rcx: comp.idd_10mV_uA 41.8187
- tb_comparator_idd-sf-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-sf-rcx: comp.cclk_fF 32.3242 (rising edge charge / VDD)
- tb_comparator_idd-sf-rcx: comp.cclk_fall_fF 32.3256 (falling edge charge / VDD)
- tb_comparator_idd-sf-rcx: comp.idd_edge_uA 43.8398 (+/-27.2499 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-sf-sch: comp.idd vth_mV -0.349875 (up 29.3, down -29.9998)
- tb_comparator_idd-sf-sch: comp.idd_10mV_uA 21.5202
- tb_comparator_idd-sf-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-sf-sch: comp.cclk_fF 17.854 (rising edge charge / VDD)
- tb_comparator_idd-sf-sch: comp.cclk_fall_fF 17.777 (falling edge charge / VDD)
- tb_comparator_idd-sf-sch: comp.idd_edge_uA 26.7388 (+/-30.6499 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd-ss-rcx: comp.idd vth_mV -0.49988 (up 21.1, down -22.0998)
- tb_comparator_idd-ss-rcx: comp.idd_10mV_uA 47.2236
- tb_comparator_idd-ss-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ss-rcx: comp.cclk_fF 35.8824 (rising edge charge / VDD)
- tb_comparator_idd-ss-rcx: comp.cclk_fall_fF 35.888 (falling edge charge / VDD)
- tb_comparator_idd-ss-rcx: comp.idd_edge_uA 48.9675 (+/-22.5999 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss-sch: comp.idd vth_mV 0.05009 (up 26.9, down -26.7998)
- tb_comparator_idd-ss-sch: comp.idd_10mV_uA 22.5145
- tb_comparator_idd-ss-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ss-sch: comp.cclk_fF 17.239 (rising edge charge / VDD)
- tb_comparator_idd-ss-sch: comp.cclk_fall_fF 17.141 (falling edge charge / VDD)
- tb_comparator_idd-ss-sch: comp.idd_edge_uA 27.5806 (+/-27.8499 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd vth_mV -0.64994 (up 26.2, down -27.4999)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd_10mV_uA 47.6222
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ss_125C_1v71-rcx: comp.cclk_fF 36.2357 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.cclk_fall_fF 36.2418 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd_edge_uA 50.2279 (+/-27.8499 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd vth_mV 0.00012 (up 34.1, down -34.0998)
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd_10mV_uA 23.1534
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ss_125C_1v71-sch: comp.cclk_fF 17.578 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-sch: comp.cclk_fall_fF 17.465 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd_edge_uA 29.0672 (+/-35.0999 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd vth_mV -0.599825 (up 23.5, down -24.6997)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd_10mV_uA 53.2651
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ss_125C_1v89-rcx: comp.cclk_fF 36.4306 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.cclk_fall_fF 36.4377 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd_edge_uA 56.0015 (+/-25.0998 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd vth_mV 0.05008 (up 31.1, down -30.9998)
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd_10mV_uA 25.5487
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ss_125C_1v89-sch: comp.cclk_fF 17.7523 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-sch: comp.cclk_fall_fF 17.6517 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd_edge_uA 32.4399 (+/-32.0499 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd-ss_rcnom-rcx: comp.idd vth_mV 0.00012 (up 22.1, down -22.0998)
- tb_comparator_idd-ss_rcnom-rcx: comp.idd_10mV_uA 42.2691
- tb_comparator_idd-ss_rcnom-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-ss_rcnom-rcx: comp.cclk_fF 31.6169 (rising edge charge / VDD)
- tb_comparator_idd-ss_rcnom-rcx: comp.cclk_fall_fF 31.621 (falling edge charge / VDD)
- tb_comparator_idd-ss_rcnom-rcx: comp.idd_edge_uA 43.7996 (+/-23.0999 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-tt-rcx: comp.idd vth_mV -0.499815 (up 23.5, down -24.4996)
- tb_comparator_idd-tt-rcx: comp.idd_10mV_uA 42.5361
- tb_comparator_idd-tt-rcx: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-tt-rcx: comp.cclk_fF 32.1053 (rising edge charge / VDD)
- tb_comparator_idd-tt-rcx: comp.cclk_fall_fF 32.1077 (falling edge charge / VDD)
- tb_comparator_idd-tt-rcx: comp.idd_edge_uA 44.5297 (+/-24.9998 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-tt-sch: comp.idd vth_mV 0.000125 (up 26, down -25.9997)
- tb_comparator_idd-tt-sch: comp.idd_10mV_uA 22.4285
- tb_comparator_idd-tt-sch: comp.idd decisions of the input's sign (1 mV): 0 of 10
- tb_comparator_idd-tt-sch: comp.cclk_fF 17.6854 (rising edge charge / VDD)
- tb_comparator_idd-tt-sch: comp.cclk_fall_fF 17.5953 (falling edge charge / VDD)
- tb_comparator_idd-tt-sch: comp.idd_edge_uA 28.4206 (+/-26.9999 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 0 of 10)
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc vth_mV -0.0701904 (after a + -24.9725, after a - 24.8322)
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc charge in window: integ() 6748.61 fC, meas integ 6741.59 fC
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc decisions of the input's sign: 0 of 17
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc charge per clock cycle 421.788 fC
- tb_comparator_idd_xc-tt-sch: comp.idd_xc vth_mV 0 (after a + -25.8087, after a - 25.8087)
- tb_comparator_idd_xc-tt-sch: comp.idd_xc charge in window: integ() 3575.24 fC, meas integ 3554.45 fC
- tb_comparator_idd_xc-tt-sch: comp.idd_xc decisions of the input's sign: 0 of 17
- tb_comparator_idd_xc-tt-sch: comp.idd_xc charge per clock cycle 223.453 fC
- tb_comparator_kick-ff-rcx: comp.kick vth_source_mV 0.025 vth_ideal_mV 0.025 shift_mV 0 updown_source_mV 0.1 updown_ideal_mV 0.1 ramp_mV 2.4
- tb_comparator_kick-ff-rcx: comp.kick decision_minus next_slice_peak_mV 4.30987 at_next_edge_mV 0.0423302 other_slices_peak_mV 4.30987 before_edge_uV 0.587583
- tb_comparator_kick-ff-rcx: comp.kick decision_plus next_slice_peak_mV 4.29934 at_next_edge_mV -0.0490137 other_slices_peak_mV 4.29934 before_edge_uV -0.65982
- tb_comparator_kick-ff-sch: comp.kick vth_source_mV 0 vth_ideal_mV 0 shift_mV 0 updown_source_mV 0.05 updown_ideal_mV 0.05 ramp_mV 2.4
- tb_comparator_kick-ff-sch: comp.kick decision_minus next_slice_peak_mV 5.07841 at_next_edge_mV -0.00789989 other_slices_peak_mV 5.07841 before_edge_uV 0.132555
- tb_comparator_kick-ff-sch: comp.kick decision_plus next_slice_peak_mV 5.07841 at_next_edge_mV 0.00789984 other_slices_peak_mV 5.07841 before_edge_uV -0.132569
- tb_comparator_kick-ss-rcx: comp.kick vth_source_mV -0.425 vth_ideal_mV -0.45 shift_mV 0.025 updown_source_mV 0.6 updown_ideal_mV 0.55 ramp_mV 2.4
- tb_comparator_kick-ss-rcx: comp.kick decision_minus next_slice_peak_mV 2.39841 at_next_edge_mV 0.182002 other_slices_peak_mV 3.11719 before_edge_uV 4.64275
- tb_comparator_kick-ss-rcx: comp.kick decision_plus next_slice_peak_mV 2.40097 at_next_edge_mV -0.18732 other_slices_peak_mV 3.11667 before_edge_uV -4.69502
- tb_comparator_kick-ss-sch: comp.kick vth_source_mV 0 vth_ideal_mV 0 shift_mV 0 updown_source_mV 0.05 updown_ideal_mV 0.05 ramp_mV 2.4
- tb_comparator_kick-ss-sch: comp.kick decision_minus next_slice_peak_mV 4.04687 at_next_edge_mV -0.00271207 other_slices_peak_mV 4.04687 before_edge_uV 0.0192588
- tb_comparator_kick-ss-sch: comp.kick decision_plus next_slice_peak_mV 4.04687 at_next_edge_mV 0.0027121 other_slices_peak_mV 4.04687 before_edge_uV -0.0191641
- tb_comparator_kick-tt-rcx: comp.kick vth_source_mV -0.075 vth_ideal_mV -0.075 shift_mV 0 updown_source_mV 0.2 updown_ideal_mV 0.2 ramp_mV 2.4
- tb_comparator_kick-tt-rcx: comp.kick decision_minus next_slice_peak_mV 3.7555 at_next_edge_mV 0.0832418 other_slices_peak_mV 3.76037 before_edge_uV 1.1168
- tb_comparator_kick-tt-rcx: comp.kick decision_plus next_slice_peak_mV 3.74918 at_next_edge_mV -0.0865167 other_slices_peak_mV 3.75373 before_edge_uV -1.20751
- tb_comparator_kick-tt-sch: comp.kick vth_source_mV 0 vth_ideal_mV 0 shift_mV 0 updown_source_mV 0.05 updown_ideal_mV 0.05 ramp_mV 2.4
- tb_comparator_kick-tt-sch: comp.kick decision_minus next_slice_peak_mV 4.57817 at_next_edge_mV -0.00466575 other_slices_peak_mV 4.57817 before_edge_uV 0.0775541
- tb_comparator_kick-tt-sch: comp.kick decision_plus next_slice_peak_mV 4.57817 at_next_edge_mV 0.00466574 other_slices_peak_mV 4.57817 before_edge_uV -0.077518
- tb_comparator_kick_xc-tt-rcx: comp.kick_xc vth_source_mV -0.0634766 vth_ideal_mV -0.078125 shift_mV 0.0146484 hyst_source_uV -195.312 hyst_ideal_uV -126.953
- tb_comparator_kick_xc-tt-rcx: comp.kick_xc decision_plus other_slices_peak_mV 3.7565
- tb_comparator_kick_xc-tt-rcx: comp.kick_xc decision_minus other_slices_peak_mV 3.76299
- tb_comparator_kick_xc-tt-sch: comp.kick_xc vth_source_mV 0 vth_ideal_mV 0 shift_mV 0 hyst_source_uV -48.8281 hyst_ideal_uV -9.76562
- tb_comparator_kick_xc-tt-sch: comp.kick_xc decision_plus other_slices_peak_mV 4.57818
- tb_comparator_kick_xc-tt-sch: comp.kick_xc decision_minus other_slices_peak_mV 4.57818
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.85 threshold_mV -0.09991 (first + written going up at 23.6, first - going down at -23.7998: memory 23.6999 mV)
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.85 lost 8 of 10, worst held swing -0.999993 VDD
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.9 threshold_mV 0.100325 (first + written going up at 25.2, first - going down at -24.9993: memory 25.0997 mV)
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.9 lost 8 of 10, worst held swing -0.999993 VDD
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.95 threshold_mV 0.00034 (first + written going up at 28.8, first - going down at -28.7993: memory 28.7997 mV)
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.95 lost 8 of 10, worst held swing -0.999993 VDD
- tb_comparator_lost-ff-sch: comp.lost vcm 0.85 threshold_mV 0.000225 (first + written going up at 26.2, first - going down at -26.1996: memory 26.1998 mV)
- tb_comparator_lost-ff-sch: comp.lost vcm 0.85 lost 10 of 10, worst held swing -0.99999 VDD
- tb_comparator_lost-ff-sch: comp.lost vcm 0.9 threshold_mV 0.000375 (first + written going up at 28.4, first - going down at -28.3993: memory 28.3996 mV)
- tb_comparator_lost-ff-sch: comp.lost vcm 0.9 lost 10 of 10, worst held swing -0.99999 VDD
- tb_comparator_lost-ff-sch: comp.lost vcm 0.95 threshold_mV -0.299725 (first + written going up at 33, first - going down at -33.5994: memory 33.2997 mV)
- tb_comparator_lost-ff-sch: comp.lost vcm 0.95 lost 10 of 10, worst held swing -0.99999 VDD
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.85 threshold_mV 0.00011 (first + written going up at 19.6, first - going down at -19.5998: memory 19.5999 mV)
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.85 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.9 threshold_mV 0.00029 (first + written going up at 21.4, first - going down at -21.3994: memory 21.3997 mV)
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.9 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.95 threshold_mV 0.000375 (first + written going up at 24.4, first - going down at -24.3993: memory 24.3996 mV)
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.95 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.85 threshold_mV 0.00029 (first + written going up at 21.4, first - going down at -21.3994: memory 21.3997 mV)
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.85 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.9 threshold_mV -0.299725 (first + written going up at 25, first - going down at -25.5995: memory 25.2997 mV)
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.9 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.95 threshold_mV -0.499675 (first + written going up at 28, first - going down at -28.9994: memory 28.4997 mV)
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.95 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.85 threshold_mV -0.19981 (first + written going up at 18.2, first - going down at -18.5996: memory 18.3998 mV)
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.85 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.9 threshold_mV -0.29966 (first + written going up at 20.2, first - going down at -20.7993: memory 20.4997 mV)
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.9 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.95 threshold_mV -0.49986 (first + written going up at 22.2, first - going down at -23.1997: memory 22.6999 mV)
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.95 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.85 threshold_mV 0.10029 (first + written going up at 21.6, first - going down at -21.3994: memory 21.4997 mV)
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.85 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.9 threshold_mV 0.00021 (first + written going up at 22.4, first - going down at -22.3996: memory 22.3998 mV)
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.9 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.95 threshold_mV 7.5E-05 (first + written going up at 24, first - going down at -23.9998: memory 23.9999 mV)
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.95 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.85 threshold_mV -0.39991 (first + written going up at 19, first - going down at -19.7998: memory 19.3999 mV)
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.85 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.9 threshold_mV -0.499775 (first + written going up at 21.2, first - going down at -22.1996: memory 21.6998 mV)
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.9 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.95 threshold_mV -1.09972 (first + written going up at 23.4, first - going down at -25.5995: memory 24.4997 mV)
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.95 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost-ss-sch: comp.lost vcm 0.85 threshold_mV 7.5E-05 (first + written going up at 24, first - going down at -23.9998: memory 23.9999 mV)
- tb_comparator_lost-ss-sch: comp.lost vcm 0.85 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-ss-sch: comp.lost vcm 0.9 threshold_mV 0.00016 (first + written going up at 27, first - going down at -26.9997: memory 26.9998 mV)
- tb_comparator_lost-ss-sch: comp.lost vcm 0.9 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-ss-sch: comp.lost vcm 0.95 threshold_mV 9E-05 (first + written going up at 27.8, first - going down at -27.7998: memory 27.7999 mV)
- tb_comparator_lost-ss-sch: comp.lost vcm 0.95 lost 10 of 10, worst held swing -1 VDD
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.85 threshold_mV -0.59974 (first + written going up at 24.6, first - going down at -25.7995: memory 25.1997 mV)
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.85 lost 8 of 10, worst held swing -0.999981 VDD
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.9 threshold_mV -0.599875 (first + written going up at 26.2, first - going down at -27.3998: memory 26.7999 mV)
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.9 lost 8 of 10, worst held swing -0.999981 VDD
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.95 threshold_mV -0.69989 (first + written going up at 30.2, first - going down at -31.5998: memory 30.8999 mV)
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.95 lost 8 of 10, worst held swing -0.999981 VDD
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.85 threshold_mV 0.000125 (first + written going up at 31.4, first - going down at -31.3998: memory 31.3999 mV)
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.85 lost 10 of 10, worst held swing -0.999974 VDD
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.9 threshold_mV 0.000225 (first + written going up at 34.2, first - going down at -34.1996: memory 34.1998 mV)
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.9 lost 8 of 10, worst held swing -0.999974 VDD
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.95 threshold_mV 0.00014 (first + written going up at 35.2, first - going down at -35.1997: memory 35.1999 mV)
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.95 lost 8 of 10, worst held swing -0.999974 VDD
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.85 threshold_mV -0.29981 (first + written going up at 18, first - going down at -18.5996: memory 18.2998 mV)
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.85 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.9 threshold_mV -0.39969 (first + written going up at 20.4, first - going down at -21.1994: memory 20.7997 mV)
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.9 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.95 threshold_mV -0.499925 (first + written going up at 23, first - going down at -23.9998: memory 23.4999 mV)
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.95 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.85 threshold_mV 0.00021 (first + written going up at 22.4, first - going down at -22.3996: memory 22.3998 mV)
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.85 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.9 threshold_mV 7.5E-05 (first + written going up at 24, first - going down at -23.9998: memory 23.9999 mV)
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.9 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.95 threshold_mV 0.10031 (first + written going up at 25.4, first - going down at -25.1994: memory 25.2997 mV)
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.95 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.85 threshold_mV 0.000275 (first + written going up at 21.6, first - going down at -21.5995: memory 21.5997 mV)
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.85 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.9 threshold_mV -0.29964 (first + written going up at 24, first - going down at -24.5993: memory 24.2996 mV)
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.9 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.95 threshold_mV -0.199875 (first + written going up at 27, first - going down at -27.3998: memory 27.1999 mV)
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.95 lost 8 of 10, worst held swing -1 VDD
- tb_comparator_lost-tt-sch: comp.lost vcm 0.85 threshold_mV 0.00034 (first + written going up at 24.8, first - going down at -24.7993: memory 24.7997 mV)
- tb_comparator_lost-tt-sch: comp.lost vcm 0.85 lost 10 of 10, worst held swing -0.999999 VDD
- tb_comparator_lost-tt-sch: comp.lost vcm 0.9 threshold_mV -0.39976 (first + written going up at 25.2, first - going down at -25.9995: memory 25.5998 mV)
- tb_comparator_lost-tt-sch: comp.lost vcm 0.9 lost 10 of 10, worst held swing -0.999999 VDD
- tb_comparator_lost-tt-sch: comp.lost vcm 0.95 threshold_mV 0.000225 (first + written going up at 30.2, first - going down at -30.1995: memory 30.1998 mV)
- tb_comparator_lost-tt-sch: comp.lost vcm 0.95 lost 10 of 10, worst held swing -0.999999 VDD
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.95 threshold_mV -0.0976562 (after a + -27.3926, after a - 27.1973)
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.95 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.9 threshold_mV -0.0488281 (after a + -24.9512, after a - 24.8535)
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.9 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.85 threshold_mV 0 (after a + -22.0215, after a - 22.0215)
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.85 lost 8 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.95 threshold_mV 0 (after a + -30.0293, after a - 30.0293)
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.95 lost 10 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.9 threshold_mV 0 (after a + -25.8301, after a - 25.8301)
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.9 lost 10 of 10, worst held swing -1.00001 VDD
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.85 threshold_mV 0 (after a + -24.5605, after a - 24.5605)
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.85 lost 10 of 10, worst held swing -1.00001 VDD
- tb_comparator_offset-tt-rcx: comp.offset mean_mV 1.3 sigma_mV 3.99144 samples 20
- tb_comparator_offset-tt-sch: comp.offset mean_mV 0.275 sigma_mV 2.75048 samples 20
- tb_comparator_offset_xc-tt-rcx: comp.offset mean_mV 1.32422 sigma_mV 3.91699 samples 20
- tb_comparator_offset_xc-tt-rcx: comp.offset_xc memory_flips 55 bisections_per_sample 2 halvings 9
- tb_comparator_offset_xc-tt-sch: comp.offset mean_mV 0.257812 sigma_mV 2.7558 samples 20
- tb_comparator_offset_xc-tt-sch: comp.offset_xc memory_flips 59 bisections_per_sample 2 halvings 9
- tb_comparator_tres-ff-rcx: comp.vth_mV vcm 0.85 0.100055 (up 23.8, down -23.5999: memory 23.6999 mV)
- tb_comparator_tres-ff-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ff-rcx: comp.vth_mV vcm 0.9 0.00017 (up 24.9, down -24.8997: memory 24.8998 mV)
- tb_comparator_tres-ff-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ff-rcx: comp.vth_mV vcm 0.95 0.000175 (up 28.8, down -28.7996: memory 28.7998 mV)
- tb_comparator_tres-ff-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ff-sch: comp.vth_mV vcm 0.85 0.00012 (up 26.1, down -26.0998: memory 26.0999 mV)
- tb_comparator_tres-ff-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.79998 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.79998 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ff-sch: comp.vth_mV vcm 0.9 0.00019 (up 28.4, down -28.3996: memory 28.3998 mV)
- tb_comparator_tres-ff-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.79998 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.79998 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ff-sch: comp.vth_mV vcm 0.95 -1.04986 (up 31.5, down -33.5997: memory 32.5499 mV)
- tb_comparator_tres-ff-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.79998 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.79998 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.vth_mV vcm 0.85 0.100065 (up 19.6, down -19.3999: memory 19.4999 mV)
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.vth_mV vcm 0.9 0.00015 (up 21.4, down -21.3997: memory 21.3999 mV)
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.vth_mV vcm 0.95 -0.04981 (up 24.3, down -24.3996: memory 24.3498 mV)
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ff_n40C_1v89-sch: comp.vth_mV vcm 0.85 -0.04985 (up 21.3, down -21.3997: memory 21.3498 mV)
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ff_n40C_1v89-sch: comp.vth_mV vcm 0.9 -0.749855 (up 24, down -25.4997: memory 24.7499 mV)
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ff_n40C_1v89-sch: comp.vth_mV vcm 0.95 -1.14987 (up 27.5, down -29.7997: memory 28.6499 mV)
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.89 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ff_rcnom-rcx: comp.vth_mV vcm 0.85 8E-05 (up 23, down -22.9998: memory 22.9999 mV)
- tb_comparator_tres-ff_rcnom-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_rcnom-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_rcnom-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ff_rcnom-rcx: comp.vth_mV vcm 0.9 -0.149895 (up 26.1, down -26.3998: memory 26.2499 mV)
- tb_comparator_tres-ff_rcnom-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_rcnom-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_rcnom-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ff_rcnom-rcx: comp.vth_mV vcm 0.95 -0.199805 (up 27.9, down -28.2996: memory 28.0998 mV)
- tb_comparator_tres-ff_rcnom-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_rcnom-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-ff_rcnom-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-fs-rcx: comp.vth_mV vcm 0.85 0.050195 (up 20.4, down -20.2996: memory 20.3498 mV)
- tb_comparator_tres-fs-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-fs-rcx: comp.vth_mV vcm 0.9 0.000115 (up 22.2, down -22.1998: memory 22.1999 mV)
- tb_comparator_tres-fs-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-fs-rcx: comp.vth_mV vcm 0.95 -0.04985 (up 25.3, down -25.3997: memory 25.3498 mV)
- tb_comparator_tres-fs-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-fs-sch: comp.vth_mV vcm 0.85 -0.099945 (up 23.4, down -23.5999: memory 23.4999 mV)
- tb_comparator_tres-fs-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-fs-sch: comp.vth_mV vcm 0.9 0.000145 (up 25.5, down -25.4997: memory 25.4999 mV)
- tb_comparator_tres-fs-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-fs-sch: comp.vth_mV vcm 0.95 0.050105 (up 26.5, down -26.3998: memory 26.4499 mV)
- tb_comparator_tres-fs-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.79999 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.vth_mV vcm 0.85 -0.2499 (up 18.1, down -18.5998: memory 18.3499 mV)
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.vth_mV vcm 0.9 -0.349825 (up 20.1, down -20.7996: memory 20.4498 mV)
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.vth_mV vcm 0.95 -0.449925 (up 22.2, down -23.0998: memory 22.6499 mV)
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-fs_n40C_1v71-sch: comp.vth_mV vcm 0.85 0.05015 (up 21.5, down -21.3997: memory 21.4498 mV)
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-fs_n40C_1v71-sch: comp.vth_mV vcm 0.9 0.000105 (up 22.4, down -22.3998: memory 22.3999 mV)
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-fs_n40C_1v71-sch: comp.vth_mV vcm 0.95 -0.04996 (up 23.9, down -23.9999: memory 23.95 mV)
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-sf-rcx: comp.vth_mV vcm 0.85 0.35008 (up 23.7, down -22.9998: memory 23.3499 mV)
- tb_comparator_tres-sf-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-sf-rcx: comp.vth_mV vcm 0.9 -0.149895 (up 26.1, down -26.3998: memory 26.2499 mV)
- tb_comparator_tres-sf-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-sf-rcx: comp.vth_mV vcm 0.95 -0.199855 (up 29.1, down -29.4997: memory 29.2999 mV)
- tb_comparator_tres-sf-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-sf-sch: comp.vth_mV vcm 0.85 -0.149805 (up 28, down -28.2996: memory 28.1498 mV)
- tb_comparator_tres-sf-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-sf-sch: comp.vth_mV vcm 0.9 -0.349875 (up 29.3, down -29.9998: memory 29.6499 mV)
- tb_comparator_tres-sf-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-sf-sch: comp.vth_mV vcm 0.95 -1.04985 (up 35.2, down -37.2997: memory 36.2499 mV)
- tb_comparator_tres-sf-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-sf-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ss-rcx: comp.vth_mV vcm 0.85 -0.449955 (up 19, down -19.8999: memory 19.45 mV)
- tb_comparator_tres-ss-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ss-rcx: comp.vth_mV vcm 0.9 -0.44988 (up 21.2, down -22.0998: memory 21.6499 mV)
- tb_comparator_tres-ss-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ss-rcx: comp.vth_mV vcm 0.95 -0.999855 (up 23.5, down -25.4997: memory 24.4999 mV)
- tb_comparator_tres-ss-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ss-sch: comp.vth_mV vcm 0.85 -0.04996 (up 23.9, down -23.9999: memory 23.95 mV)
- tb_comparator_tres-ss-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ss-sch: comp.vth_mV vcm 0.9 0.100095 (up 26.9, down -26.6998: memory 26.7999 mV)
- tb_comparator_tres-ss-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ss-sch: comp.vth_mV vcm 0.95 -0.049955 (up 27.8, down -27.8999: memory 27.85 mV)
- tb_comparator_tres-ss-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ss_125C_1v71-rcx: comp.vth_mV vcm 0.85 -0.549865 (up 24.6, down -25.6997: memory 25.1499 mV)
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.70997 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.70996 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ss_125C_1v71-rcx: comp.vth_mV vcm 0.9 -0.64994 (up 26.2, down -27.4999: memory 26.8499 mV)
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.70997 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.70996 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ss_125C_1v71-rcx: comp.vth_mV vcm 0.95 -0.29991 (up 30.2, down -30.7998: memory 30.4999 mV)
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.70997 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.70996 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ss_125C_1v71-sch: comp.vth_mV vcm 0.85 0.20008 (up 31.4, down -30.9998: memory 31.1999 mV)
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.70996 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.70995 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ss_125C_1v71-sch: comp.vth_mV vcm 0.9 0.00012 (up 34.1, down -34.0998: memory 34.0999 mV)
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.70996 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.70995 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ss_125C_1v71-sch: comp.vth_mV vcm 0.95 7.5E-05 (up 35.1, down -35.0999: memory 35.0999 mV)
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.70996 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.70995 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.vth_mV vcm 0.85 -0.2499 (up 18.1, down -18.5998: memory 18.3499 mV)
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.vth_mV vcm 0.9 -0.39984 (up 20.3, down -21.0997: memory 20.6998 mV)
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.vth_mV vcm 0.95 -0.249935 (up 22.9, down -23.3999: memory 23.1499 mV)
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.71001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ss_n40C_1v71-sch: comp.vth_mV vcm 0.85 0.00011 (up 22.3, down -22.2998: memory 22.2999 mV)
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ss_n40C_1v71-sch: comp.vth_mV vcm 0.9 0.15005 (up 24, down -23.6999: memory 23.85 mV)
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ss_n40C_1v71-sch: comp.vth_mV vcm 0.95 0.00016 (up 25.1, down -25.0997: memory 25.0998 mV)
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.71 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-ss_rcnom-rcx: comp.vth_mV vcm 0.85 0.000195 (up 20.3, down -20.2996: memory 20.2998 mV)
- tb_comparator_tres-ss_rcnom-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_rcnom-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_rcnom-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-ss_rcnom-rcx: comp.vth_mV vcm 0.9 0.00012 (up 22.1, down -22.0998: memory 22.0999 mV)
- tb_comparator_tres-ss_rcnom-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_rcnom-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_rcnom-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-ss_rcnom-rcx: comp.vth_mV vcm 0.95 -0.449885 (up 25.3, down -26.1998: memory 25.7499 mV)
- tb_comparator_tres-ss_rcnom-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.80001 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_rcnom-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-ss_rcnom-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-tt-rcx: comp.vth_mV vcm 0.85 -0.04986 (up 21.5, down -21.5997: memory 21.5499 mV)
- tb_comparator_tres-tt-rcx: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-rcx: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-rcx: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-tt-rcx: comp.vth_mV vcm 0.9 -0.499815 (up 23.5, down -24.4996: memory 23.9998 mV)
- tb_comparator_tres-tt-rcx: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-rcx: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-rcx: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-tt-rcx: comp.vth_mV vcm 0.95 -0.14993 (up 27, down -27.2999: memory 27.1499 mV)
- tb_comparator_tres-tt-rcx: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-rcx: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-rcx: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres-tt-sch: comp.vth_mV vcm 0.85 0.000175 (up 24.8, down -24.7996: memory 24.7998 mV)
- tb_comparator_tres-tt-sch: comp.tres vcm 0.85: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-sch: comp.tres vcm 0.85: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-sch: comp.tres_ns vcm 0.85 pos 10 neg 10
- tb_comparator_tres-tt-sch: comp.vth_mV vcm 0.9 0.000125 (up 26, down -25.9997: memory 25.9999 mV)
- tb_comparator_tres-tt-sch: comp.tres vcm 0.9: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-sch: comp.tres vcm 0.9: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-sch: comp.tres_ns vcm 0.9 pos 10 neg 10
- tb_comparator_tres-tt-sch: comp.vth_mV vcm 0.95 0.000115 (up 30.2, down -30.1998: memory 30.1999 mV)
- tb_comparator_tres-tt-sch: comp.tres vcm 0.95: decision - (threshold - 1 mV) wrong or not held (1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-sch: comp.tres vcm 0.95: decision + (threshold + 1 mV) wrong or not held (-1.8 V at the end of its period): counted as the whole period
- tb_comparator_tres-tt-sch: comp.tres_ns vcm 0.95 pos 10 neg 10
- tb_comparator_tres_xc-tt-rcx: comp.vth_mV vcm 0.95 -0.12207 (after pos -27.3987, after neg 27.1545, hysteresis -54553.2 uV)
- tb_comparator_tres_xc-tt-rcx: comp.tres_xc: vcm 0.95 polarity 1: decision wrong or not held (end 6.6523E-06 1.80001, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-rcx: comp.tres_xc: vcm 0.95 polarity -1: decision wrong or not held (end 6.22425E-06 1.80001, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-rcx: comp.vth_mV vcm 0.9 -0.0671387 (after pos -24.9695, after neg 24.8352, hysteresis -49804.7 uV)
- tb_comparator_tres_xc-tt-rcx: comp.tres_xc: vcm 0.9 polarity 1: decision wrong or not held (end 6.62851E-06 1.80001, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-rcx: comp.tres_xc: vcm 0.9 polarity -1: decision wrong or not held (end 6.20202E-06 1.80001, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-rcx: comp.vth_mV vcm 0.85 -0.0183105 (after pos -22.0398, after neg 22.0032, hysteresis -44043 uV)
- tb_comparator_tres_xc-tt-rcx: comp.tres_xc: vcm 0.85 polarity 1: decision wrong or not held (end 6.61743E-06 1.80001, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-rcx: comp.tres_xc: vcm 0.85 polarity -1: decision wrong or not held (end 6.19171E-06 1.80001, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-sch: comp.vth_mV vcm 0.95 0.00610352 (after pos -30.011, after neg 30.0232, hysteresis -60034.2 uV)
- tb_comparator_tres_xc-tt-sch: comp.tres_xc: vcm 0.95 polarity 1: decision wrong or not held (end 1.59536E-06 1.8, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-sch: comp.tres_xc: vcm 0.95 polarity -1: decision wrong or not held (end 1.59536E-06 1.8, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-sch: comp.vth_mV vcm 0.9 0 (after pos -25.8118, after neg 25.8118, hysteresis -51623.5 uV)
- tb_comparator_tres_xc-tt-sch: comp.tres_xc: vcm 0.9 polarity 1: decision wrong or not held (end 1.59537E-06 1.8, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-sch: comp.tres_xc: vcm 0.9 polarity -1: decision wrong or not held (end 1.59537E-06 1.8, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-sch: comp.vth_mV vcm 0.85 0.0244141 (after pos -24.5178, after neg 24.5667, hysteresis -49084.5 uV)
- tb_comparator_tres_xc-tt-sch: comp.tres_xc: vcm 0.85 polarity 1: decision wrong or not held (end 1.5954E-06 1.8, winner, loser): counted as the whole period, 10 ns
- tb_comparator_tres_xc-tt-sch: comp.tres_xc: vcm 0.85 polarity -1: decision wrong or not held (end 1.5954E-06 1.8, winner, loser): counted as the whole period, 10 ns

Extracted capacitance per net, RC corner hrhc (fF, coupling counted on both nets): VDD 31.55, VSS 212.63, clk 18.30, dn 27.26, dp 27.62, inn 18.72, inp 18.77, outn 30.57, outp 30.19, sn 19.01, snb 11.77, sp 18.27, spb 11.49, tail 39.53, xn 19.73, xp 19.65.

Extracted capacitance per net, RC corner lrlc (fF, coupling counted on both nets): VDD 26.92, VSS 156.58, clk 12.64, dn 19.80, dp 19.79, inn 12.77, inp 12.82, outn 22.81, outp 22.70, sn 13.00, snb 8.26, sp 12.81, spb 8.21, tail 30.09, xn 14.14, xp 14.10.

Extracted capacitance per net, RC corner nom (fF, coupling counted on both nets): VDD 28.56, VSS 170.74, clk 14.22, dn 21.38, dp 21.44, inn 14.14, inp 14.18, outn 24.63, outp 24.46, sn 14.90, snb 9.32, sp 14.58, spb 9.22, tail 32.02, xn 15.55, xp 15.50.

<!-- end of figures -->

## Before and after the two-row rework (comparator hardened)

Before: the first, one-row floorplan (53.9 x 15.9 um) with its circuit (input pair 16 um a
side at L 0.3, tail 4, latch 2, hold-latch overwrite by NMOS only, dn/dp reset), measured with
the benches of that time (a worktree at the commit of the one-row layout with the `bench/` and spec table of the two-row rework, the input changed 4-6 ns before each edge);
after: the figures above. rcx with each corner's own RC extraction.

| figure | corner | before sch | before rcx | after sch | after rcx |
|---|---|---|---|---|---|
| tres, worst over Vcm 0.85/0.9/0.95 V (ns) | tt | 0.403 | 1.026 | 0.301 | 0.615 |
| | ss | 0.482 | 1.485 (UNMET) | 0.367 | 0.896 (28 % margin) |
| | ff | 0.342 | 0.795 | 0.253 | 0.477 |
| | ss 125 C 1.71 V | - | 1.409 | 0.366 | 0.868 |
| | ss -40 C 1.71 V | - | 1.861 | 0.461 | 1.163 |
| | fs -40 C 1.71 V | - | no figure (decisions lost at 0.85 V) | 0.411 | 1.032 |
| tres at ss per Vcm 0.85 / 0.9 / 0.95 V (ns) | ss | 0.482 / 0.430 / 0.401 | 1.485 / 1.285 / 1.180 | 0.367 / 0.334 / 0.318 | 0.896 / 0.812 / 0.773 |
| lost decisions (of 30) | signoff corners | 0 | 0 | 0 | 0 |
| | fs -40 C 1.71 V | - | 4 | 0 | 0 |
| supply current, +-1 mV (uA) | tt | 19.6 | 43.5 | 21.4 | 41.6 |
| | ss | 19.6 | 49.0 (2 % margin) | 21.1 | 45.9 (8 % margin) |
| | ff | 19.6 | 41.8 | 21.8 | 40.8 |
| | ss 125 C 1.89 V | - | 56.0 | 25.1 | 53.4 (stretch, misses 50) |
| kickback, peak over the other paths' slices (mV) | tt | 1.33 | 1.13 | 4.58 | 3.76 |
| | ss | 1.21 | 0.89 | 4.05 | 3.12 |
| | ff | 1.46 | 1.28 | 5.08 | 4.31 |
| threshold shift on the 1 kOhm + 0.5 pF source (mV) | tt | 0 | 0.90 | 0 | 0 |
| | ss | 0 | 0.83 | 0 | 0.025 |
| | ff | 0 | 0.85 | 0 | 0 |
| clock-pin load (fF, rising-edge charge / VDD) | tt | 12.9 | 42.8 | 17.1 | 31.5 |
| | ss | 12.6 | 51.0 | 16.7 | 35.2 |
| offset, \|mean\| + 3 sigma (mV) | tt | 11.2 | 6.7 | 8.5 | 13.3 |

Extracted capacitance per net (fF, nominal / hrhc; coupling counted on both nets):

| net | before | after |
|---|---|---|
| xn, xp (latch nodes) | 21.8 / 27.9 | 15.6 / 19.7 |
| dn, dp | 19.4 / 24.9 | 21.4 / 27.3 |
| outn, outp | 25.0 / 30.5 | 24.6 / 30.6 |
| sn, sp | 10.9 / 13.4 | 14.9 / 19.0 |
| clk | 26.9 / 34.8 | 14.2 / 18.3 |
| tail | 27.4 / 33.9 | 32.0 / 39.5 |

What moved it: the latch nodes lost 29 % of their capacitance (their taps span 16 um instead
of 39, and their risers drop straight from the top row into the top of the channel); the
output stage pulls both outputs at once; the L 0.15 input pair and the larger tail keep the integration phase fast
at the low end of the common-mode window. dn/dp carry more capacitance than before (the larger
input pair's stripes and the risers from the top row), which the missing dn/dp reset more than
pays for in current. The threshold shift on the source is gone because every pair of nets now
couples equally to clk and to the other half (mirror-image tracks, the input straps side by
side, the wide tail track). The kickback is larger: without the dn/dp reset the drain nodes are
recharged through the latch NMOS, the loser's side later than the winner's, and the larger
input pair couples that difference to the inputs; a symmetric slow dn/dp reset (L 0.5) brought
it to 0.45-0.5 mV on the schematic but cost 8 uA at ss, above the 50 uA budget. The kick row's
limit (10 mV, its reason in the spec table) is what the loop can absorb; the transistor
modulator's SNDR row will confirm it.

Benches (`bench/`), each one ngspice run in its own folder; all take VDD and temperature from the
corner file `flow/sim.sh` writes from the spec table, and end with `comparator_conditions.inc`,
which reports the supply, clock period and high time, the load, the input common mode and the
source impedance the run really used
(`flow/check_conditions.tcl` holds them against the table):

The input's timing (tres, lost, idd and their cross-checks): the modulator's, from the hand
analysis of the first milestone (`spec/hand_analysis.md`, Sec. 3.6, 4.1 and 4.4). Each comparator
is clocked on the nominal phase, its delay (clock edge to the DAC's switch) is budgeted at
Ts/2K = 0.625 ns, and the DAC is gated by the decision: no charge moves on a path before its
comparator has decided. So the shared integrator output, the comparator's input, last moves when
the previous path's decision lands, 0.625 ns before this comparator's clock edge (50 %), a fast
step (within 50 ps) of up to 0.9 V differential (cs/cf = 1/4 of vin - vdac, vdac +/-1.8 V); the
op-amp's settling tail after it is the op-amp's budget and is left out. It is quiet from there
until 0.625 ns after the edge, when the path's own decision lands and its charge moves the input
by up to 0.9 V against that decision (g (x - d), d the new decision), then once a slice (1.25 ns)
by at most 0.9 V; the held decision must survive all of it until the next edge. The benches add
that history to the input (`Bhist`: -0.9 V times the sign of the decision the period expects,
times a window that is 0 from 0.625 ns before each edge to 0.625 ns after it, all steps 50 ps
long): the input sits 0.9 V on the side opposite to the coming decision (the worst case for
memory: the full step from the value under test), steps to the value under test 0.625 ns before
the edge, and steps 0.9 V against the decision 0.625 ns after it (its own charge, while the
clock is still high); 1.875 and 3.125 ns after the edge two more steps (each at most 0.9 V) take
it to the next period's opposite side (none where the next decision has the same sign), and the
next period's last step comes 9.375 ns after the edge, before a decision is read. The threshold
searches (ramps, bisections) keep the history before the edge and leave out the own charge alone
(their window stays closed to 1.875 ns after the edge, where the next slice's step comes): with
the own charge in them there is no threshold to find on the schematic, where the input 0.9 V
against a held decision while the clock falls overturns it about 0.7 ns after the fall (at tt
sch, Vcm 0.9 V, measured apart: decisions of 30, 50, 100 and 200 mV overturned, 400 mV held; the
same step 0.6 ns after the fall, at edge + 1.875 ns, left them alone), so a ramp's held signs
would follow the own charge, not the value under test. Their decisions count by the sign held
at the end of the period, as the measured ones do.

- `tb_comparator_tres`: clock 100 MHz, high one slice (1.25 ns at 50 %), 50 ps edges; 10 fF on
  each output; at each input common mode 0.85, 0.9, 0.95 V. Step 1 finds the netlist's
  threshold at that common mode with the history: a 4 mV-per-clock ramp over +-96 mV up (the
  history below) and down (the history above) finds the two switch points within 4 mV, then a
  0.1 mV-per-clock ramp over each (its coarse point -5 to +1 mV going up, +5 to -1 mV going
  down), each decision read by the sign it holds at the end of its period; threshold = mean of
  the two switch points (+-0.05 mV), half their difference the memory the last step leaves
  (INFO); about 2.2 us of simulated time a common mode. Step 2 applies threshold +50, -1, +1 mV
  in successive periods, the first (conditioning) on a quiet input, 50 mV so that it is "+"
  whatever the threshold the history gave (the mean of two switch points a memory moves reads
  -1.05 mV at ff sch, Vcm 0.95 V, where a quiet input's is 0: at +1 mV the conditioning decision
  went "-"), the two measured ones with the history, so both follow the opposite decision.
  tres = clock edge (50 %) to |outp - outn| = 0.9 VDD with the input's sign, the worst over
  common modes and polarities; a decision wrong or not held beyond 0.9 VDD at the end of its
  period counts as the whole period (10 ns, read from the clock): a lower bound of a time that
  never came, so the row misses rather than printing nothing (a missing figure could not stand
  in the unmet list, since its cross-check would fail). A conditioning decision wrong or a
  threshold not found: no figure.
- `tb_comparator_lost`: at each common mode, the threshold as in tres (the fine ramps at
  0.2 mV per clock, +-0.1 mV), then ten decisions, threshold -50 +1 -1 +1 -1 +50 -1 +1 -1 +1 mV
  (each value changed 4.375 ns after the edge before it, with a slice step), each with the
  history (0.9 V on its opposite side until 0.625 ns before its edge, 0.9 V against it from
  0.625 ns after, the next decision's last step 9.375 ns after), each read 9.9 ns after its
  clock edge: lost when the held outp - outn is not beyond 0.9 VDD with the input's sign. The
  figure is the count over the 30 decisions; INFO lines give the switch points (the memory), the
  count and the worst held swing per common mode.
- `tb_comparator_idd`: average VDD current over 10 periods, decision toggling every period at
  +-1 mV about the netlist's own threshold, with the history around every decision (its sign the
  toggle's), 10 fF loads; +-10 mV is printed beside it (INFO). On a quiet input 1 mV is the
  worse case: the latch lingers near metastability and conducts from VDD to ground meanwhile.
  The threshold is found as in tres (with the history, Vcm 0.9 V). With the history this
  comparator's memory (switch points 21-29 mV either side at Vcm 0.9 V) decides every +-1 mV
  and +-10 mV decision with the history's sign, not the input's (INFO: 0 of 10 of the input's
  sign at every signoff corner and view): they still toggle every cycle, and the row's current
  is theirs. Against the quiet input the figure rose by 4.4 % at tt sch (22.32 against 21.37
  uA), 1.5 % at tt rcx (42.21 against 41.58) and 2.2 % at ss rcx (46.85 against 45.86); +-10 mV
  now reads within 0.9 % of +-1 mV. Step 4, printed only (`INFO comp.idd_edge_uA`), toggles
  1 mV beyond each switch point instead, where the history leaves the latch near its metastable
  point: 28.4 uA at tt sch, 44.5 at tt rcx, 27.6 at ss sch, 49.0 at ss rcx (2 % under the
  50 uA budget), 28.5 at ff sch, 44.7 at ff rcx; on rcx those decisions take the input's sign
  and are held, on sch each is overturned at the clock's fall (the own charge, above), which
  costs a second transition every cycle. The row stays at 1 mV about the threshold, which its
  cross-check measures the same way (they agree within 0.12 %); the edge figure is the margin to
  keep in mind. The clock's own drive is not in VDD (it belongs to the phase generator); the
  load the clock pin presents to it is printed as `INFO comp.cclk_fF` (the charge the clock
  source delivers per rising edge, over the edge and the high phase, / VDD) and
  `INFO comp.cclk_fall_fF` (the charge it takes back per falling edge / VDD).
- `tb_comparator_kick`: the comparator on the integrator stand-in (1 kOhm + 0.5 pF per input,
  `comparator_source.inc`), with a reference copy of the same netlist on the ideal source in the
  same analysis. Step 1 ramps the source +-2.5 mV at 0.05 mV per clock (and, where a threshold
  lies beyond, as the planted clock-coupling fault's does, once more +-10 mV at 0.1 mV per clock):
  comp.kickvth = |threshold on the network - threshold on the ideal source|. Step 2 holds the source at the network's
  threshold +1, -1, +1 mV: comp.kick = the largest |(v(inp) - v(inn)) - the same network's without a
  comparator| (a replica beside it: a step of the source is no kickback) over the other paths'
  slices (rising edge + Ts/K to the next rising edge - 0.1 ns), the worse decision; INFO lines
  give each decision's value, the peak over the next path's slice alone, the residual at the
  next path's edge and the error left before this comparator's own next edge.
  Its source is quiet around each decision (changed 4 ns after the edge), not the modulator's
  timing: the stand-in network (1 kOhm, 0.5 pF: 0.5 ns) cannot carry the analysis's fast step (a
  0.9 V step 0.625 ns before the edge would still be about 0.29 V from its value at the edge,
  0.9 V x exp(-0.575 ns / 0.5 ns): the comparator would decide on the stand-in's lag; the step's
  settling is the op-amp's budget), and a source step in the other paths' slices would put on
  the input, against the replica, the settling through the comparator's input capacitance, which
  is the op-amp's load, not a kick tied to the decision. The memory changes which way a 1 mV decision goes, not the kick a
  decision gives, and the figure is the worse of the two decisions already.
- `tb_comparator_offset`: 20 Monte Carlo samples (`setseed 1`, `mc_source` before each); per
  sample a +-20 mV ramp (the row's limit either side) up and down at 1 mV per clock, threshold =
  mean of the two switch points (resolution +-0.5 mV). Its short form, which CI runs, takes the
  first 5 of the same samples (spec table, Benches); the report gives both forms' figures.
  Its ramp is slow (the input changes 1 mV per clock), not the modulator's timing: the memory the
  last step (0.9 V from the opposite side, 0.625 ns before the edge) leaves moves the two switch
  points by +-24.7-25.9 mV in opposite directions (tt, sch and rcx, the first 5 Monte Carlo
  samples), which cancels in their mean: with that history the mean moved by at most 0.05 mV
  (sch) and 0.10 mV (rcx) per sample against a quiet input (bisection to 0.1 mV, the same 5
  samples, measured apart), far inside the 0.5 mV the ramp resolves, while the +-20 mV ramp
  would no longer hold the switch points.

The ramps and bisection trials, read only through the decisions they leave held, run with a
maximum time step of 100 ps (ramps) or 50 ps (bisection trials); the analyses that time a
decision or integrate a current keep 2-10 ps (tres 5 ps, kick 5 ps and 2 ps, idd 10 ps and 20
ps). Before CI's short forms they ran at 50 ps and 10 ps (and the kick and offset ramps spanned
+-5 and +-40 mV): the time per run fell by a third to two thirds, and where a threshold landed a
grid step away a figure moved by at most 0.81 %: tres at ss, ff, ss 125 C 1.71 V and fs -40 C
1.71 V on sch +0.33 to +0.41 %, ff rcx +0.05 %, ss -40 C 1.71 V rcx 1.163 -> 1.172 ns (+0.81 %,
stretch); kick at ff rcx 4.31004 -> 4.30987 mV; the tres cross-check at tt rcx +0.07 %; the rest to
the sixth digit or unchanged. The threshold shift at ff rcx reads 0 or 0.025 mV (one step of the
ramp) from one R+C extraction to the next: Magic does not extract the same netlist bit for bit
twice, and CI holds an R+C figure to the report within the row's cross-check tolerance.

Cross-check benches (the same quantity another way; tolerances in the spec table):

- `tb_comparator_tres_xc`: the same input timing; at each common mode (high to low), threshold
  by bisection on a DC-held input (after a + decision with the history above, after a - with it
  below; the trial's input held from its last step, 0.625 ns before the edge, to the end of the
  trial: no own charge, as in the first bench's ramps), each polarity in its own transient after
  the opposite decision, with the own charge and the next, opposite decision's last step, end
  point = the later single-ended output within 5 % of its rail; a decision wrong or not held
  counts as the whole period (the period before it, read from the clock). With the input changed
  6 ns before the edge it read 2.6-2.7 % above the first bench at tt by construction (both
  outputs within 5 % of the rails implies |outp - outn| >= 0.9 VDD). With the modulator's timing
  both read the whole period at tt, sch and rcx; their thresholds agree within 0.43 mV (tt rcx,
  Vcm 0.9 V; within 0.03 mV elsewhere) and their memories (half the switch points' distance)
  within 0.9 mV.
- `tb_comparator_lost_xc`: the same input timing; at each common mode (high to low), threshold by
  bisection (11 halvings of +-100 mV, after a + and after a - decision, with the history before
  the edge), then threshold +50 -1 +1 -1 +1 -50 +1 -1 +1 -1 mV, each value arriving with the
  history's step 3.125 ns after the edge before it; a decision counts as written when the
  sign-true outp - outn stays beyond 0.9 VDD over the whole second half of its period. With the
  input changed 2.5 ns (this bench) and 6 ns (the first) before the edge they counted the same
  where decisions were lost (4 at fs, -40 C, 1.71 V, rcx on the layout before the two-row rework;
  15 on the planted weak-overwrite fault); with the modulator's timing 30 and 30 at tt sch, 24
  and 24 at tt rcx.
- `tb_comparator_idd_xc`: the same input timing; threshold by bisection (after a + and after a -
  decision, +-100 mV, with the history before the edge), then the charge drawn from VDD
  (`integ`) over 16 whole periods at another offset, the input toggling +-1 mV in the opposite
  order (a repeating pwl scaled by a VCVS, changed with the history's step 3.125 ns after each
  edge), the history's sign with it; every decision must be held and the opposite of the one
  before (INFO: how many took the input's sign; 0 of 17 at tt, sch and rcx).
- `tb_comparator_kick_xc`: both thresholds by bisection on DC-held sources (to 10 uV); the
  kickback not from node voltages but from the comparator's pin currents (0 V sources) and the
  network's element values, solving C dv/dt = (vsrc - v)/R - ipin per input with `integ`; one
  transient per decision; the window from the clock's falling edge to 0.1 ns before its next
  rising edge.
- `tb_comparator_offset_xc`: per-sample bisection of a DC-held input to 0.08 mV, from a known
  previous decision each way (`updown_mV` shows the comparator's memory: < 0.2 mV). It draws the
  same Monte Carlo samples as the ramp bench; per sample the two agree within 0.5 mV.

## Margins and what to watch

- **The modulator's input timing: memory, and the own charge at the clock's fall.** With the
  input moving as the hand analysis says (its last step, 0.9 V from the opposite side, 0.625 ns
  before the edge; the own charge, 0.9 V against the decision, 0.625 ns after it), comp.tres and
  comp.lost miss at tt, ss and ff on both views (spec/unmet.md): every measured 1 mV decision is
  wrong (tres reads the whole period, 10 ns), and the lost sequence loses all 30 decisions on the
  schematic and the 24 of 1 mV on the R+C view. Two faults of the circuit: (1) the drain nodes
  dn/dp (and the tail) are not reset, so the last step leaves the switch points 19-34 mV either
  side of the threshold (the benches' INFO lines: 19.0-25.5 mV at ss rcx, 26.1-33.6 mV at ff sch,
  growing with Vcm), and a 1 mV input decides as its history did; this alone misses both rows on
  every view; (2) on the schematic the own charge, still 0.9 V against the decision when the
  clock falls (edge + 1.25 ns), overturns the held decision about 0.7 ns after the fall (tt sch,
  Vcm 0.9 V, measured apart: 30 to 200 mV overturned, 400 mV held; the +-50 mV decisions of the
  lost sequence are lost at tt, ss and ff sch, held on rcx; the same step 0.6 ns after the fall
  left them alone): the held output is not isolated from an input that stands against it while
  the clock falls. The stretch corners sf and fs (27 C, nominal wiring) read the same (10 ns;
  switch points 20-37 mV). The tres figures of the next bullet were measured by the benches
  before this timing (the input changed 4-6 ns before the edge), where none of this shows: they
  hold for a quiet input only.
- **tres at ss with its own hrhc extraction** was 0.896 ns at Vcm 0.85 V on a quiet input (0.812
  ns at 0.9 V, 0.773 ns at 0.95 V; 0.757 ns with the nominal extraction, so the ss corner's
  wiring costs +18 %): beyond the 0.625 ns the hand analysis tightened the row to (Ts/2K, spec
  table; tt rcx's 0.615 ns sits just inside): that alone would miss ss rcx, memory or not. The
  slowest stretch line was ss, -40 C, 1.71 V: 1.172 ns, then fs, -40 C, 1.71 V: 1.032 ns. The
  common mode matters most at the cold, slow corners: the input pair's overdrive shrinks with
  Vcm.
- **Supply current** at ss/hrhc is 46.9 uA against the 50 uA budget (6 % margin) at +-1 mV
  toggling with the modulator's history (47.2 uA at +-10 mV; 45.9 uA on a quiet input); toggling
  1 mV beyond the history's switch points it reads 49.0 uA (2 % margin: INFO comp.idd_edge_uA).
  The stretch line ss, 125 C, 1.89 V read 53.4 uA on a quiet input and misses the budget (it
  gates nothing). Most of the current is wiring capacitance charged every cycle: the schematic
  draws 22 uA. Per 10 fF added on both nodes of a pair the current grows by 4.5 uA (xn/xp), 3.0
  (dn/dp), 2.6 (snb/spb), 1.9 (sn/sp) and 1.8 uA (outn/outp) (measured at ss/hrhc by adding
  capacitors to an extracted netlist while the layout was being reworked, on a quiet input).
- **Kickback** is 3.1-5.1 mV over the other paths' slices, against a 10 mV limit set by what the
  loop absorbs (spec table). The threshold shift it causes on the source is 0-0.025 mV (0.5 mV
  limit). The kick follows the latch reset (the next path's slice); the residual left before this
  comparator's own next edge is about 1 uV.
- The extracted layout's systematic threshold is within 0.55 mV at every signoff corner and
  common mode (largest at ss/hrhc: -0.35, -0.45, -0.55 mV at Vcm 0.85, 0.9, 0.95 V); it was -1.25
  mV at ff/lrlc before the two-row rework.
- Offset on the extracted layout (13.3 mV, |mean| + 3 sigma) is above the schematic's (8.5 mV);
  before the two-row rework it was the other way round (6.7 against 11.2 mV). The two draw different
  samples: the extracted netlist has one device per finger, so mismatch is drawn per finger,
  where the schematic draws one value per multi-finger device. Which the kit's mismatch model
  intends is not settled here; both lines gate (34 % margin on rcx).
- The 10 fF output load stands in for the path network, which does not exist yet; its real load
  will replace it. tres and lost decisions are measured over the common-mode window 0.85-0.95 V
  (the integrator's output common mode 0.9 V +- 50 mV, assumed; the hand analysis has
  not set another); supply current, kickback and offset at 0.9 V only.
- The specification's latch-width fault ("latch widths cut so that Tcomp exceeds Ts/K") cannot be planted
  on the schematic: with M3..M6 all at the minimum 0.42 um the schematic still resolves in
  0.39 ns (tt) / 0.53 ns (ss); the starved-tail fault stands in for it.
