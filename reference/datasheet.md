# reference — the behavioural KD1S modulator and the SNDR procedure

Use case 1 of the specification: an ngspice behavioural K-Delta-1-Sigma modulator (B-sources, XSPICE
digital, ideal switches and integrator) with the 8-path sum done in the control script, and the
one SNDR procedure every modulator bench uses, proven here against theory and against a second,
independent computation. Ideal parts live only in this folder and in benches, never in a
signed-off block. Block `reference`, kind `behav`, view `behav`, corner `behav` (spec table).

## The model

| file | subckt | what |
|---|---|---|
| `kd1s_path.spice` | `kd1s_path in vint vg y` | one path: the delta block (sampling capacitor `cs` = 1 pF, four switches), the comparator (a clocked sampler of sign(v(vint)): `adc_bridge` -> `d_dff`), the DAC (a B-source, +/- `vref`) and the path's three phases |
| `kd1s_integrator.spice` | `kd1s_integrator vg vint` | the shared integrator: a 0 V source holds the virtual ground, a CCCS moves the paths' charge onto `cf` = 2 pF (gain cs/cf = 0.5); a VCVS op-amp with switched capacitors made ngspice abort |
| `kd1s_k4.spice`, `kd1s_k8.spice`, `kd1s_k16.spice` | `kd1s_k<K> in vint y0 .. y<K-1>` | the modulator with K paths in slice order around one integrator; the three differ only in the path count |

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

Parameters of `kd1s_k<K>`: `ts`, `tcomp`, `early`, `vref`, `vck`, `cs`, `cf`; a path also takes `kc`,
the slot of its comparator clock (its own slot unless given; the planted fault swaps two). The benches hold one
modulator (`reference/bench/ref_modulator.inc`) whose K, tcomp and phase assignment they alter
between records (`alterparam`, then `reset` re-reads the deck and its `.if`); one at a time,
because side by side the union of all their breakpoints sets every modulator's time step.

Numerics: a first-order 1-bit loop is chaotic in one sense: a decision on a v(vint) within the
simulator's tolerance of zero can go either way, and the record after it changes. Any change of
the time step (the maximum step, another modulator in the deck) moves single records by a few
tenths of a dB; a figure is repeatable on one machine, and the cross-check reruns the same deck,
so it sees the same bits.

What the delay rows mean in this model. Its integrator settles in about 10 ps, so a decision that
reaches the DAC before the next comparator samples costs nothing: the sweep reads about the same SNR
at Ts/2K and 0.75 Ts/K. At Tcomp = Ts/K exactly the DAC passes its 50 % point as the next
comparator samples, which then sees only part of the correction (the model's 20 ps DAC edge and
10 ps RC decide how much): the nominal assignment loses about 14 dB there, and clocking one phase
early wins it back but for the one slice of excess loop delay. In Saxena et al., KD1S modulator, Sec. IV.C, the integrator needs
half a slice to settle, so its early-phase regime starts at Ts/2K; the settling time constant
enters with the hand analysis of the first milestone. At Ts/2 each decision lands as its own integrating
phase ends, so every path feeds back its decision of one period before: the loop is then a
parallel one with a period of delay, and the SNR falls by about 33 dB, more than
Fig. 8 of Saxena et al., KD1S modulator, Sec. IV.D (about 18 dB from 9 to 6 bits), whose model that paper does not give. The row asks a fall
of at least 12 dB; the SNR at each delay is printed.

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
| `tb_ref_delay` | ref.delay_drop | K = 8, tcomp Ts/2K, 0.75 Ts/K, Ts/K, 2 Ts/K, Ts/2, nominal: 15; its short form (CI) the two delays the row takes, Ts/2K and Ts/2: 6, the same records |
| `tb_ref_early` | ref.early_gain | K = 8, tcomp Ts/K, early and nominal: 6 |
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
| ref.delay_drop | behav | behav | 33.51 dB | >= 12 dB (specified 0) | +21.51 dB (179.3 %) | PASS |
| ref.early_gain | behav | behav | 5.335 dB | >= 3 dB (specified 0) | +2.335 dB (77.8 %) | PASS |
| ref.snr_k16 | behav | behav | 66.9 dB | >= 65.6 dB | +1.299 dB (2.0 %) | PASS |

