# comparator — datasheet

Regenerative-latch comparator for the umkd1s KD1S modulator: eight of them quantize the shared
integrator, one per path, each clocked by its own phase of the 8-phase generator. A decision
must be held before the next time slice, Ts/K = 1.25 ns.

## Pins (subckt order)

| pin | dir | function |
|---|---|---|
| inp, inn | in | differential input (common mode 0.9 V in every bench) |
| clk | in | the path's phase: high = evaluate (one slice, 1.25 ns), low = reset |
| outp, outn | out | decision, complementary, held through the reset phase until the next evaluation |
| VDD, VSS | supply | 1.8 V, ground (VSS is also the guard ring and substrate) |

`outp` goes high when inp > inn at the clock's rising edge.

## Circuit (`xschem/comparator.sch`)

- StrongARM latch: input pair M1A/M1B (inp), M2A/M2B (inn), each W 8 / L 0.3 um, nf 4, so
  16 um a side; split tail M0A/M0B (4/0.15, nf 2, one each side of the pair); NMOS latch M3/M4
  2/0.15; PMOS latch M5/M6 2/0.15; reset PMOS M7..M10 0.5/0.15.
- Inverters M11..M14 (P 2, N 1): the latch nodes xn/xp drive only these, whose input load does
  not depend on the held state. Driving the hold latch directly gave the comparator memory
  (a 1 mV decision followed the previous one).
- Hold latch: cross-coupled inverters M15..M18 (P 4, N 1) keep outp/outn while the StrongARM
  resets; M19/M20 (4/0.15) overwrite them in one NMOS step from sn/sp.
- Dummies MD1/MD2 (2/0.3) beside the input pair, all terminals on VSS.

## Layout (`layout/comparator.tcl`, view in `mag/`)

53.9 um x 15.9 um inside the guard ring (858 um2; eight comparators take 0.007 mm2 of the 0.25 mm2
budget). One row of kit-generated devices, mirror-symmetric about its centre: the ABBA input
pair with its dummies in the middle, split tail beside it, the inp-side half-circuit to the
left and its mirror image to the right. Every signal net has one met2 track in the channel
above the row; the latch and input tracks have grounded shield tracks on both sides; the two
nets of a pair rise to the same height and their tracks span mirror-image lengths. Substrate-
tap guard ring (VSS) around the cell, p-tap strips under the NMOS groups, n-tap strips (VDD)
under the two PMOS groups. Measured systematic threshold of the extracted layout (tres bench,
step 1): -0.1 mV at tt, 0.0 at ss, -0.2 at ff (+-0.05 mV resolution).

## Figures

Measured by `make CELL=comparator signoff` (27 C, 1.8 V; sch = xschem netlist, rcx = flat R+C
extraction of the layout). Limits and their reasons: `spec/spec_table.md`.

| row | corner | view | value | limit | margin | status |
|---|---|---|---|---|---|---|
| comp.tres | tt | sch | 0.3637 ns | <= 1.25 ns | +0.8863 ns (70.9 %) | PASS |
| comp.tres | tt | rcx | 0.903 ns | <= 1.25 ns | +0.347 ns (27.8 %) | PASS |
| comp.tres | ss | sch | 0.4296 ns | <= 1.25 ns | +0.8204 ns (65.6 %) | PASS |
| comp.tres | ss | rcx | 1.075 ns | <= 1.25 ns | +0.1753 ns (14.0 %) | PASS |
| comp.tres | ff | sch | 0.3119 ns | <= 1.25 ns | +0.9381 ns (75.1 %) | PASS |
| comp.tres | ff | rcx | 0.7744 ns | <= 1.25 ns | +0.4756 ns (38.1 %) | PASS |
| comp.idd | tt | sch | 18.88 uA | <= 50 uA | +31.12 uA (62.2 %) | PASS |
| comp.idd | tt | rcx | 41.34 uA | <= 50 uA | +8.663 uA (17.3 %) | PASS |
| comp.idd | ss | sch | 19.04 uA | <= 50 uA | +30.96 uA (61.9 %) | PASS |
| comp.idd | ss | rcx | 41.33 uA | <= 50 uA | +8.673 uA (17.3 %) | PASS |
| comp.idd | ff | sch | 18.68 uA | <= 50 uA | +31.32 uA (62.6 %) | PASS |
| comp.idd | ff | rcx | 41.32 uA | <= 50 uA | +8.681 uA (17.4 %) | PASS |
| comp.offset | tt | sch | 11.16 mV | <= 20 mV | +8.836 mV (44.2 %) | PASS |

Offset: mean -1.18 mV, sigma 3.33 mV over 20 samples (tt_mm, `setseed 1`).

Benches (`bench/`), each one ngspice run in its own folder:

- `tb_comparator_tres`: clock 100 MHz, high one slice (1.25 ns at 50 %), 50 ps edges; 10 fF on
  each output. Step 1 finds the netlist's threshold with a 0.1 mV-per-clock ramp up and down;
  step 2 applies threshold +1, -1, +1 mV in successive periods, so both measured decisions
  follow the opposite decision. tres = clock edge (50 %) to |outp - outn| = 0.9 VDD, the worse
  polarity, counted only if every decision is right and still held at the end of its period.
- `tb_comparator_idd`: average VDD current over 10 periods, decision toggling every period
  (+-10 mV), 10 fF loads. The clock's own drive is not in VDD (it belongs to the phase
  generator).
- `tb_comparator_offset`: 20 Monte Carlo samples; per sample a +-40 mV ramp up and down at 1 mV
  per clock, threshold = mean of the two switch points (resolution +-0.5 mV).

## Margins and what to watch

- Extraction costs speed: tres rises 2.5x from schematic to layout (0.36 -> 0.90 ns at tt,
  0.43 -> 1.08 ns at ss). The latch nodes carry about 20 fF of wiring (one-row floorplan with
  a tall routing channel), comparable to their device capacitance. ss/rcx keeps 14 % margin.
- The same wiring doubles the supply current (19 -> 41 uA); 17 % margin to the 50 uA budget.
  A two-row floorplan with shorter tracks is the first thing to try if either margin is needed.
- The 10 fF output load stands in for the path network, which does not exist yet; its real load
  will replace it.
- Offset is measured on the schematic (mismatch models); the extracted layout adds no
  systematic offset above the +-0.05 mV resolution of the threshold search.
