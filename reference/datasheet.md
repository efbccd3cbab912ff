# reference — the behavioural KD1S modulator and the SNDR procedure

Use case 1 of the specification: an ngspice behavioural K-Delta-1-Sigma modulator (B-sources, XSPICE
digital, ideal switches, and an ideal integrator or a finite op-amp macromodel) with the 8-path
sum done in the control script, and the
one SNDR procedure every modulator bench uses, proven here against theory and against a second,
independent computation. Ideal parts live only in this folder and in benches, never in a
signed-off block. Block `reference`, kind `behav`, view `behav`, corner `behav` (spec table).

## The model

| file | subckt | what |
|---|---|---|
| `kd1s_path.spice` | `kd1s_path in vint vg y` | one path: the delta block (sampling capacitor `cs` = 1 pF, four switches), the comparator (a clocked sampler of sign(v(vint)): `adc_bridge` -> `d_dff`), the DAC (a B-source, +/- `vref`) and the path's three phases; with `gate` = 1 a fifth switch, closed from the decision on (a copy of the comparator clock delayed by tcomp), gates the DAC onto the top plate; with `ni` = 1 its non-ideal parts (below) |
| `kd1s_integrator.spice` | `kd1s_integrator vg vint` | the ideal shared integrator (`integ` = 0): a 0 V source holds the virtual ground, a CCCS moves the paths' charge onto `cf` = 2 pF (gain cs/cf = 0.5); a VCVS op-amp with switched capacitors made ngspice abort |
| `kd1s_opamp_integrator.spice` | `kd1s_opamp_integrator vg vint` | the shared integrator with a finite op-amp (`integ` = 1, K = 8 only): a single-stage transconductor (a tanh B-source current, `Ro` for the DC gain) with `cf` from vg to vint, `cp` on vg and `cl` on vint; DC gain `a0`, closed-loop settling time constant `tau` of the output for a step of charge with K/2 paths on vg (beta = cf / (cf + K/2 cs + cp), gm = (cl + (1 - beta) cf) / (beta tau)), slew rate `sr` (0: none) |
| `kd1s_k4.spice`, `kd1s_k8.spice`, `kd1s_k16.spice` | `kd1s_k<K> in vint y0 .. y<K-1>` | the modulator with K paths in slice order around one integrator; the three differ only in the path count, and in that `kd1s_k8` alone takes the non-ideal parameters (below) |

Timing, with Ts = 1/fs = 10 ns and the slice Ts/K (1.25 ns for K = 8), for path k:

- `p1`, sampling, slice k: the capacitor's top plate on the input, its bottom plate on ground;
- `p2`, integrating, from slice k+1 for Ts/2 (K/2 slices, so K/2 paths share the integrator at any
  time): top plate on the DAC, bottom plate on the virtual ground, handing cs (vin - vdac) over;
- the comparator clock: its rising edge at the start of `p2` (nominal) or one slice earlier
  (`early=1`, use case 3), from the second period on;
- 20 ps edges and a 20 ps non-overlap gap at each end of a phase; phases swing 0 .. vsup.

Comparator delay `tcomp` runs from the comparator clock's 50 % point to the DAC's 50 % point (the
`d_dff`'s `clk_delay` is tcomp less the bridges' fixed 12 ps, so tcomp >= 13 ps; the ideal
comparator is 30 ps). Every XSPICE delay is set in the model: their defaults (about 1 ns) would
make the comparator slow. The DAC holds the last decision (the transistor comparator has a hold
stage), so a decision that lands late in `p2` still moves its charge, after later comparators
sampled. The model is the differential mode: input about 0 V, full scale = `vref` = vsup (the
differential reference; the hand analysis of the first milestone sets the real one).

Parameters of `kd1s_k<K>`: `ts`, `tcomp`, `early`, `vref`, `vck`, `cs`, `cf`; a path's phases and
comparator clock follow its index `k` alone (the model holds no switch for a fault: the planted
faults are patches applied to a copy, `faults.md`). The benches hold one
modulator (`reference/bench/ref_modulator.inc`) whose K, tcomp and phase assignment they alter
between records (`alterparam`, then `reset` re-reads the deck and its `.if`); one at a time,
because side by side the union of all their breakpoints sets every modulator's time step.

Non-ideal parameters (`kd1s_k8` only; the top-level `.param`s of `ref_modulator.inc`, which a
bench alters with `alterparam` before its records and which persist through each record's
`reset`; at their defaults the model is the ideal one, element for element), for the timing rows
and the hand analysis's budget sweeps (`spec/hand_analysis.md`):

- `integ` 1: the finite op-amp integrator (`kd1s_opamp_integrator`) with `a0`, `tau`, `sr`, `cl`,
  `cp`, and the paths' DAC gated by their decisions (`kd1s_path` `gate` = `integ`: before its
  decision a path's top plate floats, so the integrator never first moves by the previous
  period's decision and then reverses it, as the design's path network does);
- `ni` 1: each path's comparator offset `vos0` .. `vos7` and hysteresis `hys`, kT/C noise `vn`
  (rms, a `trrandom` source in series with the input, one draw per sampling), ripple `vrip` at
  `frip` on the DAC reference;
- `dcs0` .. `dcs7`: each path's sampling capacitor's relative error; `dt0` .. `dt7`: each path's
  clock skew (all three of its phases).

The delay rows (`tb_ref_delay`, `tb_ref_early`) run with the hand analysis's op-amp: `integ` 1,
`a0` 1e5, `tau` = T1/10 = 125 ps (T1 = Ts/K = 1.25 ns), `cf` 4 pF against `cs` 1 pF (gain
cs/cf = 1/4), `cl` 0.2 pF, `cp` 0.1 pF, no slew limit; the other rows with the ideal integrator.
The hand analysis's budget sweeps (`tb_ref_budget_*`, spec/hand_analysis.md Sec. 10) and
`tb_ref_vint` run at the same design point, one non-ideality at a time (`ni` 1 adds the input
memory `mem` too: the comparator acts on (1 - mem) v(vint) + mem v(vint one slice earlier)).

Numerics: a first-order 1-bit loop is chaotic in one sense: a decision on a v(vint) within the
simulator's tolerance of zero can go either way, and the record after it changes. Any change of
the time step (the maximum step, another modulator in the deck) moves single records by a few
tenths of a dB; a figure is repeatable on one machine, and the cross-check reruns the same deck,
so it sees the same bits.

What the delay rows mean in this model. Ties first: a comparator delay at which the decision's
DAC edge coincides with an event that decides the outcome is a timing tie of the model, where a
figure rests on which of the two ngspice takes first (the 20 ps edges, the time step). The ties
are Tcomp = m T1 (T1 = Ts/K = 1.25 ns: the DAC edge passes another path's comparator sampling
instant) and Tcomp = 4.99 ns (it passes the 50 % point of the fall of the path's own integrating
phase p2, (k+1) T1 + Ts/2 - 10 ps: at Ts/2 itself every path feeds back its previous period's
decision). On the ideal integrator both rows sat on ties (Ts/2 and Ts/K); now each is measured at
least 5 % of T1 (62.5 ps) from every tie, with the hand analysis's op-amp (above), and its bench
prints the sweep around the point (full form; INFO lines, figures below).

- `tb_ref_delay`, row ref.delay_drop: the SNR at Ts/2K (0.625 ns) less the SNR at 4.9 ns, 90 ps
  (7.2 % of T1) before the integrating switch opens, where each decision still moves its charge
  within its own p2, after the next four comparators sampled. SNR (nominal, means of bins 17 19
  23) at 0.625 / 0.9375 / 1.875 / 3.125 / 4.375 / 4.8 / 4.9 ns: 57.73 / 57.31 / 50.84 / 48.35 /
  39.73 / 39.92 / 38.77 dB, so the row reads 18.96 dB (limit 12; the cross-check 19.11). Up to
  0.75 T1 the op-amp settles a decision's charge (to e^-2.5 of it at 0.9375 ns) before the next comparator
  samples and nothing is lost; beyond T1 each later comparator misses one more decision, and the
  fall need not be monotonic in single three-bin means (a tonal loop). The tie points, printed for
  contrast and never taken by the row: 53.76 dB at 1.25 ns and 24.37 dB at 5 ns.
  The fall to 4.9 ns is about Fig. 8 of Saxena et al., KD1S modulator, Sec. IV.D (about 18 dB
  from 9 to 6 bits), whose model that paper does not give.
- `tb_ref_early`, row ref.early_gain: SNDR early less nominal at 0.95 T1 = 1.1875 ns on bins 17
  19 23 (the primes nearest the specification's tone near 2 MHz), the point nearest the written
  Ts/K that is 5 % of T1 off its tie, inside the regime Ts/2K < Tcomp <= Ts/K of Saxena et al.,
  KD1S modulator, Sec. IV.C, eq. (5); the point was fixed before the full form swept the regime
  and is kept. Nominal: each decision's charge moves when it lands (the gated DAC) and has
  T1 - Tcomp to settle before the next comparator samples (62.5 ps = 0.5 tau at 0.95 T1). Early:
  the decision is ready before its own p2 starts, so its charge settles for almost a slice before
  any comparator reads it, but the next path's comparator samples before it moves: one slice of
  excess loop delay, whatever Tcomp is. The full form runs 13 delays, 0.55 to 0.8 T1 by 0.05 T1
  and 0.8 to 0.975 T1 by 0.025 T1, on bins 17 19 23 and on 29 31 37 (tones whose 3rd harmonic
  falls out of the band); its table, with the points where early wins, every crossing and the
  ranges of both SNDRs, is in the hand analysis, Sec. 11 (`flow/budget_tables.tcl` writes it from
  the run). In short: early's SNDR is flat (46.5-46.6 dB on bins 17 19 23, 52.8-53.2 dB on 29 31
  37); nominal's falls towards T1 (56.0 to 43.1 dB on bins 17 19 23), not monotonically; nominal
  wins at every point up to 0.875 T1 on both sets, and early wins at three of the four points from
  0.9 to 0.975 T1 on each set, by 3 dB or more at 0.9 T1 (and at 0.975 T1 on bins 29 31 37). At
  the row's point nominal is ahead on the row's bins: the row reads -0.80 dB against its 3 dB (the
  cross-check, which takes each record's assignment from its own clock's phase, -0.60) and stands
  in the unmet list. Early is harmonic-limited where its 3rd harmonic falls in the band (its SNR
  is 53.60 dB at 0.95 T1 on bins 17 19 23, nominal's 52.04 dB: on SNR early wins there by 1.56 dB,
  but use case 3 judges SNDR).