Cross-checks (second bench against the row's bench):

| row | corner | view | first | second | difference | tol | status |
|---|---|---|---|---|---|---|---|
| ref.snr_k8 | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.snr_k8_max | behav | behav | 57.15 dB | 57.39 dB | +0.243 dB (0.4 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4 | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.k8_minus_k4_max | behav | behav | 8.635 dB | 8.851 dB | +0.216 dB (2.5 %) | 0 % + 1 dB | PASS |
| ref.delay_drop | behav | behav | 33.51 dB | 33.76 dB | +0.248 dB (0.7 %) | 0 % + 1 dB | PASS |
| ref.early_gain | behav | behav | 5.335 dB | 5.513 dB | +0.178 dB (3.3 %) | 0 % + 1 dB | PASS |
| ref.snr_k16 | behav | behav | 66.9 dB | 67.79 dB | +0.887 dB (1.3 %) | 0 % + 1 dB | PASS |

Row verdicts (every line and cross-check of a row; the worst gating line):

| row | kind | lines | worst line | margin | verdict |
|---|---|---|---|---|---|
| ref.snr_k8 | binding | 1/1 pass (1 gating) | behav/behav | +0.6473 dB | PASS |
| ref.snr_k8_max | binding | 1/1 pass (1 gating) | behav/behav | +3.353 dB | PASS |
| ref.k8_minus_k4 | binding | 1/1 pass (1 gating) | behav/behav | +1.635 dB | PASS |
| ref.k8_minus_k4_max | binding | 1/1 pass (1 gating) | behav/behav | +2.365 dB | PASS |
| ref.delay_drop | binding | 1/1 pass (1 gating) | behav/behav | +21.51 dB | PASS |
| ref.early_gain | binding | 1/1 pass (1 gating) | behav/behav | +2.335 dB | PASS |
| ref.snr_k16 | stretch | 1/1 pass (0 gating) | behav/behav | +1.299 dB | PASS |

Unmet list, binding figures not met: no entry for the rows shown (6 for other rows)
Unmet list, items of the specification not built (43, spec/unmet.md; spec/coverage.md says where each is to be built):

Bench notes (INFO lines of the runs):

- tb_ref_delay-behav-behav: k8 tcomp 6.25E-10 early 0 bin 17: SNR 58.5197 dB, SNDR 56.5275 dB, -1.00245 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 9.375E-10 early 0 bin 17: SNR 58.5197 dB, SNDR 56.5275 dB, -1.00245 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 1.25E-09 early 0 bin 17: SNR 41.7952 dB, SNDR 37.7081 dB, -1.01237 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 2.5E-09 early 0 bin 17: SNR 43.298 dB, SNDR 39.9081 dB, -0.997578 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 5E-09 early 0 bin 17: SNR 22.6813 dB, SNDR 22.6357 dB, -0.989509 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 6.25E-10 early 0 bin 19: SNR 58.1178 dB, SNDR 55.6415 dB, -1.0016 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 9.375E-10 early 0 bin 19: SNR 58.0329 dB, SNDR 55.5643 dB, -1.00156 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 1.25E-09 early 0 bin 19: SNR 43.44 dB, SNDR 38.907 dB, -1.01441 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 2.5E-09 early 0 bin 19: SNR 44.3037 dB, SNDR 37.9793 dB, -0.996569 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 5E-09 early 0 bin 19: SNR 27.9391 dB, SNDR 27.5251 dB, -0.927912 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 6.25E-10 early 0 bin 23: SNR 54.9504 dB, SNDR 54.312 dB, -1.00402 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 9.375E-10 early 0 bin 23: SNR 54.9504 dB, SNDR 54.312 dB, -1.00402 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 1.25E-09 early 0 bin 23: SNR 44.2183 dB, SNDR 44.1877 dB, -1.01211 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 2.5E-09 early 0 bin 23: SNR 46.5507 dB, SNDR 46.5227 dB, -1.0096 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: k8 tcomp 5E-09 early 0 bin 23: SNR 20.428 dB, SNDR 20.4103 dB, -0.913757 dBFS (sinc^2 at fs)
- tb_ref_delay-behav-behav: ref.delay tcomp 0.625 ns: SNR 57.196 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 0.9375 ns: SNR 57.1677 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 1.25 ns: SNR 43.1512 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 2.5 ns: SNR 44.7175 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay-behav-behav: ref.delay tcomp 5 ns: SNR 23.6828 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: k8 tcomp 6.25E-10 early 0 bin 17: SNR 58.0985 dB, SNDR 56.1715 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 9.375E-10 early 0 bin 17: SNR 58.0985 dB, SNDR 56.1715 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 1.25E-09 early 0 bin 17: SNR 41.7814 dB, SNDR 37.6894 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 2.5E-09 early 0 bin 17: SNR 43.336 dB, SNDR 39.8836 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 5E-09 early 0 bin 17: SNR 22.6567 dB, SNDR 22.6106 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 6.25E-10 early 0 bin 19: SNR 59.2067 dB, SNDR 56.2526 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 9.375E-10 early 0 bin 19: SNR 59.1693 dB, SNDR 56.201 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 1.25E-09 early 0 bin 19: SNR 43.3649 dB, SNDR 38.8785 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 2.5E-09 early 0 bin 19: SNR 44.288 dB, SNDR 37.9339 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 5E-09 early 0 bin 19: SNR 27.9171 dB, SNDR 27.504 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 6.25E-10 early 0 bin 23: SNR 54.959 dB, SNDR 54.3046 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 9.375E-10 early 0 bin 23: SNR 54.959 dB, SNDR 54.3046 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 1.25E-09 early 0 bin 23: SNR 44.2154 dB, SNDR 44.1859 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 2.5E-09 early 0 bin 23: SNR 46.5975 dB, SNDR 46.5764 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: k8 tcomp 5E-09 early 0 bin 23: SNR 20.4065 dB, SNDR 20.389 dB (moving K-sum at K fs)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 0.625 ns: SNR 57.4214 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 0.9375 ns: SNR 57.4089 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 1.25 ns: SNR 43.1206 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 2.5 ns: SNR 44.7405 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_delay_xc-behav-behav: ref.delay tcomp 5 ns: SNR 23.6601 dB (K=8, nominal, mean of bins 17 19 23)
- tb_ref_early-behav-behav: k8 tcomp 1.25E-09 early 1 bin 17: SNR 54.366 dB, SNDR 43.3057 dB, -1.00284 dBFS (sinc^2 at fs)
- tb_ref_early-behav-behav: k8 tcomp 1.25E-09 early 0 bin 17: SNR 41.7952 dB, SNDR 37.7081 dB, -1.01237 dBFS (sinc^2 at fs)
- tb_ref_early-behav-behav: k8 tcomp 1.25E-09 early 1 bin 19: SNR 55.8442 dB, SNDR 42.4949 dB, -1.00371 dBFS (sinc^2 at fs)
- tb_ref_early-behav-behav: k8 tcomp 1.25E-09 early 0 bin 19: SNR 43.44 dB, SNDR 38.907 dB, -1.01441 dBFS (sinc^2 at fs)
- tb_ref_early-behav-behav: k8 tcomp 1.25E-09 early 1 bin 23: SNR 51.1743 dB, SNDR 51.0062 dB, -1.00297 dBFS (sinc^2 at fs)
- tb_ref_early-behav-behav: k8 tcomp 1.25E-09 early 0 bin 23: SNR 44.2183 dB, SNDR 44.1877 dB, -1.01211 dBFS (sinc^2 at fs)
- tb_ref_early-behav-behav: ref.early tcomp 1.25 ns: SNDR early 45.6023 dB, nominal 40.2676 dB; SNR early 53.7949 dB, nominal 43.1512 dB, gain 10.6437 dB (K=8, mean of bins 17 19 23)
- tb_ref_early_xc-behav-behav: k8 tcomp 1.25E-09 early 1 bin 17: SNR 55.0351 dB, SNDR 43.3222 dB (moving K-sum at K fs)
- tb_ref_early_xc-behav-behav: k8 tcomp 1.25E-09 early 0 bin 17: SNR 41.7814 dB, SNDR 37.6894 dB (moving K-sum at K fs)
- tb_ref_early_xc-behav-behav: k8 tcomp 1.25E-09 early 1 bin 19: SNR 56.6482 dB, SNDR 42.4975 dB (moving K-sum at K fs)
- tb_ref_early_xc-behav-behav: k8 tcomp 1.25E-09 early 0 bin 19: SNR 43.3649 dB, SNDR 38.8785 dB (moving K-sum at K fs)
- tb_ref_early_xc-behav-behav: k8 tcomp 1.25E-09 early 1 bin 23: SNR 51.6988 dB, SNDR 51.4719 dB (moving K-sum at K fs)
- tb_ref_early_xc-behav-behav: k8 tcomp 1.25E-09 early 0 bin 23: SNR 44.2154 dB, SNDR 44.1859 dB (moving K-sum at K fs)
- tb_ref_early_xc-behav-behav: ref.early tcomp 1.25 ns: SNDR early 45.7639 dB, nominal 40.2512 dB; SNR early 54.4607 dB, nominal 43.1206 dB, gain 11.3401 dB (K=8, mean of bins 17 19 23)
- tb_ref_k16-behav-behav: k16 bin 19: SNR 66.8992 dB, SNDR 64.5799 dB, -1.00096 dBFS (sinc^2 at fs)
- tb_ref_k16_xc-behav-behav: k16 bin 19: SNR 67.7864 dB, SNDR 64.9837 dB (moving K-sum at K fs)
- tb_ref_snr-behav-behav: k8 tcomp 3E-11 early 0 bin 17: SNR 58.5197 dB, SNDR 56.5275 dB, -1.00245 dBFS (sinc^2 at fs)
- tb_ref_snr-behav-behav: k4 tcomp 3E-11 early 0 bin 17: SNR 47.8359 dB, SNDR 46.2269 dB, -1.00238 dBFS (sinc^2 at fs)
- tb_ref_snr-behav-behav: k8 tcomp 3E-11 early 0 bin 19: SNR 57.9718 dB, SNDR 55.607 dB, -1.00149 dBFS (sinc^2 at fs)
- tb_ref_snr-behav-behav: k4 tcomp 3E-11 early 0 bin 19: SNR 48.6043 dB, SNDR 46.6552 dB, -1.00418 dBFS (sinc^2 at fs)
- tb_ref_snr-behav-behav: k8 tcomp 3E-11 early 0 bin 23: SNR 54.9504 dB, SNDR 54.312 dB, -1.00402 dBFS (sinc^2 at fs)
- tb_ref_snr-behav-behav: k4 tcomp 3E-11 early 0 bin 23: SNR 49.0982 dB, SNDR 47.0677 dB, -1.0056 dBFS (sinc^2 at fs)
- tb_ref_snr-behav-behav: ref.snr_k4 48.5128 dB (K=4, mean of bins 17 19 23)
- tb_ref_snr_xc-behav-behav: k8 tcomp 3E-11 early 0 bin 17: SNR 58.0985 dB, SNDR 56.1715 dB (moving K-sum at K fs)
- tb_ref_snr_xc-behav-behav: k4 tcomp 3E-11 early 0 bin 17: SNR 47.9265 dB, SNDR 46.2794 dB (moving K-sum at K fs)
- tb_ref_snr_xc-behav-behav: k8 tcomp 3E-11 early 0 bin 19: SNR 59.113 dB, SNDR 56.2616 dB (moving K-sum at K fs)
- tb_ref_snr_xc-behav-behav: k4 tcomp 3E-11 early 0 bin 19: SNR 48.4367 dB, SNDR 46.6005 dB (moving K-sum at K fs)
- tb_ref_snr_xc-behav-behav: k8 tcomp 3E-11 early 0 bin 23: SNR 54.959 dB, SNDR 54.3046 dB (moving K-sum at K fs)
- tb_ref_snr_xc-behav-behav: k4 tcomp 3E-11 early 0 bin 23: SNR 49.2545 dB, SNDR 47.1945 dB (moving K-sum at K fs)
- tb_ref_snr_xc-behav-behav: ref.snr_k4 48.5392 dB (K=4, mean of bins 17 19 23)

<!-- end of figures -->
