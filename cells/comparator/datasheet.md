# comparator — datasheet

Regenerative-latch comparator for the umkd1s KD1S modulator: eight of them quantize the shared
integrator, one per path, each clocked by its own phase of the 8-phase generator. A decision
must land within Ts/2K = 0.625 ns of its clock edge (the hand analysis's budget,
`spec/hand_analysis.md` Sec. 4.1) and be held until the next edge.

## Pins (subckt order)

| pin | dir | function |
|---|---|---|
| inp, inn | in | differential input (common mode 0.85-0.95 V, the integrator's window: tres and lost decisions are measured at 0.85, 0.9 and 0.95 V, the other benches at 0.9 V) |
| clk | in | the path's phase: high = evaluate (one slice, 1.25 ns), low = reset; it presents 39-43 fF on the R+C view at tt-ss (22 fF on the schematic; INFO comp.cclk_fF of the supply-current bench) to the clock generator |
| outp, outn | out | decision, complementary, held through the reset phase until the next evaluation |
| VDD, VSS | supply | 1.8 V, ground (VSS is also the guard ring and substrate) |

`outp` goes high when inp > inn at the clock's rising edge.

## Circuit (`xschem/comparator.sch`)

- StrongARM latch: input pair M1A/M1B (inp), M2A/M2B (inn), each W 12 / L 0.15 um, nf 4, so
  24 um a side (W x L per side 3.6 um2); split tail M0A/M0B (6/0.15, nf 2, one each side of the
  pair); NMOS latch M3/M4 4/0.15 (nf 2, the latch node on the middle stripe); PMOS latch M5/M6
  2/0.15; reset PMOS M7/M8 0.5/0.15 on the latch nodes and M9/M10 2/0.15 on the drain nodes
  dn/dp. With the clock low every node of the latch returns to VDD, so nothing of the last input
  is carried into the next decision: with the modulator's input timing (its last step 0.9 V from
  the opposite side 0.625 ns before the edge) the two switch points sit at most 0.70 mV apart
  from the threshold at tt, ss and ff on both views (the benches' memory INFO lines), where
  they sat 19-34 mV apart while dn/dp followed the latch nodes only to VDD - Vt (commit
  28b30ad). The full swing on dn/dp costs supply current (Before and after the drain-node
  reset, below). M9/M10 at 0.42 um left 2 mV of memory on the R+C view at tt (its reset too
  slow through the wiring), at 1 um 0.6 mV at ss rcx; 2 um leaves 0.1 mV (those trials on the R+C
  netlists of the time, which counted each net's coupling capacitance twice: Margins, below).
- Inverters M11..M14 (P 2, N 1): the latch nodes xn/xp drive only these, whose input load does
  not depend on the held state (driving the hold latch directly gave the comparator memory).
- Output stage, push-pull: M19/M20 (4/0.15, nf 2, gates sn/sp) pull the losing side's output
  down while M25/M26 (PMOS 4/0.15, nf 2, gates snb/spb from the inverters M21..M24, P 2 / N 2)
  pull the other output up in the same step; the hold latch M15..M18 (P 2, N 1) only keeps the
  decision through the reset phase. Either path alone writes a decision: M19/M20 cut to 1 um
  still lose none (a listed miss among the planted faults), both paths cut to 0.42 um lose 15 of
  30 at tt sch. M25/M26 were 6 um (nf 3) and M21/M23 4 um (nf 2) before the drain-node reset:
  the smaller stage took back 2.7 uA of the reset's supply current at ss rcx (55.8 against 53.1 uA) and lost no more
  decisions (the same 4 and 8 at the -40 C stretch corners on rcx), both on the R+C netlists that
  counted each net's coupling twice; with it counted once, none is lost at those corners.
- Dummies MD1/MD2 (3/0.15) beside the input pair, all terminals on VSS.

## Layout (`layout/comparator.tcl`, view in `mag/`)

36.2 um x 19.8 um (715 um2; eight comparators take 0.006 mm2 of the 0.25 mm2 budget). Two rows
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

Row verdicts (every line and cross-check of a row; the worst gating line):

| row | kind | lines | worst line | margin | verdict |
|---|---|---|---|---|---|
| comp.tres | binding | 13/20 pass (6 gating) | ss/rcx | -0.1798 ns | UNMET |
| comp.lost | binding | 14/14 pass (6 gating) | tt/sch | +0 decisions | PASS |
| comp.idd | binding | 18/18 pass (6 gating) | ss/rcx | +8.019 uA | PASS |
| comp.kick | binding | 6/6 pass (6 gating) | ff/sch | +7.168 mV | PASS |
| comp.kickvth | binding | 6/6 pass (6 gating) | tt/rcx | +0.45 mV | PASS |
| comp.offset | binding | 2/2 pass (2 gating) | tt/rcx | +5.709 mV | PASS |

Unmet list, binding figures not met (spec/unmet.md):
- comp.tres ss rcx: 0.805 ns on the R+C netlist (hrhc extraction, 164 fF in its 336 capacitors, each net's coupling counted once) against 0.398 ns on the schematic (full sign-off, this netlist): the extracted capacitance and the RC of the slow corner double the time to resolve 1 mV; tt rcx reads 0.562 ns (10 % margin); 1.033 ns while the R+C netlists counted each net's coupling twice (the sign-off of commit 2e8b37c) -- now: ss/rcx UNMET
Unmet list, items of the specification not built (42, spec/unmet.md; spec/coverage.md says where each is to be built):
Unmet list, planted faults not caught (1, spec/unmet.md; each stays in make test as a listed miss):

| cell | gate | status | detail |
|---|---|---|---|
| comparator | drc_klayout | PASS | 0 errors |
| comparator | drc_magic | PASS | 0 errors |
| comparator | lvs | PASS | Circuits match uniquely, no property errors, ports in the same order |
| comparator | rcx_hrhc | PASS | ngspice(hrhc): 2 device kinds with the schematic's W, 226 R (53166 ohm), 336 C (163.6 fF), all 14 signal nets loaded, each net's C within 1 % of the capacitance-only extraction (largest off: tail +0.000 %) |
| comparator | rcx_lrlc | PASS | ngspice(lrlc): 2 device kinds with the schematic's W, 226 R (29040 ohm), 336 C (121.0 fF), all 14 signal nets loaded, each net's C within 1 % of the capacitance-only extraction (largest off: inp -0.001 %) |
| comparator | rcx_nom | PASS | ngspice(): 2 device kinds with the schematic's W, 226 R (39852 ohm), 336 C (131.8 fF), all 14 signal nets loaded, each net's C within 1 % of the capacitance-only extraction (largest off: dn +0.000 %) |

Bench notes (INFO lines of the runs):

- tb_comparator_idd-ff-rcx: comp.idd vth_mV 0.100044 (up 0.1, down 0.100087)
- tb_comparator_idd-ff-rcx: comp.idd_10mV_uA 35.5318
- tb_comparator_idd-ff-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ff-rcx: comp.cclk_fF 37.5974 (rising edge charge / VDD)
- tb_comparator_idd-ff-rcx: comp.cclk_fall_fF 37.6009 (falling edge charge / VDD)
- tb_comparator_idd-ff-rcx: comp.idd_edge_uA 37.2743 (+/-0.999956 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ff-sch: comp.idd vth_mV 3.542E-05 (up 0.1, down -0.0999292)
- tb_comparator_idd-ff-sch: comp.idd_10mV_uA 23.3219
- tb_comparator_idd-ff-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ff-sch: comp.cclk_fF 22.9242 (rising edge charge / VDD)
- tb_comparator_idd-ff-sch: comp.cclk_fall_fF 22.8666 (falling edge charge / VDD)
- tb_comparator_idd-ff-sch: comp.idd_edge_uA 24.2841 (+/-1.09996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd vth_mV 0.0500396 (up 0.1, down 7.91733E-05)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd_10mV_uA 35.6958
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.cclk_fF 37.2389 (rising edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.cclk_fall_fF 37.237 (falling edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-rcx: comp.idd_edge_uA 37.2078 (+/-1.04996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd vth_mV 3.542E-05 (up 0.1, down -0.0999292)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd_10mV_uA 23.2295
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ff_n40C_1v89-sch: comp.cclk_fF 22.5387 (rising edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.cclk_fall_fF 22.5117 (falling edge charge / VDD)
- tb_comparator_idd-ff_n40C_1v89-sch: comp.idd_edge_uA 24.0897 (+/-1.09996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ff_rcnom-rcx: comp.idd vth_mV -0.0499646 (up -3.49189E-16, down -0.0999292)
- tb_comparator_idd-ff_rcnom-rcx: comp.idd_10mV_uA 36.8532
- tb_comparator_idd-ff_rcnom-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ff_rcnom-rcx: comp.cclk_fF 39.4168 (rising edge charge / VDD)
- tb_comparator_idd-ff_rcnom-rcx: comp.cclk_fall_fF 39.4231 (falling edge charge / VDD)
- tb_comparator_idd-ff_rcnom-rcx: comp.idd_edge_uA 38.657 (+/-1.04996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-fs-rcx: comp.idd vth_mV 0.0500396 (up 0.1, down 7.91733E-05)
- tb_comparator_idd-fs-rcx: comp.idd_10mV_uA 38.1083
- tb_comparator_idd-fs-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-fs-rcx: comp.cclk_fF 38.7111 (rising edge charge / VDD)
- tb_comparator_idd-fs-rcx: comp.cclk_fall_fF 38.7193 (falling edge charge / VDD)
- tb_comparator_idd-fs-rcx: comp.idd_edge_uA 39.5751 (+/-1.04996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-fs-sch: comp.idd vth_mV 0.0002021 (up 0.1, down -0.0995958)
- tb_comparator_idd-fs-sch: comp.idd_10mV_uA 24.8283
- tb_comparator_idd-fs-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-fs-sch: comp.cclk_fF 22.2941 (rising edge charge / VDD)
- tb_comparator_idd-fs-sch: comp.cclk_fall_fF 22.2131 (falling edge charge / VDD)
- tb_comparator_idd-fs-sch: comp.idd_edge_uA 25.6406 (+/-1.0998 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-sf-rcx: comp.idd vth_mV 0.0500396 (up 0.1, down 7.91733E-05)
- tb_comparator_idd-sf-rcx: comp.idd_10mV_uA 35.8532
- tb_comparator_idd-sf-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-sf-rcx: comp.cclk_fF 38.845 (rising edge charge / VDD)
- tb_comparator_idd-sf-rcx: comp.cclk_fall_fF 38.8524 (falling edge charge / VDD)
- tb_comparator_idd-sf-rcx: comp.idd_edge_uA 37.182 (+/-1.04996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-sf-sch: comp.idd vth_mV 3.542E-05 (up 0.1, down -0.0999292)
- tb_comparator_idd-sf-sch: comp.idd_10mV_uA 22.4498
- tb_comparator_idd-sf-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-sf-sch: comp.cclk_fF 22.3395 (rising edge charge / VDD)
- tb_comparator_idd-sf-sch: comp.cclk_fall_fF 22.2883 (falling edge charge / VDD)
- tb_comparator_idd-sf-sch: comp.idd_edge_uA 23.1647 (+/-1.09996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss-rcx: comp.idd vth_mV -0.34981 (up -0.3, down -0.399621)
- tb_comparator_idd-ss-rcx: comp.idd_10mV_uA 40.8758
- tb_comparator_idd-ss-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ss-rcx: comp.cclk_fF 42.7007 (rising edge charge / VDD)
- tb_comparator_idd-ss-rcx: comp.cclk_fall_fF 42.7094 (falling edge charge / VDD)
- tb_comparator_idd-ss-rcx: comp.idd_edge_uA 41.9607 (+/-1.04981 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss-sch: comp.idd vth_mV 0.0502063 (up 0.1, down 0.000412534)
- tb_comparator_idd-ss-sch: comp.idd_10mV_uA 24.1223
- tb_comparator_idd-ss-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ss-sch: comp.cclk_fF 21.7321 (rising edge charge / VDD)
- tb_comparator_idd-ss-sch: comp.cclk_fall_fF 21.6577 (falling edge charge / VDD)
- tb_comparator_idd-ss-sch: comp.idd_edge_uA 24.7408 (+/-1.04979 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd vth_mV -0.34981 (up -0.3, down -0.399621)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd_10mV_uA 40.9368
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ss_125C_1v71-rcx: comp.cclk_fF 43.3071 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.cclk_fall_fF 43.3146 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-rcx: comp.idd_edge_uA 42.5856 (+/-1.04981 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd vth_mV 0.000206267 (up -3.49189E-16, down 0.000412534)
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd_10mV_uA 24.5351
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ss_125C_1v71-sch: comp.cclk_fF 22.3234 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-sch: comp.cclk_fall_fF 22.2346 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v71-sch: comp.idd_edge_uA 25.4169 (+/-0.999794 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd vth_mV -0.34981 (up -0.3, down -0.399621)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd_10mV_uA 44.7024
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ss_125C_1v89-rcx: comp.cclk_fF 43.5607 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.cclk_fall_fF 43.5696 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-rcx: comp.idd_edge_uA 46.9747 (+/-1.04981 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd vth_mV 4.375E-05 (up -0.1, down 0.100087)
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd_10mV_uA 26.5934
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ss_125C_1v89-sch: comp.cclk_fF 22.5785 (rising edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-sch: comp.cclk_fall_fF 22.4984 (falling edge charge / VDD)
- tb_comparator_idd-ss_125C_1v89-sch: comp.idd_edge_uA 27.7976 (+/-0.899956 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-ss_rcnom-rcx: comp.idd vth_mV 0.0500396 (up 0.1, down 7.91733E-05)
- tb_comparator_idd-ss_rcnom-rcx: comp.idd_10mV_uA 37.3868
- tb_comparator_idd-ss_rcnom-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-ss_rcnom-rcx: comp.cclk_fF 38.1632 (rising edge charge / VDD)
- tb_comparator_idd-ss_rcnom-rcx: comp.cclk_fall_fF 38.1722 (falling edge charge / VDD)
- tb_comparator_idd-ss_rcnom-rcx: comp.idd_edge_uA 38.4561 (+/-1.04996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-tt-rcx: comp.idd vth_mV 0.0500396 (up 0.1, down 7.91733E-05)
- tb_comparator_idd-tt-rcx: comp.idd_10mV_uA 37.0707
- tb_comparator_idd-tt-rcx: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-tt-rcx: comp.cclk_fF 38.7796 (rising edge charge / VDD)
- tb_comparator_idd-tt-rcx: comp.cclk_fall_fF 38.7873 (falling edge charge / VDD)
- tb_comparator_idd-tt-rcx: comp.idd_edge_uA 38.472 (+/-1.04996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd-tt-sch: comp.idd vth_mV 3.542E-05 (up 0.1, down -0.0999292)
- tb_comparator_idd-tt-sch: comp.idd_10mV_uA 23.7086
- tb_comparator_idd-tt-sch: comp.idd decisions of the input's sign (1 mV): 10 of 10
- tb_comparator_idd-tt-sch: comp.cclk_fF 22.3171 (rising edge charge / VDD)
- tb_comparator_idd-tt-sch: comp.cclk_fall_fF 22.2497 (falling edge charge / VDD)
- tb_comparator_idd-tt-sch: comp.idd_edge_uA 24.4747 (+/-1.09996 mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: 10 of 10)
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc vth_mV 0.0305176 (after a + 0.0213623, after a - 0.0396729)
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc charge in window: integ() 6154.28 fC, meas integ 6151.75 fC
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc decisions of the input's sign: 17 of 17
- tb_comparator_idd_xc-tt-rcx: comp.idd_xc charge per clock cycle 384.642 fC
- tb_comparator_idd_xc-tt-sch: comp.idd_xc vth_mV 0 (after a + -0.00915527, after a - 0.00915527)
- tb_comparator_idd_xc-tt-sch: comp.idd_xc charge in window: integ() 3929.22 fC, meas integ 3927.36 fC
- tb_comparator_idd_xc-tt-sch: comp.idd_xc decisions of the input's sign: 17 of 17
- tb_comparator_idd_xc-tt-sch: comp.idd_xc charge per clock cycle 245.576 fC
- tb_comparator_kick-ff-rcx: comp.kick vth_source_mV 0.125 vth_ideal_mV 0.125 shift_mV 0 updown_source_mV 0 updown_ideal_mV 0 ramp_mV 2.4
- tb_comparator_kick-ff-rcx: comp.kick decision_minus next_slice_pos_mV 2.4819 next_slice_neg_mV 0.380194 at_next_edge_mV 0.0171682 other_slices_pos_mV 2.4819 other_slices_neg_mV 0.380194 other_slices_peak_mV 2.4819 before_edge_uV -0.0250792
- tb_comparator_kick-ff-rcx: comp.kick decision_plus next_slice_pos_mV 0.438196 next_slice_neg_mV 2.47021 at_next_edge_mV -0.0490095 other_slices_pos_mV 0.438196 other_slices_neg_mV 2.47021 other_slices_peak_mV 2.47021 before_edge_uV 0.038206
- tb_comparator_kick-ff-sch: comp.kick vth_source_mV 0 vth_ideal_mV 0 shift_mV 0 updown_source_mV 0.05 updown_ideal_mV 0.05 ramp_mV 2.4
- tb_comparator_kick-ff-sch: comp.kick decision_minus next_slice_pos_mV 2.83209 next_slice_neg_mV 0.320675 at_next_edge_mV 0.00364506 other_slices_pos_mV 2.83209 other_slices_neg_mV 0.320675 other_slices_peak_mV 2.83209 before_edge_uV -0.0577201
- tb_comparator_kick-ff-sch: comp.kick decision_plus next_slice_pos_mV 0.320675 next_slice_neg_mV 2.83209 at_next_edge_mV -0.00364513 other_slices_pos_mV 0.320675 other_slices_neg_mV 2.83209 other_slices_peak_mV 2.83209 before_edge_uV 0.0576933
- tb_comparator_kick-ss-rcx: comp.kick vth_source_mV -0.3 vth_ideal_mV -0.3 shift_mV 0 updown_source_mV 0.05 updown_ideal_mV 0.05 ramp_mV 2.4
- tb_comparator_kick-ss-rcx: comp.kick decision_minus next_slice_pos_mV 2.58846 next_slice_neg_mV 0.504423 at_next_edge_mV 0.127313 other_slices_pos_mV 2.58846 other_slices_neg_mV 0.504423 other_slices_peak_mV 2.58846 before_edge_uV -0.0194171
- tb_comparator_kick-ss-rcx: comp.kick decision_plus next_slice_pos_mV 0.525939 next_slice_neg_mV 2.50751 at_next_edge_mV -0.166538 other_slices_pos_mV 0.525939 other_slices_neg_mV 2.50751 other_slices_peak_mV 2.50751 before_edge_uV 0.000467791
- tb_comparator_kick-ss-sch: comp.kick vth_source_mV 0 vth_ideal_mV 0 shift_mV 0 updown_source_mV -0.15 updown_ideal_mV -0.15 ramp_mV 2.4
- tb_comparator_kick-ss-sch: comp.kick decision_minus next_slice_pos_mV 2.71296 next_slice_neg_mV 0.382235 at_next_edge_mV -0.00473325 other_slices_pos_mV 2.71296 other_slices_neg_mV 0.382235 other_slices_peak_mV 2.71296 before_edge_uV -0.0638841
- tb_comparator_kick-ss-sch: comp.kick decision_plus next_slice_pos_mV 0.382235 next_slice_neg_mV 2.71296 at_next_edge_mV 0.00473314 other_slices_pos_mV 0.382235 other_slices_neg_mV 2.71296 other_slices_peak_mV 2.71296 before_edge_uV 0.0638504
- tb_comparator_kick-tt-rcx: comp.kick vth_source_mV 0.05 vth_ideal_mV 0 shift_mV 0.05 updown_source_mV 0.05 updown_ideal_mV 0.05 ramp_mV 2.4
- tb_comparator_kick-tt-rcx: comp.kick decision_minus next_slice_pos_mV 2.53907 next_slice_neg_mV 0.425342 at_next_edge_mV 0.0438737 other_slices_pos_mV 2.53907 other_slices_neg_mV 0.425342 other_slices_peak_mV 2.53907 before_edge_uV -0.0266173
- tb_comparator_kick-tt-rcx: comp.kick decision_plus next_slice_pos_mV 0.482023 next_slice_neg_mV 2.50487 at_next_edge_mV -0.0765776 other_slices_pos_mV 0.482023 other_slices_neg_mV 2.50487 other_slices_peak_mV 2.50487 before_edge_uV 0.031028
- tb_comparator_kick-tt-sch: comp.kick vth_source_mV 0.075 vth_ideal_mV 0.05 shift_mV 0.025 updown_source_mV 0 updown_ideal_mV -0.05 ramp_mV 2.4
- tb_comparator_kick-tt-sch: comp.kick decision_minus next_slice_pos_mV 2.78598 next_slice_neg_mV 0.347523 at_next_edge_mV -0.0033894 other_slices_pos_mV 2.78598 other_slices_neg_mV 0.347523 other_slices_peak_mV 2.78598 before_edge_uV -0.0557632
- tb_comparator_kick-tt-sch: comp.kick decision_plus next_slice_pos_mV 0.349802 next_slice_neg_mV 2.78845 at_next_edge_mV 0.00276123 other_slices_pos_mV 0.349802 other_slices_neg_mV 2.78845 other_slices_peak_mV 2.78845 before_edge_uV 0.0662616
- tb_comparator_kick_xc-tt-rcx: comp.kick_xc vth_source_mV 0.0537109 vth_ideal_mV 0.0244141 shift_mV 0.0292969 hyst_source_uV 0 hyst_ideal_uV 0
- tb_comparator_kick_xc-tt-rcx: comp.kick_xc decision_plus other_slices_pos_mV 0.482077 other_slices_neg_mV 2.50732 other_slices_peak_mV 2.50732
- tb_comparator_kick_xc-tt-rcx: comp.kick_xc decision_minus other_slices_pos_mV 2.54186 other_slices_neg_mV 0.425427 other_slices_peak_mV 2.54186
- tb_comparator_kick_xc-tt-sch: comp.kick_xc vth_source_mV 0 vth_ideal_mV 0 shift_mV 0 hyst_source_uV -9.76562 hyst_ideal_uV 9.76562
- tb_comparator_kick_xc-tt-sch: comp.kick_xc decision_plus other_slices_pos_mV 0.349216 other_slices_neg_mV 2.79106 other_slices_peak_mV 2.79106
- tb_comparator_kick_xc-tt-sch: comp.kick_xc decision_minus other_slices_pos_mV 2.79106 other_slices_neg_mV 0.349216 other_slices_peak_mV 2.79106
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.85 threshold_mV 0.300092 (first + written going up at 0.4, first - going down at 0.200183: memory 0.0999083 mV)
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.9 threshold_mV 0.100075 (first + written going up at 0.2, first - going down at 0.000150025: memory 0.099925 mV)
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.95 threshold_mV 0.100075 (first + written going up at 0.2, first - going down at 0.000150025: memory 0.099925 mV)
- tb_comparator_lost-ff-rcx: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993 0.999993
- tb_comparator_lost-ff-sch: comp.lost vcm 0.85 threshold_mV 0.100408 (first + written going up at 0.2, first - going down at 0.000816803: memory 0.0995916 mV)
- tb_comparator_lost-ff-sch: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992
- tb_comparator_lost-ff-sch: comp.lost vcm 0.9 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-ff-sch: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992
- tb_comparator_lost-ff-sch: comp.lost vcm 0.95 threshold_mV 7.50125E-05 (first + written going up at 0, first - going down at 0.000150025: memory -7.50125E-05 mV)
- tb_comparator_lost-ff-sch: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992 0.999992
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.85 threshold_mV 0.100075 (first + written going up at 0.2, first - going down at 0.000150025: memory 0.099925 mV)
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.9 threshold_mV 0.100075 (first + written going up at 0.2, first - going down at 0.000150025: memory 0.099925 mV)
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.95 threshold_mV 0.100075 (first + written going up at 0.2, first - going down at 0.000150025: memory 0.099925 mV)
- tb_comparator_lost-ff_n40C_1v89-rcx: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.85 threshold_mV 9.17E-05 (first + written going up at -0.2, first - going down at 0.200183: memory -0.200092 mV)
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.9 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.95 threshold_mV 7.50125E-05 (first + written going up at 0, first - going down at 0.000150025: memory -7.50125E-05 mV)
- tb_comparator_lost-ff_n40C_1v89-sch: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.85 threshold_mV -0.199625 (first + written going up at 0, first - going down at -0.39925: memory 0.199625 mV)
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.9 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.95 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-fs_n40C_1v71-rcx: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.85 threshold_mV -0.0999417 (first + written going up at 0, first - going down at -0.199883: memory 0.0999417 mV)
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.9 threshold_mV 7.50125E-05 (first + written going up at 0, first - going down at 0.000150025: memory -7.50125E-05 mV)
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.95 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-fs_n40C_1v71-sch: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.85 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 0.999999
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.9 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 0.999999
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.95 threshold_mV -0.399642 (first + written going up at -0.2, first - going down at -0.599283: memory 0.199642 mV)
- tb_comparator_lost-ss-rcx: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 0.999999
- tb_comparator_lost-ss-sch: comp.lost vcm 0.85 threshold_mV 0.0004584 (first + written going up at -0.6, first - going down at 0.600917: memory -0.600458 mV)
- tb_comparator_lost-ss-sch: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ss-sch: comp.lost vcm 0.9 threshold_mV 0.000408401 (first + written going up at 0, first - going down at 0.000816803: memory -0.000408401 mV)
- tb_comparator_lost-ss-sch: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ss-sch: comp.lost vcm 0.95 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-ss-sch: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.85 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.99998
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.9 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.99998
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.95 threshold_mV -0.499642 (first + written going up at -0.4, first - going down at -0.599283: memory 0.0996416 mV)
- tb_comparator_lost-ss_125C_1v71-rcx: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.999982 0.99998
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.85 threshold not found (no switch point inside the ramps, or the fine ramp's conditioning - decision not held): sequence around 0 mV
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.9 threshold_mV 0.000408401 (first + written going up at 0, first - going down at 0.000816803: memory -0.000408401 mV)
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.95 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-ss_125C_1v71-sch: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981 0.999981
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.85 threshold_mV -0.199625 (first + written going up at 0, first - going down at -0.39925: memory 0.199625 mV)
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 0.999999
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.9 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 0.999999
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.95 threshold_mV -0.299625 (first + written going up at -0.2, first - going down at -0.39925: memory 0.099625 mV)
- tb_comparator_lost-ss_n40C_1v71-rcx: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 0.999999
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.85 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.9 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.95 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-ss_n40C_1v71-sch: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 1 1 1 1 1 1 1 1 1 1
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.85 threshold_mV 0.100075 (first + written going up at 0.2, first - going down at 0.000150025: memory 0.099925 mV)
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.9 threshold_mV 0.100075 (first + written going up at 0.2, first - going down at 0.000150025: memory 0.099925 mV)
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.95 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-tt-rcx: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999
- tb_comparator_lost-tt-sch: comp.lost vcm 0.85 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-tt-sch: comp.lost vcm 0.85 lost 0 of 10 held_swing_VDD 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999
- tb_comparator_lost-tt-sch: comp.lost vcm 0.9 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-tt-sch: comp.lost vcm 0.9 lost 0 of 10 held_swing_VDD 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999
- tb_comparator_lost-tt-sch: comp.lost vcm 0.95 threshold_mV 5.835E-05 (first + written going up at 0.2, first - going down at -0.199883: memory 0.199942 mV)
- tb_comparator_lost-tt-sch: comp.lost vcm 0.95 lost 0 of 10 held_swing_VDD 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999 0.999999
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.95 threshold_mV 0 (after a + -0.0488281, after a - 0.0488281)
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.95 lost 0 of 10 held_swing_VDD 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999992
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.9 threshold_mV 0.0488281 (after a + 0.0488281, after a - 0.0488281)
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.9 lost 0 of 10 held_swing_VDD 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999992
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.85 threshold_mV 0.0488281 (after a + 0.0488281, after a - 0.0488281)
- tb_comparator_lost_xc-tt-rcx: comp.lost_xc vcm 0.85 lost 0 of 10 held_swing_VDD 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999972 0.999992
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.95 threshold_mV 0 (after a + -0.0488281, after a - 0.0488281)
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.95 lost 0 of 10 held_swing_VDD 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999993
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.9 threshold_mV 0 (after a + -0.0488281, after a - 0.0488281)
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.9 lost 0 of 10 held_swing_VDD 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999993
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.85 threshold_mV 0 (after a + -0.0488281, after a - 0.0488281)
- tb_comparator_lost_xc-tt-sch: comp.lost_xc vcm 0.85 lost 0 of 10 held_swing_VDD 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999994 0.999993
- tb_comparator_offset-tt-rcx: comp.offset mean_mV -0.2 sigma_mV 4.69714 samples 20
- tb_comparator_offset-tt-sch: comp.offset mean_mV -0.05 sigma_mV 3.25212 samples 20
- tb_comparator_offset_xc-tt-rcx: comp.offset mean_mV -0.0820312 sigma_mV 4.74238 samples 20
- tb_comparator_offset_xc-tt-rcx: comp.offset_xc memory_flips 0 bisections_per_sample 2 halvings 9
- tb_comparator_offset_xc-tt-sch: comp.offset mean_mV -0.240234 sigma_mV 3.19105 samples 20
- tb_comparator_offset_xc-tt-sch: comp.offset_xc memory_flips 13 bisections_per_sample 2 halvings 9
- tb_comparator_tres-ff-rcx: comp.vth_mV vcm 0.85 0.250048 (up 0.3, down 0.200096: memory 0.0499521 mV)
- tb_comparator_tres-ff-rcx: comp.tres_ns vcm 0.85 pos 0.429468 neg 0.434553
- tb_comparator_tres-ff-rcx: comp.vth_mV vcm 0.9 0.100044 (up 0.1, down 0.100087: memory -4.375E-05 mV)
- tb_comparator_tres-ff-rcx: comp.tres_ns vcm 0.9 pos 0.404313 neg 0.402155
- tb_comparator_tres-ff-rcx: comp.vth_mV vcm 0.95 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ff-rcx: comp.tres_ns vcm 0.95 pos 0.38952 neg 0.385781
- tb_comparator_tres-ff-sch: comp.vth_mV vcm 0.85 0.00021045 (up -0.1, down 0.100421: memory -0.10021 mV)
- tb_comparator_tres-ff-sch: comp.tres_ns vcm 0.85 pos 0.266219 neg 0.266242
- tb_comparator_tres-ff-sch: comp.vth_mV vcm 0.9 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-ff-sch: comp.tres_ns vcm 0.9 pos 0.247504 neg 0.247528
- tb_comparator_tres-ff-sch: comp.vth_mV vcm 0.95 3.95866E-05 (up 1.91429E-16, down 7.91733E-05: memory -3.95866E-05 mV)
- tb_comparator_tres-ff-sch: comp.tres_ns vcm 0.95 pos 0.237055 neg 0.237073
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.vth_mV vcm 0.85 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres_ns vcm 0.85 pos 0.426201 neg 0.422134
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.vth_mV vcm 0.9 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres_ns vcm 0.9 pos 0.384594 neg 0.381633
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.vth_mV vcm 0.95 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ff_n40C_1v89-rcx: comp.tres_ns vcm 0.95 pos 0.363203 neg 0.361493
- tb_comparator_tres-ff_n40C_1v89-sch: comp.vth_mV vcm 0.85 4.79E-05 (up -0.2, down 0.200096: memory -0.200048 mV)
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres_ns vcm 0.85 pos 0.25988 neg 0.259902
- tb_comparator_tres-ff_n40C_1v89-sch: comp.vth_mV vcm 0.9 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres_ns vcm 0.9 pos 0.233727 neg 0.233751
- tb_comparator_tres-ff_n40C_1v89-sch: comp.vth_mV vcm 0.95 3.95866E-05 (up 1.91429E-16, down 7.91733E-05: memory -3.95866E-05 mV)
- tb_comparator_tres-ff_n40C_1v89-sch: comp.tres_ns vcm 0.95 pos 0.22031 neg 0.220334
- tb_comparator_tres-ff_rcnom-rcx: comp.vth_mV vcm 0.85 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ff_rcnom-rcx: comp.tres_ns vcm 0.85 pos 0.466876 neg 0.465237
- tb_comparator_tres-ff_rcnom-rcx: comp.vth_mV vcm 0.9 -0.0499646 (up -1.32349E-16, down -0.0999292: memory 0.0499646 mV)
- tb_comparator_tres-ff_rcnom-rcx: comp.tres_ns vcm 0.9 pos 0.43761 neg 0.431906
- tb_comparator_tres-ff_rcnom-rcx: comp.vth_mV vcm 0.95 -0.0499646 (up 1.91429E-16, down -0.0999292: memory 0.0499646 mV)
- tb_comparator_tres-ff_rcnom-rcx: comp.tres_ns vcm 0.95 pos 0.419346 neg 0.415351
- tb_comparator_tres-fs-rcx: comp.vth_mV vcm 0.85 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-fs-rcx: comp.tres_ns vcm 0.85 pos 0.653698 neg 0.65051
- tb_comparator_tres-fs-rcx: comp.vth_mV vcm 0.9 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-fs-rcx: comp.tres_ns vcm 0.9 pos 0.558463 neg 0.55682
- tb_comparator_tres-fs-rcx: comp.vth_mV vcm 0.95 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-fs-rcx: comp.tres_ns vcm 0.95 pos 0.509213 neg 0.509342
- tb_comparator_tres-fs-sch: comp.vth_mV vcm 0.85 0.00021875 (up -0.3, down 0.300438: memory -0.300219 mV)
- tb_comparator_tres-fs-sch: comp.tres_ns vcm 0.85 pos 0.369806 neg 0.369841
- tb_comparator_tres-fs-sch: comp.vth_mV vcm 0.9 0.0002021 (up 0.1, down -0.0995958: memory 0.0997979 mV)
- tb_comparator_tres-fs-sch: comp.tres_ns vcm 0.9 pos 0.318791 neg 0.318828
- tb_comparator_tres-fs-sch: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-fs-sch: comp.tres_ns vcm 0.95 pos 0.291874 neg 0.291899
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.vth_mV vcm 0.85 -0.199806 (up -0.1, down -0.299613: memory 0.0998063 mV)
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres_ns vcm 0.85 pos 0.975799 neg 0.971309
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.vth_mV vcm 0.9 -0.249806 (up -0.2, down -0.299613: memory 0.0498063 mV)
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres_ns vcm 0.9 pos 0.760724 neg 0.759113
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.vth_mV vcm 0.95 -0.34981 (up -0.3, down -0.399621: memory 0.0498104 mV)
- tb_comparator_tres-fs_n40C_1v71-rcx: comp.tres_ns vcm 0.95 pos 0.680541 neg 0.67517
- tb_comparator_tres-fs_n40C_1v71-sch: comp.vth_mV vcm 0.85 3.95866E-05 (up 1.91429E-16, down 7.91733E-05: memory -3.95866E-05 mV)
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres_ns vcm 0.85 pos 0.456258 neg 0.456292
- tb_comparator_tres-fs_n40C_1v71-sch: comp.vth_mV vcm 0.9 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres_ns vcm 0.9 pos 0.368562 neg 0.368604
- tb_comparator_tres-fs_n40C_1v71-sch: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-fs_n40C_1v71-sch: comp.tres_ns vcm 0.95 pos 0.330742 neg 0.330778
- tb_comparator_tres-sf-rcx: comp.vth_mV vcm 0.85 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-sf-rcx: comp.tres_ns vcm 0.85 pos 0.521698 neg 0.518676
- tb_comparator_tres-sf-rcx: comp.vth_mV vcm 0.9 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-sf-rcx: comp.tres_ns vcm 0.9 pos 0.49521 neg 0.493968
- tb_comparator_tres-sf-rcx: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-sf-rcx: comp.tres_ns vcm 0.95 pos 0.482423 neg 0.47944
- tb_comparator_tres-sf-sch: comp.vth_mV vcm 0.85 3.95866E-05 (up 1.91429E-16, down 7.91733E-05: memory -3.95866E-05 mV)
- tb_comparator_tres-sf-sch: comp.tres_ns vcm 0.85 pos 0.297487 neg 0.297508
- tb_comparator_tres-sf-sch: comp.vth_mV vcm 0.9 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-sf-sch: comp.tres_ns vcm 0.9 pos 0.281711 neg 0.281731
- tb_comparator_tres-sf-sch: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-sf-sch: comp.tres_ns vcm 0.95 pos 0.272898 neg 0.272923
- tb_comparator_tres-ss-rcx: comp.vth_mV vcm 0.85 -0.249806 (up -0.2, down -0.299613: memory 0.0498063 mV)
- tb_comparator_tres-ss-rcx: comp.tres_ns vcm 0.85 pos 0.804822 neg 0.802134
- tb_comparator_tres-ss-rcx: comp.vth_mV vcm 0.9 -0.34981 (up -0.3, down -0.399621: memory 0.0498104 mV)
- tb_comparator_tres-ss-rcx: comp.tres_ns vcm 0.9 pos 0.717451 neg 0.710832
- tb_comparator_tres-ss-rcx: comp.vth_mV vcm 0.95 -0.399815 (up -0.3, down -0.499629: memory 0.0998146 mV)
- tb_comparator_tres-ss-rcx: comp.tres_ns vcm 0.95 pos 0.669845 neg 0.665528
- tb_comparator_tres-ss-sch: comp.vth_mV vcm 0.85 0.00023545 (up -0.7, down 0.700471: memory -0.700235 mV)
- tb_comparator_tres-ss-sch: comp.tres_ns vcm 0.85 pos 0.397699 neg 0.397743
- tb_comparator_tres-ss-sch: comp.vth_mV vcm 0.9 0.000206267 (up -1.32349E-16, down 0.000412534: memory -0.000206267 mV)
- tb_comparator_tres-ss-sch: comp.tres_ns vcm 0.9 pos 0.354545 neg 0.354584
- tb_comparator_tres-ss-sch: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-ss-sch: comp.tres_ns vcm 0.95 pos 0.33158 neg 0.331609
- tb_comparator_tres-ss_125C_1v71-rcx: comp.vth_mV vcm 0.85 -0.34981 (up -0.3, down -0.399621: memory 0.0498104 mV)
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres_ns vcm 0.85 pos 0.772516 neg 0.764803
- tb_comparator_tres-ss_125C_1v71-rcx: comp.vth_mV vcm 0.9 -0.34981 (up -0.3, down -0.399621: memory 0.0498104 mV)
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres_ns vcm 0.9 pos 0.716955 neg 0.715348
- tb_comparator_tres-ss_125C_1v71-rcx: comp.vth_mV vcm 0.95 -0.449815 (up -0.4, down -0.499629: memory 0.0498146 mV)
- tb_comparator_tres-ss_125C_1v71-rcx: comp.tres_ns vcm 0.95 pos 0.688273 neg 0.68291
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres_ns vcm 0.85 pos 0.391086 neg 0.391113
- tb_comparator_tres-ss_125C_1v71-sch: comp.vth_mV vcm 0.9 0.000206267 (up -1.32349E-16, down 0.000412534: memory -0.000206267 mV)
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres_ns vcm 0.9 pos 0.364222 neg 0.364263
- tb_comparator_tres-ss_125C_1v71-sch: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-ss_125C_1v71-sch: comp.tres_ns vcm 0.95 pos 0.348102 neg 0.348136
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.vth_mV vcm 0.85 -0.199806 (up -0.1, down -0.299613: memory 0.0998063 mV)
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres_ns vcm 0.85 pos 1.04804 neg 1.04601
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.vth_mV vcm 0.9 -0.29981 (up -0.2, down -0.399621: memory 0.0998104 mV)
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres_ns vcm 0.9 pos 0.869286 neg 0.859838
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.vth_mV vcm 0.95 -0.34981 (up -0.3, down -0.399621: memory 0.0498104 mV)
- tb_comparator_tres-ss_n40C_1v71-rcx: comp.tres_ns vcm 0.95 pos 0.808592 neg 0.804509
- tb_comparator_tres-ss_n40C_1v71-sch: comp.vth_mV vcm 0.85 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres_ns vcm 0.85 pos 0.494798 neg 0.494832
- tb_comparator_tres-ss_n40C_1v71-sch: comp.vth_mV vcm 0.9 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres_ns vcm 0.9 pos 0.422895 neg 0.422941
- tb_comparator_tres-ss_n40C_1v71-sch: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-ss_n40C_1v71-sch: comp.tres_ns vcm 0.95 pos 0.393542 neg 0.393586
- tb_comparator_tres-ss_rcnom-rcx: comp.vth_mV vcm 0.85 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ss_rcnom-rcx: comp.tres_ns vcm 0.85 pos 0.698191 neg 0.693456
- tb_comparator_tres-ss_rcnom-rcx: comp.vth_mV vcm 0.9 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ss_rcnom-rcx: comp.tres_ns vcm 0.9 pos 0.620255 neg 0.617258
- tb_comparator_tres-ss_rcnom-rcx: comp.vth_mV vcm 0.95 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-ss_rcnom-rcx: comp.tres_ns vcm 0.95 pos 0.579752 neg 0.57892
- tb_comparator_tres-tt-rcx: comp.vth_mV vcm 0.85 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-tt-rcx: comp.tres_ns vcm 0.85 pos 0.56212 neg 0.559182
- tb_comparator_tres-tt-rcx: comp.vth_mV vcm 0.9 0.0500396 (up 0.1, down 7.91733E-05: memory 0.0499604 mV)
- tb_comparator_tres-tt-rcx: comp.tres_ns vcm 0.9 pos 0.512592 neg 0.511376
- tb_comparator_tres-tt-rcx: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-tt-rcx: comp.tres_ns vcm 0.95 pos 0.487395 neg 0.484449
- tb_comparator_tres-tt-sch: comp.vth_mV vcm 0.85 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-tt-sch: comp.tres_ns vcm 0.85 pos 0.321662 neg 0.321684
- tb_comparator_tres-tt-sch: comp.vth_mV vcm 0.9 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-tt-sch: comp.tres_ns vcm 0.9 pos 0.293401 neg 0.293428
- tb_comparator_tres-tt-sch: comp.vth_mV vcm 0.95 3.542E-05 (up 0.1, down -0.0999292: memory 0.0999646 mV)
- tb_comparator_tres-tt-sch: comp.tres_ns vcm 0.95 pos 0.277793 neg 0.27783
- tb_comparator_tres_xc-tt-rcx: comp.vth_mV vcm 0.95 0 (after pos -0.00610352, after neg 0.00610352, hysteresis -12.207 uV)
- tb_comparator_tres_xc-tt-rcx: comp.tres_ns vcm 0.95 pos 0.50271 (outp 95 % 0.50271, outn 5 % 0.44567; VDD/2: outp rise 0.43672, outn fall 0.39115)
- tb_comparator_tres_xc-tt-rcx: comp.tres_ns vcm 0.95 neg 0.49961 (outn 95 % 0.49961, outp 5 % 0.44205; VDD/2: outn rise 0.43439, outp fall 0.38855)
- tb_comparator_tres_xc-tt-rcx: comp.vth_mV vcm 0.9 0.0305176 (after pos 0.0183105, after neg 0.0427246, hysteresis -24.4141 uV)
- tb_comparator_tres_xc-tt-rcx: comp.tres_ns vcm 0.9 pos 0.52869 (outp 95 % 0.52869, outn 5 % 0.47157; VDD/2: outp rise 0.46262, outn fall 0.4171)
- tb_comparator_tres_xc-tt-rcx: comp.tres_ns vcm 0.9 neg 0.52586 (outn 95 % 0.52586, outp 5 % 0.4684; VDD/2: outn rise 0.46063, outp fall 0.41483)
- tb_comparator_tres_xc-tt-rcx: comp.vth_mV vcm 0.85 0.0610352 (after pos 0.0549316, after neg 0.0671387, hysteresis -12.207 uV)
- tb_comparator_tres_xc-tt-rcx: comp.tres_ns vcm 0.85 pos 0.57703 (outp 95 % 0.57703, outn 5 % 0.52016; VDD/2: outp rise 0.51098, outn fall 0.46559)
- tb_comparator_tres_xc-tt-rcx: comp.tres_ns vcm 0.85 neg 0.57477 (outn 95 % 0.57477, outp 5 % 0.51737; VDD/2: outn rise 0.50951, outp fall 0.46386)
- tb_comparator_tres_xc-tt-sch: comp.vth_mV vcm 0.95 0 (after pos -0.00610352, after neg 0.00610352, hysteresis -12.207 uV)
- tb_comparator_tres_xc-tt-sch: comp.tres_ns vcm 0.95 pos 0.28757 (outp 95 % 0.28757, outn 5 % 0.25125; VDD/2: outp rise 0.24867, outn fall 0.22411)
- tb_comparator_tres_xc-tt-sch: comp.tres_ns vcm 0.95 neg 0.28757 (outn 95 % 0.28757, outp 5 % 0.25125; VDD/2: outn rise 0.24867, outp fall 0.22411)
- tb_comparator_tres_xc-tt-sch: comp.vth_mV vcm 0.9 0 (after pos -0.00610352, after neg 0.00610352, hysteresis -12.207 uV)
- tb_comparator_tres_xc-tt-sch: comp.tres_ns vcm 0.9 pos 0.30319 (outp 95 % 0.30319, outn 5 % 0.26675; VDD/2: outp rise 0.26422, outn fall 0.23967)
- tb_comparator_tres_xc-tt-sch: comp.tres_ns vcm 0.9 neg 0.30319 (outn 95 % 0.30319, outp 5 % 0.26675; VDD/2: outn rise 0.26422, outp fall 0.23967)
- tb_comparator_tres_xc-tt-sch: comp.vth_mV vcm 0.85 0 (after pos -0.00610352, after neg 0.00610352, hysteresis -12.207 uV)
- tb_comparator_tres_xc-tt-sch: comp.tres_ns vcm 0.85 pos 0.33149 (outp 95 % 0.33149, outn 5 % 0.29528; VDD/2: outp rise 0.29242, outn fall 0.26799)
- tb_comparator_tres_xc-tt-sch: comp.tres_ns vcm 0.85 neg 0.33149 (outn 95 % 0.33149, outp 5 % 0.29528; VDD/2: outn rise 0.29242, outp fall 0.26799)

Extracted capacitance per net, RC corner hrhc (fF, coupling counted on both nets): VDD 30.80, VSS 98.40, clk 18.10, dn 18.38, dp 18.50, inn 11.35, inp 11.41, outn 18.31, outp 18.18, sn 11.45, snb 5.74, sp 11.11, spb 5.59, tail 22.78, xn 13.52, xp 13.47.

Extracted capacitance per net, RC corner lrlc (fF, coupling counted on both nets): VDD 26.45, VSS 73.76, clk 12.51, dn 12.99, dp 12.92, inn 7.90, inp 7.96, outn 13.43, outp 13.45, sn 7.81, snb 3.91, sp 7.73, spb 3.89, tail 17.72, xn 9.79, xp 9.76.

Extracted capacitance per net, RC corner nom (fF, coupling counted on both nets): VDD 28.01, VSS 80.08, clk 14.04, dn 14.23, dp 14.20, inn 8.70, inp 8.76, outn 14.55, outp 14.53, sn 8.93, snb 4.45, sp 8.79, spb 4.40, tail 18.73, xn 10.65, xp 10.62.

<!-- end of figures -->

## Before and after the drain-node reset

Before: the comparator of commit 28b30ad (dn/dp not reset, output stage M25/M26 6 um, M21/M23
4 um), its figures from that commit's full sign-off report; after: this netlist, the figures
above (full sign-off). The benches are the same (the modulator's input timing of the hand
analysis, Sec. 4.4). rcx with each corner's own RC extraction. The R+C netlists of commit
2e8b37c and before counted each net's coupling capacitance twice (Magic's extresist moved it to
the substrate and kept the coupling capacitor; flow/magic_steps.tcl, rcx_caps_once, counts it
once since): the before column and the "after, rcx x2" column (this netlist, full sign-off of
commit 2e8b37c) were measured on such netlists, the last column on this netlist's R+C netlists
as extracted now.

| figure | corner | before sch | before rcx x2 | after sch | after rcx x2 | after rcx |
|---|---|---|---|---|---|---|
| tres, worst over Vcm 0.85/0.9/0.95 V (ns; limit 0.625) | tt | 10 (every decision wrong) | 10 | 0.322 | 0.684 (misses) | 0.562 |
| | ss | 10 | 10 | 0.398 | 1.033 (misses) | 0.805 (misses) |
| | ff | 10 | 10 | 0.266 | 0.521 | 0.435 |
| lost decisions (of 30) | tt | 30 | 24 | 0 | 0 | 0 |
| | ss | 30 | 24 | 0 | 0 | 0 |
| | ff | 30 | 24 | 0 | 0 | 0 |
| memory: half the distance of the switch points after the last step (mV) | tt, ss, ff | 24-34 | 19-29 | <= 0.70 | <= 0.20 | <= 0.20 |
| supply current, +-1 mV (uA; limit 50) | tt | 22.3 | 42.2 | 24.5 | 48.0 | 38.5 |
| | ss | 22.4 | 46.9 | 24.8 | 53.1 (misses) | 42.0 |
| | ff | 22.2 | 40.7 | 24.3 | 46.2 | 37.3 |
| kickback (mV; limit 10) | tt | 4.58 | 3.76 | 2.79 | 2.17 | 2.54 |
| | ss | 4.05 | 3.12 | 2.71 | 2.25 | 2.59 |
| | ff | 5.08 | 4.31 | 2.83 | 2.04 | 2.48 |
| threshold shift on the 1 kOhm + 0.5 pF source (mV; limit 0.5) | tt, ss, ff | 0 | 0-0.025 | 0-0.025 | 0-0.025 | 0-0.05 |
| offset, \|mean\| + 3 sigma (mV; limit 20) | tt | 8.5 | 13.3 | 9.8 | 14.0 | 14.3 |

The reset makes every decision the input's: on the schematic the delay row passes with 36-57 %
margin and no decision is lost at any signoff corner; the kick is smaller (both drain nodes now
recharge at once, not the winner's side first through the latch). What it costs is the charge of
the full swing on dn/dp every cycle: 2.1-2.3 uA on the schematic, 5.5-6.2 uA on the R+C view
that counted coupling twice (after 2.7 uA taken back by the smaller output stage). Counted once,
the R+C view draws 37.3-42.0 uA at the signoff corners (16 % margin at ss/hrhc) and is 1.6 (ff)
to 2.0 (ss) times slower than the schematic: the delay row passes at tt rcx with 10 % margin and
misses at ss rcx (spec/unmet.md). The R+C view carries 132 fF (nom) and 164 fF (hrhc) in its
336 capacitors; the double count had made it 225 and 282 fF. The kick reads 15-22 % higher on
the R+C view than with the double count, whose extra grounded capacitance on the inputs (inp
14.0 against 8.8 fF at nom) which divides the charge the latch kicks into them.

## Before and after the two-row rework (comparator hardened; history, before the drain-node reset)

Before: the first, one-row floorplan (53.9 x 15.9 um) with its circuit (input pair 16 um a
side at L 0.3, tail 4, latch 2, hold-latch overwrite by NMOS only, dn/dp reset), measured with
the benches of that time (a worktree at the commit of the one-row layout with the `bench/` and spec table of the two-row rework, the input changed 4-6 ns before each edge);
after: the two-row layout before the drain-node reset. rcx with each corner's own RC extraction, on
R+C netlists that counted each net's coupling capacitance twice (as the per-net capacitance
below does; see the section above).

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
the own charge in them there was no threshold to find on the schematic of the comparator before
its drain-node reset (commit 28b30ad), where the input 0.9 V against a held decision while the
clock fell overturned it about 0.7 ns after the fall (at tt sch, Vcm 0.9 V, measured apart: decisions of 30, 50, 100 and 200 mV overturned, 400 mV held; the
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
  whatever the threshold the history gave (before the drain-node reset, commit 28b30ad, the mean of two switch points a memory
  moved read -1.05 mV at ff sch, Vcm 0.95 V, where a quiet input's is 0: at +1 mV the
  conditioning decision went "-"), the two measured ones with the history, so both follow the opposite decision.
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
  count and each decision's held swing per common mode.
- `tb_comparator_idd`: average VDD current over 10 periods, decision toggling every period at
  +-1 mV about the netlist's own threshold, with the history around every decision (its sign the
  toggle's), 10 fF loads; +-10 mV is printed beside it (INFO). On a quiet input 1 mV is the
  worse case: the latch lingers near metastability and conducts from VDD to ground meanwhile.
  The threshold is found as in tres (with the history, Vcm 0.9 V). Every +-1 mV
  decision takes the input's sign (INFO: 10 of 10 at tt, ss and ff on both views); before the
  drain-node reset (commit 28b30ad) the memory the history left (switch points 21-29 mV either
  side at Vcm 0.9 V) decided every one with the history's sign instead. +-10 mV reads 23.7 uA at
  tt sch, 37.1 at tt rcx, 40.9 at ss rcx. Step 4, printed only (`INFO comp.idd_edge_uA`),
  toggles 1 mV beyond each switch point instead: 24.5 uA at tt sch, 38.5 at tt rcx, 24.7 at ss
  sch, 42.0 at ss rcx, 24.3 at ff sch, 37.3 at ff rcx, the row's own figures within 0.2 %, since
  the switch points now lie within 0.1 mV of the threshold. The row stays at 1 mV about the
  threshold, which its cross-check measures the same way (they agree within 0.2 %). The clock's own drive is not in VDD (it belongs to the phase generator); the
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
  first 10 of the same samples (spec table, Benches: the first 5 read 20.84 mV at tt rcx against 14.05 mV for the 20, on the R+C
  netlist of commit 2e8b37c; the first 10 read 17.61 mV against 14.29 mV now); the report gives both forms' figures.
  Its ramp is slow (the input changes 1 mV per clock), not the modulator's timing: before the
  drain-node reset (commit 28b30ad) the memory the last step (0.9 V from the opposite side,
  0.625 ns before the edge) left moved the two switch points by +-24.7-25.9 mV in opposite
  directions (tt, sch and rcx, the first 5 Monte Carlo samples), which cancelled in their mean
  (at most 0.05 mV sch, 0.10 mV rcx per sample against a quiet input, measured apart) while the
  +-20 mV ramp would no longer have held the switch points; with the reset the last step leaves
  at most 0.70 mV (the memory INFO lines of tres and lost), inside the ramp's 0.5 mV steps'
  reach either way.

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
  they read 0.3217 and 0.3315 ns at tt sch, 0.5621 and 0.5770 ns at tt rcx (3.0 % and 2.7 %);
  their thresholds agree within 0.1 mV at every Vcm (tt, sch and rcx); before the drain-node
  reset (commit 28b30ad) both read the whole period.
- `tb_comparator_lost_xc`: the same input timing; at each common mode (high to low), threshold by
  bisection (11 halvings of +-100 mV, after a + and after a - decision, with the history before
  the edge), then threshold +50 -1 +1 -1 +1 -50 +1 -1 +1 -1 mV, each value arriving with the
  history's step 3.125 ns after the edge before it; a decision counts as written when the
  sign-true outp - outn stays beyond 0.9 VDD over the whole second half of its period. With the
  input changed 2.5 ns (this bench) and 6 ns (the first) before the edge they counted the same
  where decisions were lost (4 at fs, -40 C, 1.71 V, rcx on the layout before the two-row rework;
  15 on the planted weak-overwrite fault); with the modulator's timing, before the drain-node reset
  (commit 28b30ad), 30 and 30 at tt sch, 24 and 24 at tt rcx; with it, 0 and 0 at tt sch and rcx,
  and 15 and 15 on the planted fault with every overwrite device weak.
- `tb_comparator_idd_xc`: the same input timing; threshold by bisection (after a + and after a -
  decision, +-100 mV, with the history before the edge), then the charge drawn from VDD
  (`integ`) over 16 whole periods at another offset, the input toggling +-1 mV in the opposite
  order (a repeating pwl scaled by a VCVS, changed with the history's step 3.125 ns after each
  edge), the history's sign with it; every decision must be held and the opposite of the one
  before (INFO: how many took the input's sign; 17 of 17 at tt, sch and rcx, 0 of 17 before the
  drain-node reset).
- `tb_comparator_kick_xc`: both thresholds by bisection on DC-held sources (to 10 uV); the
  kickback not from node voltages but from the comparator's pin currents (0 V sources) and the
  network's element values, solving C dv/dt = (vsrc - v)/R - ipin per input with `integ`; one
  transient per decision; the window from the clock's falling edge to 0.1 ns before its next
  rising edge.
- `tb_comparator_offset_xc`: per-sample bisection of a DC-held input to 0.08 mV, from a known
  previous decision each way (`updown_mV` shows the comparator's memory: < 0.2 mV). It draws the
  same Monte Carlo samples as the ramp bench; per sample the two agree within 0.5 mV.

## Margins and what to watch

- **The delay on the R+C view.** With the modulator's input timing the comparator resolves 1 mV
  in 0.322 / 0.398 / 0.266 ns on the schematic at tt / ss / ff, and 0.562 / 0.805 / 0.435 ns on
  the R+C view: the delay row (0.625 ns, the hand analysis's Ts/2K) passes at tt rcx with 10 %
  margin and misses at ss rcx (spec/unmet.md). Per common mode at ss rcx: 0.805 / 0.717 /
  0.670 ns at Vcm 0.85 / 0.9 / 0.95 V; the low end of the common-mode window is the slow one.
  The extraction's capacitance (132 fF nom, 164 fF hrhc in 336 capacitors, each net's as Magic's
  capacitance-only extraction counts it: the rcx gate holds every net within 1 %) and the slow
  corner's wiring resistance are what slow it; the ss devices with the nominal extraction read
  0.698 ns (ss_rcnom).
- **Supply current** on the R+C view is 38.5 / 42.0 / 37.3 uA at tt / ss / ff (16 % margin at
  ss/hrhc); at ss, 125 C, 1.89 V (stretch) 47.0 uA. +-10 mV toggling reads 40.9 uA at ss rcx; 1 mV
  beyond each switch point (INFO comp.idd_edge_uA) 42.0 uA. Most of it is wiring capacitance
  charged every cycle and the drain-node reset's full swing on dn/dp (Before and after the
  drain-node reset, above): the schematic draws 24-25 uA.
- **Stretch lines.** tres at ss, 125 C, 1.71 V on the schematic prints no figure: at Vcm 0.85 V
  the fine threshold ramp's first decisions after its start read "+" from 1.05 mV below the
  coarse ramp's switch point (the signs settle after about 20 decisions), so the bench finds no
  switch point inside its ramp and gives none (Vcm 0.9 and 0.95 V resolve in 0.364 and 0.348
  ns). At ss, 27 C the same ramp shows it too (Vcm 0.85 V: a memory of -0.70 mV, the largest at a
  signoff corner). At -40 C and 1.71 V (ss and fs) on the R+C view tres reads 1.048 and 0.976 ns
  (Vcm 0.85 V) and no decision is lost; with the coupling counted twice every tres decision at
  Vcm 0.85 V was wrong there (10 ns) and 4 (ss) and 8 (fs) of 10 were lost (commit 2e8b37c).
  These gate nothing, and stay to be looked at with the op-amp's real common mode.
- **Kickback** is 2.5-2.8 mV over the other paths' slices, against a 10 mV limit set by what the
  loop absorbs (spec table). The threshold shift it causes on the source is 0-0.05 mV (0.5 mV
  limit).
- The extracted layout's systematic threshold is within 0.40 mV at every signoff corner and
  common mode (largest at ss/hrhc: -0.25, -0.35, -0.40 mV at Vcm 0.85, 0.9, 0.95 V, tres bench).
- Offset on the extracted layout (14.3 mV, |mean| + 3 sigma) is above the schematic's (9.8 mV).
  The two draw different samples: the extracted netlist has one device per finger, so mismatch
  is drawn per finger, where the schematic draws one value per multi-finger device. Which the
  kit's mismatch model intends is not settled here; both lines gate (29 % margin on rcx).
- The clock pin presents 39-43 fF on the R+C view at tt-ss (22 fF on the schematic): M9/M10 and
  their wiring added to it; the clock generator must drive it.
- The 10 fF output load stands in for the path network, which does not exist yet; its real load
  will replace it. tres and lost decisions are measured over the common-mode window 0.85-0.95 V
  (the integrator's output common mode 0.9 V +- 50 mV, assumed; the hand analysis has
  not set another); supply current, kickback and offset at 0.9 V only.
- The specification's latch-width fault ("latch widths cut so that Tcomp exceeds Ts/K") cannot be
  planted on the schematic: with M3..M6 all at the minimum 0.42 um the schematic still resolves
  in 0.38 ns at tt (this netlist, measured apart), and with M3/M4 alone cut in 0.42 ns; the
  starved-tail fault stands in for it (its bench finds no switch point: no figure, which fails
  the row).