## The SNDR procedure (`flow/sndr.inc`) and its cross-check (`flow/sndr_movsum.inc`)

The project's convention: the K path bits, in path order, form the bit stream at K fs; the path sum
(1 - z^-K)/(1 - z^-1) is applied twice (sinc^2) and resampled at fs (out[n] = sum_k ((K - k)
b_k[n] + k b_k[n-1]), the sample at each period's last path); a 1024-point FFT with a rectangular
window; band = bins 1..64 (6.25 MHz); SNR excludes harmonics 2..5 (folded about fs/2), SNDR
excludes nothing; the amplitude in dBFS is the tone against K^2 times the sinc^2 gain at the tone.
Why twice: the bare path sum resampled at fs differences the quantisation error only at fs (about
40 dB); its square has a double zero at every multiple of fs. A record that is short (an aborted
run) or holds a value off the logic levels (a read in mid-transition) prints `no figure` and gives
none; a bench prints a RESULT only when every record gave a figure.

The cross-check (`tb_ref_*_xc`) runs the same deck and reads the same bits another way: the K fs
stream on a slice grid (each sample from the path that decided last, half a slice after its
decision), a moving K-sum at K fs and a K x 1024-point spectrum, with its own SNR arithmetic. Why
they agree: nothing is resampled there, so no noise folds into the band; the moving sum only keeps
a rectangular window from leaking the noise near K fs/2 into the band; and sinc^2's double zero
leaves little noise from near fs to fold. Per record they differ by up to 1.14 dB (bin 19, where
sinc^2 folds in some noise from near fs, which a tonal 1-bit loop puts in tones), in the three-bin
means by 0.02 to 0.9 dB (below); the cross-check holds the reported figures, the means, to 1 dB.

Known answers (`tests/cases/sndr_known_answer.spice`, in `make test`): a tone with white noise (a
flat multitone, so its in-band power is exact) in band and noise just below fs (which resampling
folds in), with and without a 3rd harmonic at -45 dBc, through both computations, against SNR,
SNDR and amplitude computed from the filters' gains alone: within 0.01 dB (0.3 dB would do;
they agree to 1e-4 dB), with power at DC and on the bins 64 and 65 so that a band off by one bin
at either end shows; the same test with the path sum applied once (still scaled to K^2), or with
the harmonics counted as noise, fails.

## Benches

| bench | rows | records (1024 points at fs each, -1 dBFS, bins 17 19 23 unless said) |
|---|---|---|
| `tb_ref_snr` | ref.snr_k8, ref.snr_k8_max, ref.k8_minus_k4, ref.k8_minus_k4_max | K = 8 and K = 4, ideal comparator: 6 |
| `tb_ref_delay` | ref.delay_drop | K = 8, the op-amp integrator, nominal, tcomp 0.625, 0.9375, 1.25 (tie), 1.875, 3.125, 4.375, 4.8, 4.9, 5 (tie) ns: 27; its short form (CI) the two delays the row takes, 0.625 and 4.9 ns: 6, the same records |
| `tb_ref_early` | ref.early_gain | K = 8, the op-amp integrator, early and nominal at 13 delays from 0.6875 to 1.21875 ns (0.55 to 0.8 T1 by 0.05 T1, 0.8 to 0.975 T1 by 0.025 T1), bins 17 19 23 and 29 31 37: 156; its short form (CI) the row's point, 1.1875 ns, bins 17 19 23: 6, the same records |
| `tb_ref_k16` | ref.snr_k16 (stretch) | K = 16, ideal comparator, bin 19: 1 |
| `tb_ref_*_xc` | the cross-checks | the same records, the second computation: read from the bench's own run (`ref_run.inc`: the bench writes each record, `flow/sim.sh` hands its folder to the cross-check when the deck is the same), not simulated again |

Shared parts: `ref_modulator.inc` (input and modulator), `ref_cases.inc` (every record of a bench
that averages over bins: its cases times its bins), `ref_run.inc` (one record's transient and
the conditions it ran at), `ref_measure.inc` (one record measured: `ref_read.inc` and the
procedure, or `ref_read_stream.inc` and the cross-check). Run: `make CELL=reference sim`, then
`make CELL=reference check`; `make CELL=reference datasheet` rewrites the figures below.

Planted faults (`faults.md`), each must fail ref.snr_k8: all phases of paths 3 and 4 of the K=8
modulator swapped (the loop is unchanged, the bits leave out of order), and their comparator
clocks alone swapped (a one-slice skew inside the loop, like the clock wiring mistake of the
test chip of Saxena et al., KD1S modulator, Sec. V).

<!-- figures: generated by `make CELL=reference datasheet` from a sign-off run; `make test` compares them with its own run -->

| row | corner | view | value | limit | margin | status |
|---|---|---|---|---|---|---|
| ref.snr_k8 | behav | behav | 57.15 dB | >= 56.5 dB | +0.6473 dB (1.1 %) | PASS |
| ref.snr_k8_max | behav | behav | 57.15 dB | <= 60.5 dB | +3.353 dB (5.5 %) | PASS |
| ref.k8_minus_k4 | behav | behav | 8.635 dB | >= 7 dB | +1.635 dB (23.4 %) | PASS |
| ref.k8_minus_k4_max | behav | behav | 8.635 dB | <= 11 dB | +2.365 dB (21.5 %) | PASS |
| ref.delay_drop | behav | behav | 18.96 dB | >= 12 dB (specified 0) | +6.96 dB (58.0 %) | PASS |
| ref.early_gain | behav | behav | -0.7996 dB | >= 3 dB (specified 0) | -3.8 dB (-126.7 %) | UNMET |
| ref.snr_k16 | behav | behav | 66.9 dB | >= 65.6 dB | +1.299 dB (2.0 %) | PASS |
| ref.vint_swing | behav | behav | 0.8769 V | <= 0.9 V | +0.02314 V (2.6 %) | PASS |
| ref.bud_gain | behav | behav | 0.3719 dB | <= 1 dB | +0.6281 dB (62.8 %) | PASS |
| ref.bud_gain_stress | behav | behav | 4.092 dB | >= 2.5 dB | +1.592 dB (63.7 %) | PASS |
| ref.bud_tau | behav | behav | 0.04195 dB | <= 1 dB | +0.958 dB (95.8 %) | PASS |
| ref.bud_tau_stress | behav | behav | 5.532 dB | >= 4 dB | +1.532 dB (38.3 %) | PASS |
| ref.bud_slew | behav | behav | -0.3842 dB | <= 1 dB | +1.384 dB (138.4 %) | PASS |
| ref.bud_slew_stress | behav | behav | 5.877 dB | >= 3.5 dB | +2.377 dB (67.9 %) | PASS |
| ref.bud_offset | behav | behav | -0.5783 dB | <= 1 dB | +1.578 dB (157.8 %) | PASS |
| ref.bud_offset_stress | behav | behav | 6.272 dB | >= 4.5 dB | +1.772 dB (39.4 %) | PASS |
| ref.bud_hys | behav | behav | -0.059 dB | <= 1 dB | +1.059 dB (105.9 %) | PASS |
| ref.bud_hys_stress | behav | behav | 6.597 dB | >= 5 dB | +1.597 dB (31.9 %) | PASS |
| ref.bud_mem | behav | behav | -1.039 dB | <= 1 dB | +2.039 dB (203.9 %) | PASS |
| ref.bud_mem_stress | behav | behav | 4.534 dB | >= 3 dB | +1.534 dB (51.1 %) | PASS |
| ref.bud_capmis | behav | behav | -1.13 dB | <= 1 dB | +2.13 dB (213.0 %) | PASS |
| ref.bud_capmis_stress | behav | behav | 6.035 dB | >= 4 dB | +2.035 dB (50.9 %) | PASS |
| ref.bud_skew | behav | behav | -0.1803 dB | <= 1 dB | +1.18 dB (118.0 %) | PASS |
| ref.bud_skew_stress | behav | behav | 7.671 dB | >= 6 dB | +1.671 dB (27.9 %) | PASS |
| ref.bud_ktc | behav | behav | 0.238 dB | <= 1 dB | +0.762 dB (76.2 %) | PASS |
| ref.bud_ktc_stress | behav | behav | 3.75 dB | >= 2 dB | +1.75 dB (87.5 %) | PASS |
| ref.bud_ripple | behav | behav | 50.56 dB | >= 40 dB | +10.56 dB (26.4 %) | PASS |
| ref.bud_ripple_stress | behav | behav | 23.11 dB | >= 21 dB | +2.106 dB (10.0 %) | PASS |
| ref.bud_all | behav | behav | 55.44 dB | >= 50 dB | +5.436 dB (10.9 %) | PASS |

Cross-checks (second bench against the row's bench):

| row | corner | view | first | second | difference | tol | status |
|---|---|---|---|---|---|---|---|
| ref.snr_k8 | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.snr_k8_max | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4 | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4_max | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.delay_drop | behav | behav | 18.96 dB | 19.11 dB | +0.152 dB (0.8 %) | 0 % + 1 dB | PASS |
| ref.early_gain | behav | behav | -0.7996 dB | -0.6031 dB | +0.196 dB (24.6 %) | 0 % + 1 dB | PASS |
| ref.snr_k16 | behav | behav | 66.9 dB | 67.79 dB | +0.887 dB (1.3 %) | 0 % + 1 dB | PASS |
| ref.vint_swing | behav | behav | 0.8769 V | 0.8438 V | -0.033 V (3.8 %) | 15 % | PASS |
| ref.bud_gain | behav | behav | 0.3719 dB | 0.5708 dB | +0.199 dB (53.5 %) | 0 % + 1 dB | PASS |
| ref.bud_gain_stress | behav | behav | 4.092 dB | 4.19 dB | +0.0974 dB (2.4 %) | 0 % + 1 dB | PASS |
| ref.bud_tau | behav | behav | 0.04195 dB | 0.2006 dB | +0.159 dB (378.1 %) | 0 % + 1 dB | PASS |
| ref.bud_tau_stress | behav | behav | 5.532 dB | 5.84 dB | +0.308 dB (5.6 %) | 0 % + 1 dB | PASS |
| ref.bud_slew | behav | behav | -0.3842 dB | -0.1964 dB | +0.188 dB (48.9 %) | 0 % + 1 dB | PASS |
| ref.bud_slew_stress | behav | behav | 5.877 dB | 5.717 dB | -0.159 dB (2.7 %) | 0 % + 1 dB | PASS |
| ref.bud_offset | behav | behav | -0.5783 dB | -0.4732 dB | +0.105 dB (18.2 %) | 0 % + 1 dB | PASS |
| ref.bud_offset_stress | behav | behav | 6.272 dB | 6.362 dB | +0.0903 dB (1.4 %) | 0 % + 1 dB | PASS |
| ref.bud_hys | behav | behav | -0.059 dB | -0.08318 dB | -0.0242 dB (41.0 %) | 0 % + 1 dB | PASS |
| ref.bud_hys_stress | behav | behav | 6.597 dB | 6.512 dB | -0.0844 dB (1.3 %) | 0 % + 1 dB | PASS |
| ref.bud_mem | behav | behav | -1.039 dB | -0.9158 dB | +0.124 dB (11.9 %) | 0 % + 1 dB | PASS |
| ref.bud_mem_stress | behav | behav | 4.534 dB | 4.405 dB | -0.129 dB (2.9 %) | 0 % + 1 dB | PASS |
| ref.bud_capmis | behav | behav | -1.13 dB | -1.252 dB | -0.122 dB (10.8 %) | 0 % + 1 dB | PASS |
| ref.bud_capmis_stress | behav | behav | 6.035 dB | 5.882 dB | -0.153 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.bud_skew | behav | behav | -0.1803 dB | -0.5424 dB | -0.362 dB (200.7 %) | 0 % + 1 dB | PASS |
| ref.bud_skew_stress | behav | behav | 7.671 dB | 7.267 dB | -0.405 dB (5.3 %) | 0 % + 1 dB | PASS |
| ref.bud_ktc | behav | behav | 0.238 dB | 0.3253 dB | +0.0874 dB (36.7 %) | 0 % + 1 dB | PASS |
| ref.bud_ktc_stress | behav | behav | 3.75 dB | 3.871 dB | +0.121 dB (3.2 %) | 0 % + 1 dB | PASS |
| ref.bud_ripple | behav | behav | 50.56 dB | 50.55 dB | -0.0041 dB (0.0 %) | 0 % + 1 dB | PASS |
| ref.bud_ripple_stress | behav | behav | 23.11 dB | 23.01 dB | -0.094 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.bud_all | behav | behav | 55.44 dB | 55.73 dB | +0.298 dB (0.5 %) | 0 % + 1 dB | PASS |

Row verdicts (every line and cross-check of a row; the worst gating line):

| row | kind | lines | worst line | margin | verdict |
|---|---|---|---|---|---|
| ref.snr_k8 | binding | 1/1 pass (1 gating) | behav/behav | +0.6473 dB | PASS |
| ref.snr_k8_max | binding | 1/1 pass (1 gating) | behav/behav | +3.353 dB | PASS |
| ref.k8_minus_k4 | binding | 1/1 pass (1 gating) | behav/behav | +1.635 dB | PASS |
| ref.k8_minus_k4_max | binding | 1/1 pass (1 gating) | behav/behav | +2.365 dB | PASS |
| ref.delay_drop | binding | 1/1 pass (1 gating) | behav/behav | +6.96 dB | PASS |
| ref.early_gain | binding | 0/1 pass (1 gating) | behav/behav | -3.8 dB | UNMET |
| ref.snr_k16 | stretch | 1/1 pass (0 gating) | behav/behav | +1.299 dB | PASS |
| ref.vint_swing | binding | 1/1 pass (1 gating) | behav/behav | +0.02314 V | PASS |
| ref.bud_gain | binding | 1/1 pass (1 gating) | behav/behav | +0.6281 dB | PASS |
| ref.bud_gain_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.592 dB | PASS |
| ref.bud_tau | binding | 1/1 pass (1 gating) | behav/behav | +0.958 dB | PASS |
| ref.bud_tau_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.532 dB | PASS |
| ref.bud_slew | binding | 1/1 pass (1 gating) | behav/behav | +1.384 dB | PASS |
| ref.bud_slew_stress | binding | 1/1 pass (1 gating) | behav/behav | +2.377 dB | PASS |
| ref.bud_offset | binding | 1/1 pass (1 gating) | behav/behav | +1.578 dB | PASS |
| ref.bud_offset_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.772 dB | PASS |
| ref.bud_hys | binding | 1/1 pass (1 gating) | behav/behav | +1.059 dB | PASS |
| ref.bud_hys_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.597 dB | PASS |
| ref.bud_mem | binding | 1/1 pass (1 gating) | behav/behav | +2.039 dB | PASS |
| ref.bud_mem_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.534 dB | PASS |
| ref.bud_capmis | binding | 1/1 pass (1 gating) | behav/behav | +2.13 dB | PASS |
| ref.bud_capmis_stress | binding | 1/1 pass (1 gating) | behav/behav | +2.035 dB | PASS |
| ref.bud_skew | binding | 1/1 pass (1 gating) | behav/behav | +1.18 dB | PASS |
| ref.bud_skew_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.671 dB | PASS |
| ref.bud_ktc | binding | 1/1 pass (1 gating) | behav/behav | +0.762 dB | PASS |
| ref.bud_ktc_stress | binding | 1/1 pass (1 gating) | behav/behav | +1.75 dB | PASS |
| ref.bud_ripple | binding | 1/1 pass (1 gating) | behav/behav | +10.56 dB | PASS |
| ref.bud_ripple_stress | binding | 1/1 pass (1 gating) | behav/behav | +2.106 dB | PASS |
| ref.bud_all | binding | 1/1 pass (1 gating) | behav/behav | +5.436 dB | PASS |

Unmet list, binding figures not met (spec/unmet.md):
- ref.early_gain behav behav: early less nominal SNDR -0.80 dB at Tcomp 0.95 Ts/K = 1.1875 ns (early 46.56 dB, nominal 47.36 dB, means of bins 17 19 23; limit 3 dB), on the model with the op-amp of the hand analysis (tau = T1/10 = 125 ps, a0 1e5, the DAC gated by the decision): at the row's point, fixed before the sweep, nominal is ahead on the row's bins although its op-amp has only 62.5 ps (0.5 tau) to settle each decision's charge. Over the regime Ts/2K < Tcomp <= Ts/K the full form (hand analysis, Sec. 11) has nominal ahead at every point up to 0.875 Ts/K on both sets of bins; above it early wins at 0.9, 0.925 and 0.975 Ts/K on bins 17 19 23 (by 3 dB or more at 0.9 Ts/K: 3.50 dB) and at 0.9, 0.95 and 0.975 Ts/K on bins 29 31 37 (by 3 dB or more at 0.9 and 0.975 Ts/K; which points clear 3 dB moves by the cross-check's 0.3 dB), so use case 3's early-phase gain shows in this model only within about one op-amp time constant of Ts/K, and not at the row's point -- now: behav/behav UNMET
Unmet list, items of the specification not built (42, spec/unmet.md; spec/coverage.md says where each is to be built):
Unmet list, planted faults not caught (1, spec/unmet.md; each stays in make test as a listed miss):

Bench notes (INFO lines of the runs):

- tb_ref_budget_all-behav-behav: ref.bud_all offset z_k (setseed 1, sgauss): -1.13966 0.904076 1.10402 -0.421134 0.533039 -0.257566 -0.819532 -1.84374
- tb_ref_budget_all-behav-behav: ref.bud_all capacitor z_k (setseed 2, sgauss): -0.748667 -1.55642 0.978674 1.15042 0.0712165 -0.584203 -1.74371 -1.85544
- tb_ref_budget_all-behav-behav: ref.bud_all budgets: a0 40 dB, tau 125 ps, slew 4 V/ns, offsets 6.7 mV sigma, hysteresis 5 mV, memory 3 %, capacitors 0.1 % sigma, skew 50 ps, kT/C 0.6 mV rms; ripple none (the row), 10 mV (INFO)
- tb_ref_budget_all-behav-behav: ref.bud_all point zero: SNR 57.1989 dB, SNDR 55.4855 dB, SFDR 60.1425 dB (the ideal model; mean of the bins)
- tb_ref_budget_all-behav-behav: ref.bud_all point all: SNR 56.6173 dB, SNDR 55.4363 dB, SFDR 62.2429 dB, loss 0.049137 dB against the zero point, margin 7.43633 dB to the specification's 48 dB (mean of the bins; no ripple: the row)
- tb_ref_budget_all-behav-behav: ref.bud_all point ripple: SNR 47.395 dB, SNDR 47.1285 dB, SFDR 50.9749 dB, loss 8.35694 dB against the zero point, margin -0.871471 dB to the specification's 48 dB (mean of the bins; every budget with 10 mV of ripple: no row)
- tb_ref_budget_all-behav-behav: 9 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_all_xc-behav-behav: ref.bud_all offset z_k (setseed 1, sgauss): -1.13966 0.904076 1.10402 -0.421134 0.533039 -0.257566 -0.819532 -1.84374
- tb_ref_budget_all_xc-behav-behav: ref.bud_all capacitor z_k (setseed 2, sgauss): -0.748667 -1.55642 0.978674 1.15042 0.0712165 -0.584203 -1.74371 -1.85544
- tb_ref_budget_all_xc-behav-behav: ref.bud_all budgets: a0 40 dB, tau 125 ps, slew 4 V/ns, offsets 6.7 mV sigma, hysteresis 5 mV, memory 3 %, capacitors 0.1 % sigma, skew 50 ps, kT/C 0.6 mV rms; ripple none (the row), 10 mV (INFO)
- tb_ref_budget_all_xc-behav-behav: ref.bud_all point zero: SNR 57.423 dB, SNDR 55.5666 dB, SFDR 60.0378 dB (the ideal model; mean of the bins)
- tb_ref_budget_all_xc-behav-behav: ref.bud_all point all: SNR 56.9867 dB, SNDR 55.734 dB, SFDR 62.1627 dB, loss -0.167367 dB against the zero point, margin 7.734 dB to the specification's 48 dB (mean of the bins; no ripple: the row)
- tb_ref_budget_all_xc-behav-behav: ref.bud_all point ripple: SNR 47.4008 dB, SNDR 47.1309 dB, SFDR 50.9322 dB, loss 8.43575 dB against the zero point, margin -0.869124 dB to the specification's 48 dB (mean of the bins; every budget with 10 mV of ripple: no row)
- tb_ref_budget_all_xc-behav-behav: 9 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis z_k (setseed 2, sgauss): -0.748667 -1.55642 0.978674 1.15042 0.0712165 -0.584203 -1.74371 -1.85544 (mean -0.536017)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis point sigma 0 %: SNR 57.1989 dB, SNDR 55.4855 dB, loss 0 dB, SFDR 60.1425 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis point sigma 0.1 %: SNR 57.5327 dB, SNDR 56.6159 dB, loss -1.13043 dB, SFDR 64.292 dB, SFDR loss -4.14958 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis point sigma 0.2 %: SNR 56.7286 dB, SNDR 55.9589 dB, loss -0.473448 dB, SFDR 63.8307 dB, SFDR loss -3.6882 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis point sigma 0.5 %: SNR 56.5652 dB, SNDR 55.5523 dB, loss -0.0667916 dB, SFDR 63.8793 dB, SFDR loss -3.7368 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis point sigma 1 %: SNR 52.5717 dB, SNDR 52.4112 dB, loss 3.07426 dB, SFDR 62.1606 dB, SFDR loss -2.01818 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis point sigma 2 %: SNR 49.4826 dB, SNDR 49.45 dB, loss 6.03542 dB, SFDR 58.9723 dB, SFDR loss 1.17011 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis 1 dB point: sigma 0.669814 % (linear between 0.5 and 1 %)
- tb_ref_budget_capmis-behav-behav: ref.bud_capmis budget sigma 0.1 %: loss -1.13043 dB (row: <= 1 dB); stress sigma 2 %: loss 6.03542 dB
- tb_ref_budget_capmis-behav-behav: 18 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis z_k (setseed 2, sgauss): -0.748667 -1.55642 0.978674 1.15042 0.0712165 -0.584203 -1.74371 -1.85544 (mean -0.536017)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis point sigma 0 %: SNR 57.423 dB, SNDR 55.5666 dB, loss 0 dB, SFDR 60.0378 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis point sigma 0.1 %: SNR 57.8239 dB, SNDR 56.8189 dB, loss -1.25229 dB, SFDR 64.3397 dB, SFDR loss -4.30193 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis point sigma 0.2 %: SNR 56.9508 dB, SNDR 56.1237 dB, loss -0.557069 dB, SFDR 63.779 dB, SFDR loss -3.74115 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis point sigma 0.5 %: SNR 56.7889 dB, SNDR 55.7208 dB, loss -0.15417 dB, SFDR 63.401 dB, SFDR loss -3.36319 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis point sigma 1 %: SNR 52.9178 dB, SNDR 52.7371 dB, loss 2.8295 dB, SFDR 62.2708 dB, SFDR loss -2.23296 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis point sigma 2 %: SNR 49.7179 dB, SNDR 49.6846 dB, loss 5.88201 dB, SFDR 59.8537 dB, SFDR loss 0.184055 dB (mean of bins 17 19 23)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis 1 dB point: sigma 0.693414 % (linear between 0.5 and 1 %)
- tb_ref_budget_capmis_xc-behav-behav: ref.bud_capmis budget sigma 0.1 %: loss -1.25229 dB (row: <= 1 dB); stress sigma 2 %: loss 5.88201 dB
- tb_ref_budget_capmis_xc-behav-behav: 18 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 60 dB: SNR 57.6559 dB, SNDR 56.7531 dB, loss 0 dB, SFDR 63.2243 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 50 dB: SNR 57.76 dB, SNDR 57.2183 dB, loss -0.465265 dB, SFDR 65.1963 dB, SFDR loss -1.972 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 40 dB: SNR 57.1618 dB, SNDR 56.3812 dB, loss 0.37187 dB, SFDR 62.8284 dB, SFDR loss 0.395873 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 34 dB: SNR 57.7022 dB, SNDR 56.7103 dB, loss 0.0427864 dB, SFDR 63.0034 dB, SFDR loss 0.220943 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 30 dB: SNR 57.0768 dB, SNDR 56.2764 dB, loss 0.476703 dB, SFDR 63.8047 dB, SFDR loss -0.580419 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 26 dB: SNR 57.4732 dB, SNDR 56.3935 dB, loss 0.359548 dB, SFDR 63.3193 dB, SFDR loss -0.0949776 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 20 dB: SNR 56.2503 dB, SNDR 55.3546 dB, loss 1.39848 dB, SFDR 61.8749 dB, SFDR loss 1.34943 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain point a0 14 dB: SNR 53.9066 dB, SNDR 52.6608 dB, loss 4.09226 dB, SFDR 58.2804 dB, SFDR loss 4.94395 dB (mean of bins 17 19 23)
- tb_ref_budget_gain-behav-behav: ref.bud_gain 1 dB point: a0 22.3013 dB (linear between 26 and 20 dB)
- tb_ref_budget_gain-behav-behav: ref.bud_gain budget a0 40 dB: loss 0.37187 dB (row: <= 1 dB); stress a0 14 dB: loss 4.09226 dB
- tb_ref_budget_gain-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 60 dB: SNR 57.8928 dB, SNDR 56.9718 dB, loss 0 dB, SFDR 63.2053 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 50 dB: SNR 58.1754 dB, SNDR 57.5883 dB, loss -0.616484 dB, SFDR 65.1687 dB, SFDR loss -1.96341 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 40 dB: SNR 57.2731 dB, SNDR 56.401 dB, loss 0.570805 dB, SFDR 62.5529 dB, SFDR loss 0.652457 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 34 dB: SNR 57.8816 dB, SNDR 56.8338 dB, loss 0.13796 dB, SFDR 63.0511 dB, SFDR loss 0.15424 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 30 dB: SNR 57.3626 dB, SNDR 56.5563 dB, loss 0.415513 dB, SFDR 63.7957 dB, SFDR loss -0.590385 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 26 dB: SNR 57.8408 dB, SNDR 56.7799 dB, loss 0.191895 dB, SFDR 63.5367 dB, SFDR loss -0.331333 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 20 dB: SNR 56.2914 dB, SNDR 55.3962 dB, loss 1.57559 dB, SFDR 62.0525 dB, SFDR loss 1.1528 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain point a0 14 dB: SNR 54.0222 dB, SNDR 52.7822 dB, loss 4.18965 dB, SFDR 58.5931 dB, SFDR loss 4.61224 dB (mean of bins 17 19 23)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain 1 dB point: a0 22.4959 dB (linear between 26 and 20 dB)
- tb_ref_budget_gain_xc-behav-behav: ref.bud_gain budget a0 40 dB: loss 0.570805 dB (row: <= 1 dB); stress a0 14 dB: loss 4.18965 dB
- tb_ref_budget_gain_xc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 0 mV: SNR 57.1473 dB, SNDR 55.4822 dB, loss 0 dB, SFDR 60.1735 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 2 mV: SNR 57.7579 dB, SNDR 55.1567 dB, loss 0.32543 dB, SFDR 59.559 dB, SFDR loss 0.614518 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 5 mV: SNR 58.0811 dB, SNDR 55.5412 dB, loss -0.0590033 dB, SFDR 60.054 dB, SFDR loss 0.119493 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 10 mV: SNR 57.6348 dB, SNDR 55.4175 dB, loss 0.0646803 dB, SFDR 60.6051 dB, SFDR loss -0.431543 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 20 mV: SNR 58.0486 dB, SNDR 55.8628 dB, loss -0.380633 dB, SFDR 60.957 dB, SFDR loss -0.783471 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 50 mV: SNR 56.0284 dB, SNDR 54.3318 dB, loss 1.1504 dB, SFDR 59.1822 dB, SFDR loss 0.99131 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 100 mV: SNR 54.2633 dB, SNDR 53.5831 dB, loss 1.89904 dB, SFDR 59.6406 dB, SFDR loss 0.532913 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys point h 200 mV: SNR 49.9734 dB, SNDR 48.8856 dB, loss 6.59658 dB, SFDR 55.2962 dB, SFDR loss 4.87732 dB (mean of bins 17 19 23)
- tb_ref_budget_hys-behav-behav: ref.bud_hys 1 dB point: h 47.053 mV (linear between 20 and 50 mV)
- tb_ref_budget_hys-behav-behav: ref.bud_hys budget h 5 mV: loss -0.0590033 dB (row: <= 1 dB); stress h 200 mV: loss 6.59658 dB
- tb_ref_budget_hys-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 0 mV: SNR 57.3902 dB, SNDR 55.5792 dB, loss 0 dB, SFDR 60.0728 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 2 mV: SNR 58.0119 dB, SNDR 55.2396 dB, loss 0.339613 dB, SFDR 59.4852 dB, SFDR loss 0.587598 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 5 mV: SNR 58.4773 dB, SNDR 55.6624 dB, loss -0.0831757 dB, SFDR 59.9939 dB, SFDR loss 0.0789232 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 10 mV: SNR 57.9253 dB, SNDR 55.5281 dB, loss 0.0511431 dB, SFDR 60.4592 dB, SFDR loss -0.386337 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 20 mV: SNR 58.2609 dB, SNDR 55.9479 dB, loss -0.36866 dB, SFDR 60.8336 dB, SFDR loss -0.760789 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 50 mV: SNR 56.2094 dB, SNDR 54.4399 dB, loss 1.13935 dB, SFDR 59.1919 dB, SFDR loss 0.880927 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 100 mV: SNR 54.4533 dB, SNDR 53.7455 dB, loss 1.83375 dB, SFDR 59.7155 dB, SFDR loss 0.35736 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys point h 200 mV: SNR 50.2223 dB, SNDR 49.0671 dB, loss 6.51215 dB, SFDR 55.5905 dB, SFDR loss 4.48235 dB (mean of bins 17 19 23)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys 1 dB point: h 47.2278 mV (linear between 20 and 50 mV)
- tb_ref_budget_hys_xc-behav-behav: ref.bud_hys budget h 5 mV: loss -0.0831757 dB (row: <= 1 dB); stress h 200 mV: loss 6.51215 dB
- tb_ref_budget_hys_xc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 0 mV: SNR 57.1473 dB, SNDR 55.4822 dB, loss 0 dB, SFDR 60.1735 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 0.5 mV: SNR 57.3764 dB, SNDR 55.2418 dB, loss 0.240302 dB, SFDR 59.7601 dB, SFDR loss 0.41339 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 0.6 mV: SNR 57.3067 dB, SNDR 55.2442 dB, loss 0.237974 dB, SFDR 59.8082 dB, SFDR loss 0.365341 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 1 mV: SNR 57.3323 dB, SNDR 55.1853 dB, loss 0.296877 dB, SFDR 59.776 dB, SFDR loss 0.397577 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 2 mV: SNR 56.8225 dB, SNDR 55.1342 dB, loss 0.347994 dB, SFDR 60.4271 dB, SFDR loss -0.25355 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 5 mV: SNR 56.8151 dB, SNDR 55.5445 dB, loss -0.0623749 dB, SFDR 62.037 dB, SFDR loss -1.86349 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 10 mV: SNR 55.0344 dB, SNDR 54.4323 dB, loss 1.04986 dB, SFDR 63.7993 dB, SFDR loss -3.62578 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc point vn 20 mV: SNR 51.8865 dB, SNDR 51.7324 dB, loss 3.7497 dB, SFDR 62.9122 dB, SFDR loss -2.73864 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc 1 dB point: vn 9.77584 mV (linear between 5 and 10 mV)
- tb_ref_budget_ktc-behav-behav: ref.bud_ktc budget vn 0.6 mV: loss 0.237974 dB (row: <= 1 dB); stress vn 20 mV: loss 3.7497 dB
- tb_ref_budget_ktc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 0 mV: SNR 57.3902 dB, SNDR 55.5792 dB, loss 0 dB, SFDR 60.0728 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 0.5 mV: SNR 57.5415 dB, SNDR 55.2872 dB, loss 0.291976 dB, SFDR 59.6495 dB, SFDR loss 0.423366 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 0.6 mV: SNR 57.4135 dB, SNDR 55.2539 dB, loss 0.325333 dB, SFDR 59.6976 dB, SFDR loss 0.375204 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 1 mV: SNR 57.4355 dB, SNDR 55.2105 dB, loss 0.368696 dB, SFDR 59.7305 dB, SFDR loss 0.342301 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 2 mV: SNR 56.9462 dB, SNDR 55.166 dB, loss 0.413246 dB, SFDR 60.2915 dB, SFDR loss -0.218658 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 5 mV: SNR 57.146 dB, SNDR 55.7042 dB, loss -0.124939 dB, SFDR 61.7219 dB, SFDR loss -1.64904 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 10 mV: SNR 55.1158 dB, SNDR 54.4878 dB, loss 1.09143 dB, SFDR 63.6847 dB, SFDR loss -3.61186 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc point vn 20 mV: SNR 51.8573 dB, SNDR 51.7083 dB, loss 3.87091 dB, SFDR 63.0286 dB, SFDR loss -2.95577 dB (mean of bins 17 19 23)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc 1 dB point: vn 9.62418 mV (linear between 5 and 10 mV)
- tb_ref_budget_ktc_xc-behav-behav: ref.bud_ktc budget vn 0.6 mV: loss 0.325333 dB (row: <= 1 dB); stress vn 20 mV: loss 3.87091 dB
- tb_ref_budget_ktc_xc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 0 %: SNR 57.1473 dB, SNDR 55.4822 dB, loss 0 dB, SFDR 60.1735 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 1 %: SNR 58.0481 dB, SNDR 56.5807 dB, loss -1.09856 dB, SFDR 61.4047 dB, SFDR loss -1.23117 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 2 %: SNR 58.315 dB, SNDR 56.6705 dB, loss -1.18835 dB, SFDR 61.5962 dB, SFDR loss -1.42263 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 3 %: SNR 57.9561 dB, SNDR 56.5215 dB, loss -1.03938 dB, SFDR 62.1104 dB, SFDR loss -1.9369 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 5 %: SNR 57.671 dB, SNDR 55.9889 dB, loss -0.506799 dB, SFDR 60.7883 dB, SFDR loss -0.61481 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 10 %: SNR 57.5591 dB, SNDR 53.8399 dB, loss 1.64222 dB, SFDR 56.7835 dB, SFDR loss 3.39004 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 20 %: SNR 57.6572 dB, SNDR 51.4695 dB, loss 4.01263 dB, SFDR 53.9031 dB, SFDR loss 6.27046 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem point m 30 %: SNR 58.6542 dB, SNDR 50.9479 dB, loss 4.53423 dB, SFDR 53.8785 dB, SFDR loss 6.29505 dB (mean of bins 17 19 23)
- tb_ref_budget_mem-behav-behav: ref.bud_mem 1 dB point: m 8.50578 % (linear between 5 and 10 %)
- tb_ref_budget_mem-behav-behav: ref.bud_mem budget m 3 %: loss -1.03938 dB (row: <= 1 dB); stress m 30 %: loss 4.53423 dB
- tb_ref_budget_mem-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 0 %: SNR 57.3902 dB, SNDR 55.5792 dB, loss 0 dB, SFDR 60.0728 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 1 %: SNR 58.2538 dB, SNDR 56.6468 dB, loss -1.0676 dB, SFDR 61.2754 dB, SFDR loss -1.20254 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 2 %: SNR 58.4485 dB, SNDR 56.7068 dB, loss -1.12754 dB, SFDR 61.5089 dB, SFDR loss -1.43612 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 3 %: SNR 57.9937 dB, SNDR 56.495 dB, loss -0.915788 dB, SFDR 62.0354 dB, SFDR loss -1.96255 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 5 %: SNR 57.741 dB, SNDR 55.9896 dB, loss -0.410366 dB, SFDR 60.6578 dB, SFDR loss -0.584998 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 10 %: SNR 57.8508 dB, SNDR 53.8622 dB, loss 1.71701 dB, SFDR 56.7259 dB, SFDR loss 3.34691 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 20 %: SNR 58.0076 dB, SNDR 51.5857 dB, loss 3.99354 dB, SFDR 53.8795 dB, SFDR loss 6.19335 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem point m 30 %: SNR 58.8611 dB, SNDR 51.1743 dB, loss 4.4049 dB, SFDR 54.4339 dB, SFDR loss 5.63894 dB (mean of bins 17 19 23)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem 1 dB point: m 8.3148 % (linear between 5 and 10 %)
- tb_ref_budget_mem_xc-behav-behav: ref.bud_mem budget m 3 %: loss -0.915788 dB (row: <= 1 dB); stress m 30 %: loss 4.4049 dB
- tb_ref_budget_mem_xc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_offset-behav-behav: ref.bud_offset z_k (setseed 1, sgauss): -1.13966 0.904076 1.10402 -0.421134 0.533039 -0.257566 -0.819532 -1.84374 (mean -0.242561)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 0 mV: SNR 57.1473 dB, SNDR 55.4822 dB, loss 0 dB, SFDR 60.1735 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 5 mV: SNR 58.0481 dB, SNDR 56.119 dB, loss -0.636805 dB, SFDR 61.1079 dB, SFDR loss -0.934414 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 6.7 mV: SNR 57.7626 dB, SNDR 56.0605 dB, loss -0.578317 dB, SFDR 61.6176 dB, SFDR loss -1.44412 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 10 mV: SNR 56.945 dB, SNDR 55.9718 dB, loss -0.489679 dB, SFDR 62.4519 dB, SFDR loss -2.27833 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 20 mV: SNR 55.9183 dB, SNDR 55.3392 dB, loss 0.14299 dB, SFDR 62.8723 dB, SFDR loss -2.69875 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 30 mV: SNR 54.7578 dB, SNDR 54.4832 dB, loss 0.998912 dB, SFDR 64.3102 dB, SFDR loss -4.13662 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 50 mV: SNR 53.0437 dB, SNDR 52.9036 dB, loss 2.57858 dB, SFDR 62.7567 dB, SFDR loss -2.58322 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset point sigma 100 mV: SNR 49.8782 dB, SNDR 49.2104 dB, loss 6.2717 dB, SFDR 56.6124 dB, SFDR loss 3.56112 dB (mean of bins 17 19 23)
- tb_ref_budget_offset-behav-behav: ref.bud_offset 1 dB point: sigma 30.0138 mV (linear between 30 and 50 mV)
- tb_ref_budget_offset-behav-behav: ref.bud_offset budget sigma 6.7 mV: loss -0.578317 dB (row: <= 1 dB); stress sigma 100 mV: loss 6.2717 dB
- tb_ref_budget_offset-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset z_k (setseed 1, sgauss): -1.13966 0.904076 1.10402 -0.421134 0.533039 -0.257566 -0.819532 -1.84374 (mean -0.242561)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 0 mV: SNR 57.3902 dB, SNDR 55.5792 dB, loss 0 dB, SFDR 60.0728 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 5 mV: SNR 58.0421 dB, SNDR 56.0499 dB, loss -0.470693 dB, SFDR 60.9833 dB, SFDR loss -0.910493 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 6.7 mV: SNR 57.8092 dB, SNDR 56.0524 dB, loss -0.473211 dB, SFDR 61.5276 dB, SFDR loss -1.45479 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 10 mV: SNR 56.9529 dB, SNDR 55.9608 dB, loss -0.381573 dB, SFDR 62.3562 dB, SFDR loss -2.28333 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 20 mV: SNR 55.9933 dB, SNDR 55.3964 dB, loss 0.182829 dB, SFDR 62.8368 dB, SFDR loss -2.76394 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 30 mV: SNR 54.9611 dB, SNDR 54.663 dB, loss 0.916199 dB, SFDR 64.9102 dB, SFDR loss -4.83733 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 50 mV: SNR 53.0681 dB, SNDR 52.9237 dB, loss 2.65551 dB, SFDR 62.7355 dB, SFDR loss -2.66268 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset point sigma 100 mV: SNR 49.8923 dB, SNDR 49.2172 dB, loss 6.36205 dB, SFDR 56.3997 dB, SFDR loss 3.67308 dB (mean of bins 17 19 23)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset 1 dB point: sigma 30.9636 mV (linear between 30 and 50 mV)
- tb_ref_budget_offset_xc-behav-behav: ref.bud_offset budget sigma 6.7 mV: loss -0.473211 dB (row: <= 1 dB); stress sigma 100 mV: loss 6.36205 dB
- tb_ref_budget_offset_xc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_ripple-behav-behav: ref.bud_ripple point vrip 0 mV: SNR 57.1473 dB, SNDR 55.4822 dB, loss 0 dB, SFDR 60.1735 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple-behav-behav: ref.bud_ripple point vrip 10 mV: SNR 47.2219 dB, SNDR 47.1842 dB, loss 8.29795 dB, SFDR 50.5552 dB, SFDR loss 9.61834 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple-behav-behav: ref.bud_ripple point vrip 20 mV: SNR 42.0081 dB, SNDR 42.0032 dB, loss 13.479 dB, SFDR 45.0809 dB, SFDR loss 15.0926 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple-behav-behav: ref.bud_ripple point vrip 50 mV: SNR 34.0573 dB, SNDR 34.0554 dB, loss 21.4268 dB, SFDR 37.0674 dB, SFDR loss 23.1061 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple-behav-behav: ref.bud_ripple 1 dB point: vrip 1.20512 mV (linear between 0 and 10 mV)
- tb_ref_budget_ripple-behav-behav: ref.bud_ripple 40 dB point: vrip 39.0214 mV (linear between 20 and 50 mV)
- tb_ref_budget_ripple-behav-behav: ref.bud_ripple budget vrip 10 mV: SFDR 50.5552 dB (row: >= 40 dB); stress vrip 50 mV: SFDR loss 23.1061 dB
- tb_ref_budget_ripple-behav-behav: 12 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_ripple_xc-behav-behav: ref.bud_ripple point vrip 0 mV: SNR 57.3902 dB, SNDR 55.5792 dB, loss 0 dB, SFDR 60.0728 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple_xc-behav-behav: ref.bud_ripple point vrip 10 mV: SNR 47.2381 dB, SNDR 47.2048 dB, loss 8.37446 dB, SFDR 50.5511 dB, SFDR loss 9.52177 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple_xc-behav-behav: ref.bud_ripple point vrip 20 mV: SNR 42.0271 dB, SNDR 42.0221 dB, loss 13.5571 dB, SFDR 45.0776 dB, SFDR loss 14.9953 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple_xc-behav-behav: ref.bud_ripple point vrip 50 mV: SNR 34.0565 dB, SNDR 34.0549 dB, loss 21.5243 dB, SFDR 37.0607 dB, SFDR loss 23.0121 dB (mean of bins 17 19 23)
- tb_ref_budget_ripple_xc-behav-behav: ref.bud_ripple 1 dB point: vrip 1.19411 mV (linear between 0 and 10 mV)
- tb_ref_budget_ripple_xc-behav-behav: ref.bud_ripple 40 dB point: vrip 39.0009 mV (linear between 20 and 50 mV)
- tb_ref_budget_ripple_xc-behav-behav: ref.bud_ripple budget vrip 10 mV: SFDR 50.5511 dB (row: >= 40 dB); stress vrip 50 mV: SFDR loss 23.0121 dB
- tb_ref_budget_ripple_xc-behav-behav: 12 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_skew-behav-behav: ref.bud_skew point dt0 0 ps: SNR 57.7259 dB, SNDR 56.5304 dB, loss 0 dB, SFDR 63.1708 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_skew-behav-behav: ref.bud_skew point dt0 10 ps: SNR 57.5448 dB, SNDR 56.2851 dB, loss 0.245371 dB, SFDR 63.1468 dB, SFDR loss 0.0239676 dB (mean of bins 17 19 23)
- tb_ref_budget_skew-behav-behav: ref.bud_skew point dt0 20 ps: SNR 56.9149 dB, SNDR 55.9859 dB, loss 0.544486 dB, SFDR 63.0689 dB, SFDR loss 0.10192 dB (mean of bins 17 19 23)
- tb_ref_budget_skew-behav-behav: ref.bud_skew point dt0 50 ps: SNR 57.573 dB, SNDR 56.7108 dB, loss -0.180346 dB, SFDR 64.51 dB, SFDR loss -1.33917 dB (mean of bins 17 19 23)
- tb_ref_budget_skew-behav-behav: ref.bud_skew point dt0 100 ps: SNR 56.9566 dB, SNDR 55.8231 dB, loss 0.707346 dB, SFDR 62.2074 dB, SFDR loss 0.963388 dB (mean of bins 17 19 23)
- tb_ref_budget_skew-behav-behav: ref.bud_skew point dt0 200 ps: SNR 54.1999 dB, SNDR 53.8001 dB, loss 2.73035 dB, SFDR 62.1665 dB, SFDR loss 1.00434 dB (mean of bins 17 19 23)
- tb_ref_budget_skew-behav-behav: ref.bud_skew point dt0 400 ps: SNR 49.2227 dB, SNDR 48.8592 dB, loss 7.67127 dB, SFDR 58.5484 dB, SFDR loss 4.6224 dB (mean of bins 17 19 23)
- tb_ref_budget_skew-behav-behav: ref.bud_skew 1 dB point: dt0 114.466 ps (linear between 100 and 200 ps)
- tb_ref_budget_skew-behav-behav: ref.bud_skew budget dt0 50 ps: loss -0.180346 dB (row: <= 1 dB); stress dt0 400 ps: loss 7.67127 dB
- tb_ref_budget_skew-behav-behav: 21 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew point dt0 0 ps: SNR 57.8811 dB, SNDR 56.707 dB, loss 0 dB, SFDR 63.1153 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew point dt0 10 ps: SNR 57.9647 dB, SNDR 56.6319 dB, loss 0.0751191 dB, SFDR 63.1306 dB, SFDR loss -0.0152786 dB (mean of bins 17 19 23)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew point dt0 20 ps: SNR 57.3146 dB, SNDR 56.3437 dB, loss 0.363287 dB, SFDR 63.5156 dB, SFDR loss -0.400266 dB (mean of bins 17 19 23)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew point dt0 50 ps: SNR 58.155 dB, SNDR 57.2494 dB, loss -0.54239 dB, SFDR 64.6751 dB, SFDR loss -1.5598 dB (mean of bins 17 19 23)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew point dt0 100 ps: SNR 57.4015 dB, SNDR 56.1787 dB, loss 0.528237 dB, SFDR 62.1979 dB, SFDR loss 0.917411 dB (mean of bins 17 19 23)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew point dt0 200 ps: SNR 54.7289 dB, SNDR 54.3259 dB, loss 2.38107 dB, SFDR 62.962 dB, SFDR loss 0.153291 dB (mean of bins 17 19 23)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew point dt0 400 ps: SNR 49.8047 dB, SNDR 49.4404 dB, loss 7.26661 dB, SFDR 59.7683 dB, SFDR loss 3.34701 dB (mean of bins 17 19 23)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew 1 dB point: dt0 125.462 ps (linear between 100 and 200 ps)
- tb_ref_budget_skew_xc-behav-behav: ref.bud_skew budget dt0 50 ps: loss -0.54239 dB (row: <= 1 dB); stress dt0 400 ps: loss 7.26661 dB
- tb_ref_budget_skew_xc-behav-behav: 21 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr none V/ns: SNR 57.7259 dB, SNDR 56.5304 dB, loss 0 dB, SFDR 63.1708 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr 8 V/ns: SNR 57.6187 dB, SNDR 56.5348 dB, loss -0.00440369 dB, SFDR 63.2567 dB, SFDR loss -0.0859162 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr 6 V/ns: SNR 57.083 dB, SNDR 56.2725 dB, loss 0.25798 dB, SFDR 64.014 dB, SFDR loss -0.843147 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr 4 V/ns: SNR 57.6431 dB, SNDR 56.9146 dB, loss -0.384207 dB, SFDR 63.8013 dB, SFDR loss -0.630508 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr 3 V/ns: SNR 57.5927 dB, SNDR 56.0228 dB, loss 0.507645 dB, SFDR 61.6005 dB, SFDR loss 1.57026 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr 2 V/ns: SNR 57.1894 dB, SNDR 50.6539 dB, loss 5.87652 dB, SFDR 53.8044 dB, SFDR loss 9.36637 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr 1 V/ns: SNR 51.6116 dB, SNDR 38.1235 dB, loss 18.4069 dB, SFDR 41.4625 dB, SFDR loss 21.7084 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew point sr 0.5 V/ns: SNR 35.0396 dB, SNDR 27.2083 dB, loss 29.3221 dB, SFDR 30.4481 dB, SFDR loss 32.7227 dB (mean of bins 17 19 23)
- tb_ref_budget_slew-behav-behav: ref.bud_slew 1 dB point: sr 2.90829 V/ns (linear between 3 and 2 V/ns)
- tb_ref_budget_slew-behav-behav: ref.bud_slew budget sr 4 V/ns: loss -0.384207 dB (row: <= 1 dB); stress sr 2 V/ns: loss 5.87652 dB
- tb_ref_budget_slew-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr none V/ns: SNR 57.8811 dB, SNDR 56.707 dB, loss 0 dB, SFDR 63.1153 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr 8 V/ns: SNR 57.8716 dB, SNDR 56.7242 dB, loss -0.0172616 dB, SFDR 63.1915 dB, SFDR loss -0.0761401 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr 6 V/ns: SNR 57.4499 dB, SNDR 56.581 dB, loss 0.125948 dB, SFDR 63.9667 dB, SFDR loss -0.851361 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr 4 V/ns: SNR 57.6286 dB, SNDR 56.9034 dB, loss -0.196384 dB, SFDR 63.6537 dB, SFDR loss -0.538329 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr 3 V/ns: SNR 57.8687 dB, SNDR 56.2556 dB, loss 0.451417 dB, SFDR 61.476 dB, SFDR loss 1.63932 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr 2 V/ns: SNR 57.7138 dB, SNDR 50.9896 dB, loss 5.71741 dB, SFDR 54.1316 dB, SFDR loss 8.98377 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr 1 V/ns: SNR 51.4967 dB, SNDR 38.1059 dB, loss 18.6011 dB, SFDR 41.2246 dB, SFDR loss 21.8907 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew point sr 0.5 V/ns: SNR 34.9878 dB, SNDR 27.1659 dB, loss 29.541 dB, SFDR 30.4268 dB, SFDR loss 32.6886 dB (mean of bins 17 19 23)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew 1 dB point: sr 2.89583 V/ns (linear between 3 and 2 V/ns)
- tb_ref_budget_slew_xc-behav-behav: ref.bud_slew budget sr 4 V/ns: loss -0.196384 dB (row: <= 1 dB); stress sr 2 V/ns: loss 5.71741 dB
- tb_ref_budget_slew_xc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 10 ps: SNR 57.516 dB, SNDR 56.5724 dB, loss 0 dB, SFDR 63.512 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 78.125 ps: SNR 57.5229 dB, SNDR 56.6577 dB, loss -0.0853082 dB, SFDR 63.8293 dB, SFDR loss -0.317283 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 125 ps: SNR 57.7259 dB, SNDR 56.5304 dB, loss 0.0419537 dB, SFDR 63.1708 dB, SFDR loss 0.341234 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 156.25 ps: SNR 57.8402 dB, SNDR 55.7149 dB, loss 0.857501 dB, SFDR 61.043 dB, SFDR loss 2.46903 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 208.333 ps: SNR 57.6119 dB, SNDR 53.4662 dB, loss 3.10619 dB, SFDR 57.0284 dB, SFDR loss 6.48367 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 312.5 ps: SNR 57.8132 dB, SNDR 51.0408 dB, loss 5.5316 dB, SFDR 54.1069 dB, SFDR loss 9.40515 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 468.75 ps: SNR 55.9876 dB, SNDR 51.6019 dB, loss 4.9705 dB, SFDR 54.9475 dB, SFDR loss 8.56456 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau point tau 625 ps: SNR 52.0477 dB, SNDR 46.5751 dB, loss 9.99731 dB, SFDR 50.2846 dB, SFDR loss 13.2274 dB (mean of bins 17 19 23)
- tb_ref_budget_tau-behav-behav: ref.bud_tau 1 dB point: tau 159.55 ps (linear between 156.25 and 208.333 ps)
- tb_ref_budget_tau-behav-behav: ref.bud_tau budget tau 125 ps: loss 0.0419537 dB (row: <= 1 dB); stress tau 312.5 ps: loss 5.5316 dB
- tb_ref_budget_tau-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 10 ps: SNR 57.8648 dB, SNDR 56.9076 dB, loss 0 dB, SFDR 63.5425 dB, SFDR loss 0 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 78.125 ps: SNR 57.8495 dB, SNDR 56.9713 dB, loss -0.0637178 dB, SFDR 63.8361 dB, SFDR loss -0.293582 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 125 ps: SNR 57.8811 dB, SNDR 56.707 dB, loss 0.200594 dB, SFDR 63.1153 dB, SFDR loss 0.427181 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 156.25 ps: SNR 58.286 dB, SNDR 56.0191 dB, loss 0.888421 dB, SFDR 61.0795 dB, SFDR loss 2.46303 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 208.333 ps: SNR 57.9241 dB, SNDR 53.6655 dB, loss 3.24209 dB, SFDR 57.0247 dB, SFDR loss 6.51781 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 312.5 ps: SNR 58.1695 dB, SNDR 51.068 dB, loss 5.83956 dB, SFDR 54.1106 dB, SFDR loss 9.43195 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 468.75 ps: SNR 56.2754 dB, SNDR 51.676 dB, loss 5.23157 dB, SFDR 54.9161 dB, SFDR loss 8.62645 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau point tau 625 ps: SNR 52.3727 dB, SNDR 46.5975 dB, loss 10.31 dB, SFDR 50.3512 dB, SFDR loss 13.1913 dB (mean of bins 17 19 23)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau 1 dB point: tau 158.719 ps (linear between 156.25 and 208.333 ps)
- tb_ref_budget_tau_xc-behav-behav: ref.bud_tau budget tau 125 ps: loss 0.200594 dB (row: <= 1 dB); stress tau 312.5 ps: loss 5.83956 dB
- tb_ref_budget_tau_xc-behav-behav: 24 records, one INFO line each in the run's ngspice.log
- tb_ref_delay-behav-behav: ref.delay model: op-amp integrator (integ 1), a0 100000, tau 125 ps, cf 4 pF, cs 1 pF
- tb_ref_delay-behav-behav: ref.delay tcomp 0.625 ns (0.5 T1): SNR 57.7259 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 0.9375 ns (0.75 T1): SNR 57.309 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 1.25 ns (1 T1, tie: the DAC edge passes the next path's comparator sampling instant; not in the row): SNR 53.7557 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 1.875 ns (1.5 T1): SNR 50.8359 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 3.125 ns (2.5 T1): SNR 48.3495 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 4.375 ns (3.5 T1): SNR 39.7281 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 4.8 ns (3.84 T1): SNR 39.9234 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 4.9 ns (3.92 T1): SNR 38.7663 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 5 ns (4 T1, tie: the decision lands as the integrating switch opens at 4.99 ns; not in the row): SNR 24.3736 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay row: SNR 57.7259 dB at 0.625 ns less 38.7663 dB at 4.9 ns
- tb_ref_delay-behav-behav: 27 records, one INFO line each in the run's ngspice.log
- tb_ref_delay_xc-behav-behav: ref.delay model: op-amp integrator (integ 1), a0 100000, tau 125 ps, cf 4 pF, cs 1 pF
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 0.625 ns (0.5 T1): SNR 57.8811 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 0.9375 ns (0.75 T1): SNR 57.6884 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 1.25 ns (1 T1, tie: the DAC edge passes the next path's comparator sampling instant; not in the row): SNR 54.4955 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 1.875 ns (1.5 T1): SNR 51.3866 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 3.125 ns (2.5 T1): SNR 48.4358 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 4.375 ns (3.5 T1): SNR 39.7722 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 4.8 ns (3.84 T1): SNR 39.9518 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 4.9 ns (3.92 T1): SNR 38.7693 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 5 ns (4 T1, tie: the decision lands as the integrating switch opens at 4.99 ns; not in the row): SNR 24.3481 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay row: SNR 57.8811 dB at 0.625 ns less 38.7693 dB at 4.9 ns
- tb_ref_delay_xc-behav-behav: 27 records, one INFO line each in the run's ngspice.log
- tb_ref_early-behav-behav: ref.early model: op-amp integrator (integ 1), a0 100000, tau 125 ps, cf 4 pF, cs 1 pF
- tb_ref_early-behav-behav: ref.early tcomp 0.6875 ns (0.55 T1): SNDR early 46.4858 dB, nominal 56.0474 dB, early less nominal -9.56163 dB; SNR early 53.5874 dB, nominal 57.8272 dB, less -4.23978 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 0.75 ns (0.6 T1): SNDR early 46.4945 dB, nominal 55.5764 dB, early less nominal -9.08184 dB; SNR early 53.4533 dB, nominal 57.7844 dB, less -4.33108 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 0.8125 ns (0.65 T1): SNDR early 46.461 dB, nominal 54.4291 dB, early less nominal -7.96815 dB; SNR early 53.427 dB, nominal 57.7133 dB, less -4.28634 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 0.875 ns (0.7 T1): SNDR early 46.5147 dB, nominal 52.8343 dB, early less nominal -6.31955 dB; SNR early 53.6985 dB, nominal 57.3535 dB, less -3.65508 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 0.9375 ns (0.75 T1): SNDR early 46.5885 dB, nominal 51.4891 dB, early less nominal -4.9006 dB; SNR early 53.6798 dB, nominal 57.309 dB, less -3.62921 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 1 ns (0.8 T1): SNDR early 46.4931 dB, nominal 50.4548 dB, early less nominal -3.96174 dB; SNR early 53.5216 dB, nominal 57.6745 dB, less -4.1529 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 1.03125 ns (0.825 T1): SNDR early 46.5138 dB, nominal 50.148 dB, early less nominal -3.6342 dB; SNR early 53.5735 dB, nominal 57.5446 dB, less -3.97116 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 1.0625 ns (0.85 T1): SNDR early 46.6097 dB, nominal 51.4176 dB, early less nominal -4.80795 dB; SNR early 53.7679 dB, nominal 56.2961 dB, less -2.5282 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 1.09375 ns (0.875 T1): SNDR early 46.5714 dB, nominal 51.3758 dB, early less nominal -4.80435 dB; SNR early 53.7308 dB, nominal 53.973 dB, less -0.242261 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 1.125 ns (0.9 T1): SNDR early 46.5523 dB, nominal 43.0476 dB, early less nominal 3.50476 dB; SNR early 53.7105 dB, nominal 51.6129 dB, less 2.09763 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 1.15625 ns (0.925 T1): SNDR early 46.5523 dB, nominal 46.2659 dB, early less nominal 0.286381 dB; SNR early 53.7105 dB, nominal 54.1958 dB, less -0.48532 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 1.1875 ns (0.95 T1): SNDR early 46.5611 dB, nominal 47.3608 dB, early less nominal -0.799624 dB; SNR early 53.6007 dB, nominal 52.0441 dB, less 1.55662 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early row: tcomp 1.1875 ns (0.95 T1), bins 17 19 23: early less nominal -0.799624 dB
- tb_ref_early-behav-behav: ref.early tcomp 1.21875 ns (0.975 T1): SNDR early 46.5166 dB, nominal 43.728 dB, early less nominal 2.78861 dB; SNR early 53.4988 dB, nominal 45.6175 dB, less 7.88127 dB (K=8, mean of bins 17 19 23)
- tb_ref_early-behav-behav: ref.early tcomp 0.6875 ns (0.55 T1): SNDR early 53.2067 dB, nominal 57.0358 dB, early less nominal -3.82913 dB; SNR early 53.8757 dB, nominal 58.0944 dB, less -4.21864 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 0.75 ns (0.6 T1): SNDR early 53.0431 dB, nominal 56.6764 dB, early less nominal -3.63332 dB; SNR early 53.6259 dB, nominal 57.8216 dB, less -4.19578 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 0.8125 ns (0.65 T1): SNDR early 52.9037 dB, nominal 56.8799 dB, early less nominal -3.97619 dB; SNR early 53.5687 dB, nominal 57.8555 dB, less -4.28675 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 0.875 ns (0.7 T1): SNDR early 52.9673 dB, nominal 57.124 dB, early less nominal -4.15671 dB; SNR early 53.6 dB, nominal 58.031 dB, less -4.43096 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 0.9375 ns (0.75 T1): SNDR early 52.8303 dB, nominal 56.7059 dB, early less nominal -3.87563 dB; SNR early 53.3942 dB, nominal 57.1595 dB, less -3.76526 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1 ns (0.8 T1): SNDR early 52.8147 dB, nominal 57.8677 dB, early less nominal -5.05305 dB; SNR early 53.3887 dB, nominal 58.3458 dB, less -4.95706 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1.03125 ns (0.825 T1): SNDR early 52.7873 dB, nominal 57.4992 dB, early less nominal -4.71183 dB; SNR early 53.4257 dB, nominal 58.3308 dB, less -4.90506 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1.0625 ns (0.85 T1): SNDR early 52.837 dB, nominal 55.5094 dB, early less nominal -2.67243 dB; SNR early 53.5088 dB, nominal 57.204 dB, less -3.6952 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1.09375 ns (0.875 T1): SNDR early 52.837 dB, nominal 53.33 dB, early less nominal -0.493039 dB; SNR early 53.5088 dB, nominal 53.8335 dB, less -0.32474 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1.125 ns (0.9 T1): SNDR early 52.7584 dB, nominal 49.6382 dB, early less nominal 3.12015 dB; SNR early 53.4302 dB, nominal 49.82 dB, less 3.61018 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1.15625 ns (0.925 T1): SNDR early 52.8241 dB, nominal 53.0216 dB, early less nominal -0.197562 dB; SNR early 53.4032 dB, nominal 53.1948 dB, less 0.208341 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1.1875 ns (0.95 T1): SNDR early 52.9013 dB, nominal 50.9543 dB, early less nominal 1.94697 dB; SNR early 53.5133 dB, nominal 51.5746 dB, less 1.93866 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: ref.early tcomp 1.21875 ns (0.975 T1): SNDR early 52.9225 dB, nominal 48.2602 dB, early less nominal 4.66224 dB; SNR early 53.5052 dB, nominal 48.5469 dB, less 4.95825 dB (K=8, mean of bins 29 31 37)
- tb_ref_early-behav-behav: 156 records, one INFO line each in the run's ngspice.log
- tb_ref_early_xc-behav-behav: ref.early model: op-amp integrator (integ 1), a0 100000, tau 125 ps, cf 4 pF, cs 1 pF
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.6875 ns: measured assignment of the cases 0 x 2 + (0, 1): 1, 0; early = case 0, nominal = case 1 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.75 ns: measured assignment of the cases 1 x 2 + (0, 1): 1, 0; early = case 2, nominal = case 3 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.8125 ns: measured assignment of the cases 2 x 2 + (0, 1): 1, 0; early = case 4, nominal = case 5 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.875 ns: measured assignment of the cases 3 x 2 + (0, 1): 1, 0; early = case 6, nominal = case 7 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.9375 ns: measured assignment of the cases 4 x 2 + (0, 1): 1, 0; early = case 8, nominal = case 9 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1 ns: measured assignment of the cases 5 x 2 + (0, 1): 1, 0; early = case 10, nominal = case 11 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.03125 ns: measured assignment of the cases 6 x 2 + (0, 1): 1, 0; early = case 12, nominal = case 13 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.0625 ns: measured assignment of the cases 7 x 2 + (0, 1): 1, 0; early = case 14, nominal = case 15 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.09375 ns: measured assignment of the cases 8 x 2 + (0, 1): 1, 0; early = case 16, nominal = case 17 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.125 ns: measured assignment of the cases 9 x 2 + (0, 1): 1, 0; early = case 18, nominal = case 19 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.15625 ns: measured assignment of the cases 10 x 2 + (0, 1): 1, 0; early = case 20, nominal = case 21 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.1875 ns: measured assignment of the cases 11 x 2 + (0, 1): 1, 0; early = case 22, nominal = case 23 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.21875 ns: measured assignment of the cases 12 x 2 + (0, 1): 1, 0; early = case 24, nominal = case 25 (pair ok 1)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.6875 ns (0.55 T1): SNDR early 46.8552 dB, nominal 56.2891 dB, early less nominal -9.43394 dB; SNR early 54.3425 dB, nominal 58.1334 dB, less -3.79083 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.75 ns (0.6 T1): SNDR early 46.8615 dB, nominal 55.9162 dB, early less nominal -9.05478 dB; SNR early 54.1596 dB, nominal 58.2896 dB, less -4.12998 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.8125 ns (0.65 T1): SNDR early 46.8427 dB, nominal 54.7467 dB, early less nominal -7.90402 dB; SNR early 54.1795 dB, nominal 58.2717 dB, less -4.09219 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.875 ns (0.7 T1): SNDR early 46.8891 dB, nominal 53.0012 dB, early less nominal -6.1121 dB; SNR early 54.4648 dB, nominal 57.6611 dB, less -3.19622 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.9375 ns (0.75 T1): SNDR early 46.9737 dB, nominal 51.5809 dB, early less nominal -4.6072 dB; SNR early 54.4779 dB, nominal 57.6884 dB, less -3.21048 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1 ns (0.8 T1): SNDR early 46.8698 dB, nominal 50.7154 dB, early less nominal -3.84558 dB; SNR early 54.3119 dB, nominal 58.2565 dB, less -3.94466 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.03125 ns (0.825 T1): SNDR early 46.8883 dB, nominal 50.2384 dB, early less nominal -3.35009 dB; SNR early 54.3487 dB, nominal 57.9543 dB, less -3.60562 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.0625 ns (0.85 T1): SNDR early 47.0019 dB, nominal 51.5839 dB, early less nominal -4.58203 dB; SNR early 54.5429 dB, nominal 56.7935 dB, less -2.2506 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.09375 ns (0.875 T1): SNDR early 46.9598 dB, nominal 51.4836 dB, early less nominal -4.52388 dB; SNR early 54.4227 dB, nominal 54.3196 dB, less 0.103093 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.125 ns (0.9 T1): SNDR early 46.9391 dB, nominal 43.2134 dB, early less nominal 3.72568 dB; SNR early 54.3796 dB, nominal 51.8753 dB, less 2.50424 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.15625 ns (0.925 T1): SNDR early 46.9391 dB, nominal 46.2735 dB, early less nominal 0.665635 dB; SNR early 54.3796 dB, nominal 54.2386 dB, less 0.140946 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.1875 ns (0.95 T1): SNDR early 46.948 dB, nominal 47.5511 dB, early less nominal -0.603129 dB; SNR early 54.303 dB, nominal 52.6588 dB, less 1.64426 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early row: tcomp 1.1875 ns (0.95 T1), bins 17 19 23: early less nominal -0.603129 dB
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.21875 ns (0.975 T1): SNDR early 46.9184 dB, nominal 43.8122 dB, early less nominal 3.10619 dB; SNR early 54.2422 dB, nominal 45.8889 dB, less 8.35332 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.6875 ns (0.55 T1): SNDR early 53.2188 dB, nominal 57.2792 dB, early less nominal -4.06046 dB; SNR early 53.8769 dB, nominal 58.4392 dB, less -4.56222 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.75 ns (0.6 T1): SNDR early 53.0896 dB, nominal 56.8942 dB, early less nominal -3.80465 dB; SNR early 53.6587 dB, nominal 58.1411 dB, less -4.48248 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.8125 ns (0.65 T1): SNDR early 52.9743 dB, nominal 57.0859 dB, early less nominal -4.11159 dB; SNR early 53.6137 dB, nominal 58.1265 dB, less -4.51279 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.875 ns (0.7 T1): SNDR early 53.0532 dB, nominal 57.3085 dB, early less nominal -4.25528 dB; SNR early 53.6671 dB, nominal 58.2507 dB, less -4.58357 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 0.9375 ns (0.75 T1): SNDR early 52.9395 dB, nominal 56.9791 dB, early less nominal -4.03954 dB; SNR early 53.4935 dB, nominal 57.4444 dB, less -3.9509 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1 ns (0.8 T1): SNDR early 52.9306 dB, nominal 58.0363 dB, early less nominal -5.10562 dB; SNR early 53.496 dB, nominal 58.4947 dB, less -4.99871 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.03125 ns (0.825 T1): SNDR early 52.9109 dB, nominal 57.6475 dB, early less nominal -4.73656 dB; SNR early 53.5474 dB, nominal 58.5351 dB, less -4.98769 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.0625 ns (0.85 T1): SNDR early 52.9568 dB, nominal 55.591 dB, early less nominal -2.63418 dB; SNR early 53.6234 dB, nominal 57.3558 dB, less -3.73242 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.09375 ns (0.875 T1): SNDR early 52.9568 dB, nominal 53.4618 dB, early less nominal -0.504965 dB; SNR early 53.6234 dB, nominal 53.9807 dB, less -0.357307 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.125 ns (0.9 T1): SNDR early 52.8669 dB, nominal 49.9694 dB, early less nominal 2.89743 dB; SNR early 53.5334 dB, nominal 50.1833 dB, less 3.35019 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.15625 ns (0.925 T1): SNDR early 52.9251 dB, nominal 53.4146 dB, early less nominal -0.489567 dB; SNR early 53.4996 dB, nominal 53.6366 dB, less -0.136976 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.1875 ns (0.95 T1): SNDR early 52.9979 dB, nominal 51.2182 dB, early less nominal 1.77972 dB; SNR early 53.6051 dB, nominal 51.7998 dB, less 1.80532 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.21875 ns (0.975 T1): SNDR early 53.01 dB, nominal 48.4264 dB, early less nominal 4.58366 dB; SNR early 53.5883 dB, nominal 48.7632 dB, less 4.82503 dB (K=8, mean of bins 29 31 37)
- tb_ref_early_xc-behav-behav: 312 records, one INFO line each in the run's ngspice.log
- tb_ref_k16-behav-behav: 1 records, one INFO line each in the run's ngspice.log
- tb_ref_k16_xc-behav-behav: 1 records, one INFO line each in the run's ngspice.log
- tb_ref_snr-behav-behav: ref.snr_k4 48.5128 dB (K=4, mean of bins 17 19 23)
- tb_ref_snr-behav-behav: 6 records, one INFO line each in the run's ngspice.log
- tb_ref_snr_xc-behav-behav: ref.snr_k4 48.5392 dB (K=4, mean of bins 17 19 23)
- tb_ref_snr_xc-behav-behav: 6 records, one INFO line each in the run's ngspice.log
- tb_ref_vint-behav-behav: ref.vint step at the sampling instants: largest 0.825637 V, mean 0.260997 V, rms 0.336031 V; fraction over 0.1 V 0.691376, over 0.25 V 0.408073, over 0.5 V 0.162813, over 0.75 V 0.0329052 (8176 instants)
- tb_ref_vint-behav-behav: ref.vint still moving in the last 100 ps before an edge: largest 0.0254388 V, mean 0.00799421 V
- tb_ref_vint-behav-behav: ref.vint moving between an edge and 600 ps after it (before the path's own decision): largest 0.0206555 V, mean 0.00644143 V
- tb_ref_vint-behav-behav: ref.vint largest |v(vint)|: waveform 0.876859 V, at the sampling instants 0.823163 V, half a slice after them 0.84381 V
- tb_ref_vint_xc-behav-behav: ref.vint step at the sampling instants: largest 0.825637 V, mean 0.260997 V, rms 0.336031 V; fraction over 0.1 V 0.691376, over 0.25 V 0.408073, over 0.5 V 0.162813, over 0.75 V 0.0329052 (8176 instants)
- tb_ref_vint_xc-behav-behav: ref.vint still moving in the last 100 ps before an edge: largest 0.0254388 V, mean 0.00799421 V
- tb_ref_vint_xc-behav-behav: ref.vint moving between an edge and 600 ps after it (before the path's own decision): largest 0.0206555 V, mean 0.00644143 V
- tb_ref_vint_xc-behav-behav: ref.vint largest |v(vint)|: waveform 0.876859 V, at the sampling instants 0.823163 V, half a slice after them 0.84381 V

<!-- end of figures -->
