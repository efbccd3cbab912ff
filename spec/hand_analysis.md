# Hand analysis of the first milestone

The specification's first milestone: "hand analysis confirms or revises the table, with reasons".
This document derives every block's budget from the modulator (each number: formula, values,
result), names every assumption, and checks each budget by a sweep of the behavioural reference
with that one non-ideality (Sec. 10). Section 12 says, for every row the specification gives,
whether the analysis confirms it or tightens it; no limit is eased. The rows the analysis adds
for the blocks still to be drawn are in `spec/spec_table.md` (their reasons cite the sections
here); the rows of blocks not built stand in `spec/unmet.md`.

Sources, cited by title and section: V. Saxena, K. Li, G. Zheng and R. J. Baker, "A
K-Delta-1-Sigma Modulator for Wideband Analog to Digital Conversion" ("Saxena et al., KD1S
modulator"); M. H. Maghami and M. Yavari, "Multirate Double-Sampling Hybrid CT/DT Sigma-Delta
Modulators for Wideband Applications" ("Maghami and Yavari, multirate hybrid modulators"); the
kit's device models (`$PDK_ROOT/sky130A/libs.tech/combined/`: `models_capacitors.spice`,
`models_global.spice`). Everything else is derived here from first principles (charge
conservation, single-pole settling, the linearised first-order loop), so that no figure rests on
an uncited textbook.

Symbols: VDD = 1.8 V; fs = 100 MHz per path, Ts = 10 ns; K = 8; slice T1 = Ts/K = 1.25 ns;
band fb = 6.25 MHz; OSR = fs/(2 fb) = 8, OSR K = 64; kT = 4.14e-21 J (300 K). All signal
voltages are differential unless "per side" is said.

## 1. Signal and reference levels

- **References are the rails.** Each path's DAC connects the top plate of its sampling
  capacitor to VDD or to ground (the positive side to VDD for a 1 and the negative side to
  ground, and the opposite for a 0), so the differential feedback is +/-VDD = +/-1.8 V, with no
  reference buffer (a buffer that recharges 16 capacitors every slice at 800 MHz would cost more
  current than the whole budget of Sec. 8 allows). Full scale is therefore 1.8 V peak
  differential: the behavioural model's `vref = vsup`.
- **Input**: a -1 dBFS tone is 1.8 x 10^(-1/20) = 1.604 V peak differential, 0.80 V peak per
  side about the input common mode 0.9 V: each side swings 0.10 to 1.70 V, which is why the
  input switch is bootstrapped (Sec. 6).
- **Quantisation floor**: Saxena et al., KD1S modulator, Sec. IV.A, eq. (4): Neff = N - 0.566 +
  1.5 log2(OSR K) = 1 - 0.566 + 9 = 9.43 bits, SNR = 6.02 Neff + 1.76 = 58.55 dB at full scale.
  In power: full scale 1.8^2/2 = 1.62 V^2, so the in-band quantisation noise is 1.62 / 10^5.85 =
  2.29e-6 V^2 (1.51 mV rms). The reference measures 57.15 dB at -1 dBFS (row ref.snr_k8): 1.287
  V^2 / 10^5.715 = 2.48e-6 V^2 (1.57 mV rms). Every "1 dB" budget below is a noise power of
  10^0.1 - 1 = 0.259 of this, 6.4e-7 V^2 (0.80 mV rms) in band.
- **What rail references mean for the ripple row.** A ripple d(t) on VDD rides on the feedback
  of every path: the DAC drives +/-(VDD + d). The in-band part of the bit stream b (+/-1) is
  x/VDD (the loop makes its average follow the input x), so the error d(t) b(t) carries
  d(t) x(t)/VDD in band: two sidebands at fin +/- frip, each of amplitude A d / (2 VDD) against
  the tone's A: 20 log10(0.01 / 3.6) = **-51.1 dBc** for 10 mV, 11.1 dB inside the
  specification's 40 dB row (mod.ripple). The ripple's common-mode part (the positive and the
  negative DAC levels move together by d/2) is rejected by the differential integrator (its
  CMFB, Sec. 3.8). What the rails cost elsewhere (op-amp and bias PSRR) is budgeted in Sec. 3.9
  and Sec. 7; sweep `ripple` (Sec. 10.10) measures the model's
  figure: 50.6 dB from tone to spur at 10 mV.

## 2. Capacitors

### 2.1 kT/C noise against the quantisation floor

Per path and per period, each side's sampling capacitor cs takes kT/cs of noise when it samples
(p1) and again when it is switched onto the virtual ground (p2): a differential variance of
sigma^2 = 4 kT / cs (op-amp noise, Sec. 3.7, adds to it). The K paths' samples are independent,
one per slice: a white sequence at K fs, whose band fb holds 2 fb / (K fs) = 1/64 of it. So the
in-band input-referred noise is sigma^2 / 64.

- cs = 53 fF (Sec. 2.3): sigma = sqrt(4 x 4.14e-21 / 53e-15) = 0.56 mV rms; in band 4.9e-9 V^2,
  27.1 dB under the quantisation noise: an SNR loss of 0.009 dB.
- The 1 dB point: sigma^2 / 64 = 6.4e-7 V^2, sigma = 6.4 mV rms, reached at cs = 4 kT / sigma^2 =
  0.40 fF. **kT/C sets no bound on the capacitors here**; matching (Sec. 2.2) and parasitics do.
  Sweep `ktc` (Sec. 10.9) measures it: 9.8 mV (Sec. 10 says why a little further out).

### 2.2 Path capacitor matching against the fs-spur row

The kit's MIM model (`sky130_fd_pr__cap_mim_m3_1` in `models_capacitors.spice`) gives
C = ca (w + dw)(l + dw) with ca = 2 fF/um^2 and dw = 0.15 um, and a mismatch of
sw_mm_cmim / sqrt((w + dw)(l + dw)) per capacitor with sw_mm_cmim = 4.7e-3 um
(`models_global.spice`, "MIM capacitor Ca CBCM data"): sigma(dC/C) = 0.47 % / sqrt(area in
um^2).

What a path's capacitor error e_k does. Each path hands the integrator cs_k (x - d_k); with
cs_k = cs (1 + e_k) the error e_k (x - d_k) repeats its pattern every K slices, so it modulates
the sequence x - d by tones at m fs (m = 1 .. 7 in the K fs stream). x - d is the shaped
quantisation error, small in band and large near m fs, where the noise transfer function is
|NTF| = 2 sin(pi m / K); the modulation folds that noise into the band. With E[(x - d)^2] =
VDD^2 - E[x^2] = 3.24 - 1.29 = 1.95 V^2 at -1 dBFS spread over the shaped spectrum (mean |NTF|^2
= 2), the noise density near m fs is about 4 sin^2(pi m/K) x 0.98 V^2 over K fs/2, and the
folded in-band power is about sigma_e^2 x mean_m(4 sin^2(pi m/K)) x 0.98 / 64 = 0.035 sigma_e^2
V^2 (mean over m = 1..7 of 4 sin^2: 2.29). The 1 dB point: 0.035 sigma_e^2 = 6.4e-7 V^2,
sigma_e = 0.43 %. The tone itself is only modulated to m fs +/- fin (out of band; after the path
sum they fall back on the tone as a gain error).

Hence the unit: 5 um x 5 um, C = 2 x 5.15^2 = 53 fF, sigma = 0.47 % / 5.15 = **0.091 %**, a
quarter of the 1 dB point (folded noise 0.05 dB). A 7 um unit (102 fF, 0.066 %) would buy
nothing the budget needs and double the op-amp's load (Sec. 3.3). Sweep `capmis` (Sec. 10.7)
measures the 1 dB point, 0.67 %; row pathnet.cap_match holds the layout to sigma <= 0.1 %.

The fs-spur row (mod.fs_spur, stretch, <= -50 dBFS) is not set by the capacitors: with a zero-mean
x - d, their error carries no tone at m fs. Its spurs come from the comparators' offsets
(Sec. 4.2).

### 2.3 Sizes

- **Integrator gain g = cs/cf = 1/4**, set by the op-amp's swing (Sec. 3.1).
- **cs = 1 unit = 53 fF** per side per path (16 units), **cf = 4 units = 212 fF** per side
  (8 units, common-centroid with the paths' units and dummies: use case 4).
- The behavioural model keeps cs = 1 pF and takes cf = 4 pF for g = 1/4: only the ratio enters
  its ideal switches and integrator, so v(vint) is the differential integrator output of the
  design, in volts.

## 3. The integrator op-amp

### 3.1 Output swing, common mode, and the comparator's input window

With a 1-bit quantiser the integrator state at each comparator's sampling instant stays within
g (VDD + |x|max): per slice it moves by g (x - d), towards zero once the comparator has seen its
sign. At full scale: 0.25 x (1.8 + 1.8) = **0.90 V peak differential** (0.45 V per side about the
output common mode). The reference at the design point D (Sec. 4.1), -1 dBFS, bin 19, reads it:
bench `tb_ref_vint` (Sec. 4.4) prints the largest |v(vint)| of the record, row ref.vint_swing.

- Output common mode 0.9 V (VDD/2, from the bias cell's `vcm`, Sec. 7) +/- 50 mV: the CMFB's
  error (Sec. 3.8, <= 30 mV) plus the vcm reference's spread (<= 20 mV). Each output then swings
  0.40 .. 1.40 V at most, 0.40 V from either rail: room for two saturated devices (about 0.2 V
  each) on each side of a cascoded output.
- **The comparator's input window 0.85-0.95 V common mode is confirmed**: the integrator's output
  is differential, so its common mode stays at vcm +/- 50 mV while the differential part swings
  +/-0.9 V. The comparator rows keep that window; their differential inputs span up to 0.9 V
  (Sec. 4.4).
- Row opamp.swing: the differential output swing at which the op-amp's gain has fallen by 6 dB
  >= 0.9 V peak. Where the gain halves, the integrator's leak (Sec. 3.2) doubles for those
  instants only; the gain row's 15 dB of margin covers that.

### 3.2 DC gain: the integrator's leak at OSR K = 64

Charge conservation on the virtual ground vg with a finite gain A (vg = -vint/A): a path's
capacitor joins vg with its bottom plate at 0 and leaves it, four slices later, with its bottom
plate at vg, taking cs vg = -cs vint / A of the integrator's charge with it. Per slice the state
therefore loses mu = g / A of itself (to first order in 1/A): the integrator's pole moves from
z = 1 to z = 1 - mu, and the NTF's zero with it: |NTF(f)|^2 = mu^2 + (2 pi f / (K fs))^2 in band
(first order in f). Integrated over the band, the quantisation noise grows by the factor
1 + 3 mu^2 (OSR K / pi)^2 (the ratio of mu^2 fb to the integral of (2 pi f/(K fs))^2 up to fb).
A 1 dB loss (factor 1.259): mu = sqrt(0.259/3) pi / 64 = 0.0144, A = g / mu = **17.3 (24.8 dB)**.
Predicted losses: 40 dB: 0.03 dB; 34 dB: 0.13 dB; 30 dB: 0.33 dB; 26 dB: 0.78 dB; 20 dB: 2.5 dB.

The specification's 40 dB (opamp.gain) is **confirmed**: 15 dB above the analysis's need, which
Saxena et al., KD1S modulator, Sec. II puts in the same place ("the op-amp's dc gain can be as
low as the modest value of OSR"; here OSR K = 64, 36 dB, with g = 1/4 easing it by 12 dB). Sweep
`gain` (Sec. 10.1) checks the prediction: its 1 dB point lies at 22.3 dB (the SNDR floor, Sec. 10),
and its stress point is 14 dB.

### 3.3 Feedback factor and load

- With K/2 = 4 paths on vg in every slice (each integrates for Ts/2: Saxena et al., KD1S
  modulator, Sec. IV.A), the feedback factor is beta = cf / (cf + 4 cs + cp). With cf = 212 fF,
  cs = 53 fF and cp = 50 fF (the op-amp's input pair and the vg wiring, assumed):
  beta = 212 / (212 + 212 + 50) = **0.447**.
- Output load per side: eight comparator inputs (the comparator's input devices, 2 x 12 um x
  0.15 um per side: Cox = 8.3 fF/um^2 x 3.6 um^2 = 30 fF with the overlaps, assumed 30 fF each:
  240 fF), the wiring to them (about 300 um of metal, 50 fF) and the CMFB's sense capacitors
  (50 fF): cl = 0.34 pF. The effective load of the loop: C_eff = cl + (1 - beta) cf = 0.34 +
  0.553 x 0.212 = **0.457 pF**.

### 3.4 Settling per slice, closed-loop bandwidth and UGF

The early-phase question (Sec. 4.1) decides the timing: the design uses the **nominal
assignment** with the comparator delay (clock edge to the DAC's switch) within Ts/2K. Then path
k's decision lands Tcomp after its comparator's edge and the next comparator samples T1 after
that edge: the op-amp has T1 - Tcomp >= T1/2 = 0.625 ns to settle the charge, as in Saxena et al.,
KD1S modulator, Sec. IV.C (the comparator decides "within the time interval less than Ts/(2K)",
the integrator "makes an initial push during the next Ts/2K").

- The next comparator sees the step's residual e^(-(T1 - Tcomp)/tau) as an error at its input.
  The loop shapes part of it like the quantisation error, but the residual follows the signal
  (the step is g (x - d)), so it distorts: in sweep `tau` (Sec. 10) the SNR holds while the SFDR
  and the SNDR fall, and steeply: 1 dB of SNDR near tau = T1/8 (a residual of e^-4 = 1.8 %), 3 dB
  at T1/6.
- Budget: **tau <= T1/10 = 125 ps**, 5 time constants in T1/2, a residual of e^-5 = 0.67 %: a
  quarter below the 1 dB point in tau (Sec. 10 gives the margin).
- Closed-loop bandwidth 1/(2 pi tau) = **1.27 GHz** (the differential loop's crossover);
  op-amp unity-gain frequency with its load fu = f_c / beta = **2.85 GHz**.
- Transconductance: gm = C_eff / (beta tau) = 0.457 pF / (0.447 x 125 ps) = **8.2 mS** per side;
  at gm/Id = 15 S/A (moderate inversion, where a 0.15 um device keeps several GHz of fT),
  0.55 mA per side, 1.1 mA for the pair (Sec. 8). This is the modulator's hardest block: the
  comparators' input capacitance (240 fF of the 0.457 pF) sets most of it.
- The specification's UGF row (opamp.ugf, stretch, 300 MHz) is **tightened** to 600 MHz, the
  factor of 2 the specification allows; the settling the analysis needs (a loop crossover of
  1.27 GHz) is bound by the binding row opamp.settle (Sec. 3.5), which the UGF row cannot ease.
- Phase margin of the differential loop >= 60 deg (opamp.pm): at 60 deg a second-order loop
  overshoots by about 9 % and its envelope decays about as fast as a single pole at the same
  crossover, so the settling budget holds; below it the ringing eats the 5 tau.
- Maghami and Yavari, multirate hybrid modulators, Sec. I: a discrete-time integrator needs a GBW
  "about one order of magnitude higher than the sampling frequency"; here 2.85 GHz against the
  slice rate of 800 MHz, or 28 x fs.

### 3.5 Slew rate and the settling row

The largest per-slice step is 0.80 V at -1 dBFS (0.90 V at full scale), 0.45 V per side (Sec.
4.4). Linear settling from the first instant would need 0.9 V / 125 ps = 7.2 V/ns differential;
an op-amp slews first and settles linearly after. Sweep `slew` (Sec. 10.3) gives the slew rate
where the SNDR has lost 1 dB; below it the loss grows fast (the slewed steps distort like a
settling residual).

- Budget: **SR >= 4 V/ns differential** (2 V/ns per side), above the 1 dB point by the margin
  Sec. 10.3 prints.
- What it costs: 2 V/ns into C_eff = 0.457 pF is 0.91 mA per side while slewing. A class-A pair
  that steers its tail into one output gives half the tail current per side: the 1.1 mA pair of
  Sec. 3.4 slews at 0.55 mA / 0.457 pF = 1.2 V/ns per side (2.4 V/ns differential, near the 1 dB
  point). **The op-amp needs a slew-enhanced (class-AB or adaptively biased) output** that
  delivers about twice its quiescent current for the 16 % of steps over 0.5 V (Sec. 4.4), its
  average within the 1.3 mA of Sec. 8. Row **opamp.slew**.
- Row **opamp.settle**: the time for the differential output to settle within 1 % of the largest
  one-slice charge step (0.9 V differential), K/2 paths on the virtual ground and the load of
  Sec. 3.3, from the DAC's switch closing, <= 0.625 ns (T1 - Ts/2K): slewing and the linear
  tail together (4.6 tau at tau = 125 ps is 0.58 ns).

### 3.6 The DAC is gated by the decision

With the nominal assignment a path's integrating phase p2 starts 30 ps after its comparator's
clock edge (the non-overlap gap), before the decision lands (Tcomp later). If the top plate met
the DAC from the start of p2, the integrator would first move by the charge of the path's
previous decision, up to g (VDD + |x|) = 0.9 V, and then, when the new decision differs, by
g 2 VDD = 0.9 V back: v(vint) would swing up to twice the range of Sec. 3.1 between the sampling
instants, and every comparator's input would move by up to 0.9 V right after its edge. **The path network's DAC switch closes only
once the comparator has decided** (its reset state leaves both reference switches open: the top
plate floats and no charge moves). The model does the same (`kd1s_path` gate = 1, with the finite
op-amp); there, v(vint) stays within 0.877 V and moves by at most 21 mV between a comparator's
edge and its own decision (`tb_ref_vint`, Sec. 4.4).

### 3.7 Noise

The op-amp's noise matters where it is sampled onto a path's capacitor when p2 ends: a variance
of about n gamma kT / C_eff / beta at vg (single-stage transconductor, n = 2 devices' worth,
gamma = 1): 2 x 4.14e-21 / (0.447 x 0.457e-12) = 4.1e-8 V^2, 0.20 mV rms, referred to the input
as it stands (the path's charge is cs times it). Its noise at the output, when a comparator
samples, is a quantiser-input error that the loop shapes away. Budget: **the op-amp's
input-referred sampled noise <= 0.6 mV rms**, the size of the kT/C term (Sec. 2.1), so the two
together stay under 0.02 dB; the 1 dB point of Sec. 2.1 (6.4 mV) is ten times further. Row
opamp.noise.

### 3.8 CMFB

The output common mode must sit at vcm +/- 30 mV at every comparator's sampling instant (Sec.
3.1). The common-mode charge per slice is small (the DAC's common mode is VDD/2 = vcm and the
input common mode is vcm), so the CMFB fights the switches' charge injection and the rails'
ripple (Sec. 1). Rows: **opamp.cm_err** <= 30 mV (the output common mode's error, static and at
the sampling instants), **opamp.cmfb_pm** >= 45 deg (the common-mode loop's phase margin, broken
by a proper loop-gain method), **opamp.cmfb_ugf** >= 100 MHz (a tenth of the differential loop:
the common-mode disturbances come once per slice or slower and need not settle within one).

### 3.9 Supply rejection

The op-amp shares the rails with the tile's digital logic. Its differential output error from
10 mV of ripple is a quantiser-input error (shaped); referred to its input, an error r at vg
enters the paths' charge like the signal. For the ripple row's 40 dB with 11 dB already taken by
the references (Sec. 1, -51 dBc), the op-amp's share must stay at least 10 dB under the
references': r <= 1.604 V x 10^(-61/20) = 1.4 mV, i.e. a PSRR referred to the input of at least
20 log10(10 / 1.4) = 17 dB at 1 MHz. Row **opamp.psrr** >= 20 dB.

### 3.10 Offset and current

- Offset: a DC error at vg shifts the modulator's input-referred offset and the integrator's
  centre; <= 10 mV (|mean| + 3 sigma over 20 Monte Carlo samples) keeps the swing of Sec. 3.1.
  Row opamp.offset.
- Current <= 1.3 mA (Sec. 8). Row opamp.idd.

## 4. Comparator

### 4.1 Delay regime, the early-phase rule and the op-amp's settling

Saxena et al., KD1S modulator, Sec. IV.C, eq. (5): when Ts/2K < Tcomp <= Ts/K, each comparator is
clocked one phase early (use case 3). The two assignments pay for the delay in different ways:

- nominal: path k's decision lands Tcomp after its comparator's edge and the next comparator
  samples T1 after that edge, so the op-amp has T1 - Tcomp to settle the decision's charge; the
  residual e^-(T1 - Tcomp)/tau follows the signal and distorts (Sec. 3.4). With tau = T1/10 it is
  e^-5 = 0.7 % at Ts/2K, e^-1 = 37 % at 0.9 T1 and e^-0.25 = 78 % at 0.975 T1;
- early: each decision is ready before its own integrating phase starts, whatever Tcomp is in the
  regime, so its charge settles for almost a whole slice; but each comparator no longer sees the
  path just before it: one slice of excess delay in a first-order loop, a cost that does not
  depend on Tcomp.

The reference measures both over the regime (`tb_ref_early`, full form, Sec. 11: 13 delays from
0.55 to 0.975 T1, the op-amp of Sec. 3.4, the gated DAC of Sec. 3.6) on two sets of tones: bins
17, 19, 23, the primes nearest the specification's tone near 2 MHz, whose 3rd harmonics fall in
the band, and bins 29, 31, 37, whose 3rd harmonics fall out of it. The lines under its table in
Sec. 11 state, set by set, what the run shows; in short:

- early: the SNDR is flat over the regime, 46.5-46.6 dB on bins 17, 19, 23 and 52.8-53.2 dB on
  bins 29, 31, 37 (its SNR 53.4-53.9 dB on both): the excess delay costs distortion, which counts
  where the 3rd harmonic lands in the band;
- nominal: the SNDR falls as Tcomp nears T1, from 56.0 dB at 0.55 T1 to 43.1 dB at 0.9 T1 and
  43.7 dB at 0.975 T1 on bins 17, 19, 23 (from 57.0 dB at 0.55 T1 to 48.3 dB at 0.975 T1 on 29,
  31, 37), and not monotonically: above 0.8 T1 two points 0.025 T1 apart differ by up to 8.3 dB
  (a tonal loop);
- so **neither assignment wins over the whole regime**. Nominal wins on both sets at every point
  up to 0.875 T1, where the op-amp still has T1 - Tcomp >= 1.25 tau. Above it the order changes
  from one point to the next: on both sets early wins at three of the four points from 0.9 to
  0.975 T1 (the first crossing at 0.889 T1 on bins 17, 19, 23 and at 0.878 T1 on 29, 31, 37),
  by the row's 3 dB or more at 0.9 T1 (and at 0.975 T1 on bins 29, 31, 37), and nominal is ahead
  at 0.95 T1 on bins 17, 19, 23. The crossover lies where the settling residual grows to what one
  slice of excess delay costs, about one tau before T1 with this op-amp; by the same reasoning a
  slower op-amp moves it down the regime (the model was run at tau = T1/10 only).
  An earlier sweep of five points (0.55, 0.65, 0.75, 0.85 and 0.95 T1) on one set of bins missed
  every point where early wins and was read as "no crossover in the regime", which the finer
  sweep shows to be false.

Hence the design:

- **nominal assignment, Tcomp <= Ts/2K = 0.625 ns** (clock edge to the DAC's switch: the
  comparator and the DAC's gate drive), the op-amp of Sec. 3.4 settling in the other half slice:
  the design point D (nominal, Tcomp = Ts/2K, tau = T1/10, g = 1/4) of Sec. 3.1, 4.4 and 10;
- the specification's delay row comp.tres (1.25 ns, Ts/K) is **tightened to 0.625 ns**, the
  factor of 2 the specification allows. This rests on the slice budget and on the SNDR row, not on
  early never winning: the slice T1 holds the comparator's delay and the op-amp's settling (5 tau
  in T1/2, Sec. 3.4); at the specification's tone near 2 MHz (bins 17, 19, 23) the early
  assignment's SNDR stays under mod.sndr's 48 dB at every point of the regime, so it cannot carry
  a design that must meet that row (on bins 29, 31, 37, whose harmonics fall out of the band, it
  stays above it); nominal keeps 48 dB on bins 17, 19, 23 at every point up to 0.875 T1 only,
  and its SNDR already falls by 4.6 dB from 0.55 to 0.75 T1 (56.0 to 51.5 dB), margin that the
  budgets of Sec. 10 share;
- the early assignment stays selectable (the clock generator's strap, Sec. 5) for use case 3; the
  rows ref.early_gain (the reference, Sec. 11) and mod.early_gain (the transistor modulator) keep
  their limits as written (**confirmed**: a limit is never eased). ref.early_gain is measured at
  0.95 T1, the point fixed before the sweep (the nearest to Ts/K 5 % of T1 off its tie) and kept:
  moved after the sweep to a point where early happens to win, the row would be chosen by its
  outcome. There nominal is ahead on the row's bins, so the row misses and stands in the unmet
  list, which names the points where early does win. mod.early_gain compares the two on the
  transistor modulator, whose comparator is designed for Tcomp <= Ts/2K, where the model has
  nominal ahead (by 9.6 dB on bins 17, 19, 23 and 3.8 dB on 29, 31, 37 at 0.55 T1, the sweep's
  point nearest Ts/2K): it is expected to stay unmet.

### 4.2 Offset spread across paths and the fs spurs

A comparator offset o_k acts where the quantisation error does: the loop shapes it. Linearised
(quantiser gain k_q, loop g z^-1/(1 - z^-1)), the offset reaches the output through
-k_q / (1 + k_q g z^-1/(1 - z^-1)), which for a large k_q is -(1/g)(1 - z^-1) z: a first
difference, divided by g. A common offset (the mean) is a DC shift; the per-path pattern repeats
every K slices, so it lands as tones at m fs of amplitude 2 |O_m| 2 sin(pi m/K) / g, with
O_m the pattern's m-th Fourier coefficient, E|O_m|^2 = sigma^2 / K. At m = 4 (sin = 1), g = 1/4:
a typical spur is 2 (sigma / sqrt 8) x 2 x 4 = 5.7 sigma, against full scale 1.8 V:

- sigma = 6.7 mV (the comparator row's 20 mV as |mean| + 3 sigma): 38 mV, **-33.5 dBFS**;
- the stretch row's -50 dBFS needs sigma <= 1.0 mV: a seventh of the row's budget, and a third to
  a fifth of today's comparator (|mean| + 3 sigma = 9.8 mV on the schematic and 14.3 mV on the R+C
  view, over 20 Monte Carlo samples, full sign-off in spec/signoff.md: sigma at most 3.3 and 4.8 mV).

The spurs at m fs fall outside the band (after the path sum they fold onto DC), so the SNDR is
not hurt: sweep `offset` (Sec. 10.4) measures the in-band loss of a spread:
1 dB only at 30 mV sigma. The comparator offset
row stays at 20 mV (**confirmed**: the SNDR rows need no less); the fs-spur stretch row is
expected to miss unless the offsets are trimmed or the comparator's input pair grown by about ten
times in area (sigma goes as 1/sqrt(area)), which the load of Sec. 3.3 forbids. It is measured by the modulator's
Monte Carlo bench (mod.fs_spur) and gates nothing.

### 4.3 Kickback

comp.kick (10 mV) is 1.1 % of the integrator's 0.9 V swing; it lands on the next comparators'
inputs like a small input error, which the loop shapes like an offset (Sec. 4.2) or a memory
(Sec. 4.5). **Confirmed**; with the DAC gated (Sec. 3.6) the inputs are otherwise quiet after an
edge (21 mV at most before the path's own decision).

### 4.4 The comparator's input timing in the modulator

From the design's timing (nominal, gated DAC) and `tb_ref_vint` (-1 dBFS, bin 19, design point D:
tau = T1/10, Tcomp = Ts/2K, g = 1/4):

- Comparator k samples at its edge E; the charge of path k-1 starts moving at E - T1 + Tcomp
  (that path's decision), i.e. **0.625 ns before the edge** with the previous comparator at its
  budget (earlier with a faster comparator, later with a slower one: Sec. 4.1's tightening is
  what keeps it at 0.625 ns or more), and it settles with tau: at the
  edge e^-5 = 0.7 % of the step is still moving (at most 25 mV in the last 100 ps before an edge,
  8 mV on average).
- The step (the change of v(vint) between consecutive sampling instants): at most 0.83 V, mean
  0.26 V, rms 0.34 V; 69 % of steps exceed 0.1 V, 41 % 0.25 V, 16 % 0.5 V and 3.3 % 0.75 V.
- After the edge the input moves only by the settling tail until the path's own decision lands
  (at most 21 mV): the gated DAC keeps its own charge back until then. Then, Tcomp (0.625 ns)
  after the edge, the path's own charge g (x - d) moves it by up to 0.9 V against the decision
  just taken (d has the decision's sign), and the later paths' charges move it once per slice
  until the next edge: the held decision must survive all of them.
- Before the last step the input can sit anywhere within +/-0.88 V, also on the side opposite
  to the coming decision: the worst case for a comparator that remembers its input.

These numbers print in `tb_ref_vint`'s INFO lines. The comparator benches (comp.tres, comp.lost, comp.idd)
apply the worst of them to every decision: the input on the opposite side, the last step of the
full 0.9 V to the value under test 0.625 ns before the edge, quiet until 0.625 ns after it, then
0.9 V against the decision (the comparator's datasheet gives the sequence). A row that misses
with this timing stands in the unmet list with its reason.

### 4.5 Threshold memory and hysteresis the loop tolerates

A comparator whose threshold moves towards its previous decision (hysteresis h) or towards its
previous input (memory m: it acts on (1 - m) v(vint) + m v(vint before the last step)) makes an
error at the quantiser's input, which the loop shapes like an offset; Saxena et al., KD1S
modulator, Sec. II notes that delta-sigma loops tolerate "simple, low-gain and high-hysteresis
comparators". Sweeps `hys` and `mem` (Sec. 10.5, 10.6) give the hysteresis and the memory at which
the SNDR falls by 1 dB; budgets h = 5 mV and m = 0.03.

What the transistor comparator did under the timing of Sec. 4.4 while its drain nodes dn/dp were
not reset (the sign-off of commit 28b30ad): after the 0.9 V last step 0.625 ns before the edge its
threshold sat 20-34 mV towards the old input (m = 0.02-0.04), every 1 mV decision followed that
old input, and on the schematic a large input step after the clock fell overturned held
decisions. The first is a memory the loop tolerates (the sweep's figure at m = 0.03); the second
loses whole decisions. The comparator's rows stay as written (**confirmed**): comp.lost (no
decision lost: a lost decision feeds back a full-scale error, unbounded memory) and comp.tres (1
mV of overdrive resolved after the opposite decision) ask for a comparator that forgets its
input. With dn/dp reset to VDD while the clock is low (M9/M10, W 2 um), the memory is at most
0.70 mV (m < 0.001) at tt, ss and ff on the schematic and the R+C view and no decision is lost
there (full sign-off, spec/signoff.md); comp.tres passes on the schematic and on the R+C view at tt and
ff, and misses on the R+C view at ss, where it stands in the unmet list with its figure.

### 4.6 Current

8 comparators x 50 uA = 0.4 mA (comp.idd, **confirmed**; Sec. 8).

## 5. Clock generator

- **Phases per path** (Saxena et al., KD1S modulator, Sec. IV.A, Fig. 3): the sampling phase p1
  (one slice), its advanced copy for the bottom-plate switch, the integrating phase p2 (Ts/2), the
  comparator clock (nominal, or one slice early by a strap), complements where the switches need
  them; the DAC's gate (Sec. 3.6) comes from the comparator's outputs, not from the clock.
- **Width**: p1 high for T1 less two gaps, >= 1.15 ns at the 50 % points (the sampling time
  constant of Sec. 6 settles 19 times in it). Row clkgen.width.
- **Non-overlap gap**: p1 and p2 of the same path must not overlap (the input would meet the DAC,
  the virtual ground the ground), nor the bottom-plate phase and p1's end: >= 25 ps at the 50 %
  points, at every corner (the model uses 20 ps at 20 ps edges, which never overlap). Row
  clkgen.gap; it depends on the N/P balance (Sec. 9).
- **Skew** of a path's edges from their ideal k T1 positions: a skew dt of the sampling phase of
  one path samples the input dt late: an error dt dx/dt, at most 2 pi fin A dt. Saxena et al., KD1S
  modulator, Sec. V: a clock wiring mistake put Ts/4 of skew into two of the eight paths and the
  chip measured 30 dB instead of 58 (28 dB lost). Sweep `skew` (Sec. 10.8): with an ideal
  integrator the late sample costs almost nothing (it lands back on the tone, an error in phase
  with the signal); what a skew costs is settling time, since the skewed path's charge moves later
  and the next comparator sees less of it. Budget **<= 50 ps** (row clkgen.skew), against the 1 dB
  point of Sec. 10.8.
- **Edge time** (10-90 %) <= 60 ps on the phases' loads: the comparator's delay is counted from
  the 50 % point, and slow edges widen the effective gap. Row clkgen.edge.
- **Load per phase** (per path): p1 drives the bootstrapped switch's clock input and the
  bottom-plate switches (about 40 fF with wiring), p2 the virtual-ground switches and the DAC's
  gating logic (about 40 fF), the comparator clock its tail and reset devices (2 x 6 um + 2 x 0.5
  um of gate, about 25 fF) and 50 fF of wiring each: about 100 fF per phase line.
- **Current**: 8 paths x about 4 phase lines x 100 fF x 1.8 V x 100 MHz = 0.58 mA, plus the
  master clock's divider: **<= 0.65 mA** (Sec. 8). Row clkgen.idd.
- **Order and start-up**: every path's edges in sequence, none out of turn (row clkgen.order,
  zero errors), and the legal sequence reached from any initial state within 16 input cycles
  (row clkgen.startup).

## 6. Bootstrapped switch

- **Ron**: the sampling phase lasts 1.15 ns (Sec. 5); cs = 53 fF plus about 10 fF of switch and
  wiring: for 19 time constants in it, tau_s = 60 ps, Ron <= 60 ps / 63 fF = **950 Ohm**, rounded
  to 1 kOhm with the bottom-plate switch counted apart. Row bsw.ron.
- **Spread and THD**: a tracking time constant tau_s shifts the sampled tone's phase by 2 pi fin
  tau_s = 2 pi x 2 MHz x 60 ps = 7.5e-4 rad; a Ron that varies by 20 % over the input range
  modulates that shift by 1.5e-4, about -76 dBc of distortion: the specification's stretch rows
  (20 % spread, -60 dBc THD) are **confirmed** with 16 dB between them.
- **Oxide stress**: a bootstrapped gate rides VDD above the input; no device may see more than
  the 1.8 V devices' rating plus 10 % across any two terminals: |Vgs|, |Vgd|, |Vds| <= 1.98 V
  (row bsw.oxide, binding).
- **Current**: 16 switches, each recharging a bootstrap capacitor of about 4 times its switch's
  gate (about 40 fF) by 1.8 V at 100 MHz: 16 x 7 uA = 0.12 mA; **<= 0.15 mA** with its clock
  drive. Row bsw.idd.

## 7. Bias cell

- **Outputs**: the op-amp's bias current (a reference of 20 uA, mirrored up), the output
  common-mode reference vcm = 0.9 V; no DAC reference (Sec. 1: the rails), no comparator bias
  (dynamic).
- **Accuracy**: the op-amp's gm scales about as the square root of its current (strong
  inversion) or as the current (weak); a current 10 % low raises tau by 5-10 %, from 125 ps to
  131-138 ps, and the settling to 1 % from 0.58 ns to 0.60-0.63 ns against the settling row's
  0.625 ns (Sec. 3.5): the op-amp meets its row at the bias cell's low corner only if the bias
  holds **+/-10 % over PVT** (row bias.accuracy; the tau sweep still loses under 0.9 dB at 156 ps);
  vcm within +/-20 mV (row bias.vcm_err, Sec. 3.1).
- **Start-up**: a self-biased reference has a zero-current state; the cell must leave it at every
  corner and supply ramp: within 1 % of its final current <= 10 us after VDD reaches 1.71 V, from
  ramps of 1 us and 100 us (row bias.startup).
- **PSRR**: vcm's ripple is common mode (rejected by the differential integrator); the current's
  ripple modulates gm by its own fraction, which moves tau, not the charge: >= 20 dB at 1 MHz is
  plenty (row bias.psrr).
- **Current <= 0.15 mA** (Sec. 8). Row bias.idd.

## 8. Current and area budgets

| block | current row | current (mA) | how | area row | area (mm2) | how |
|---|---|---|---|---|---|---|
| integrator op-amp with CMFB | opamp.idd | 1.3 | the pair's 1.1 mA (Sec. 3.4), the CMFB and the cascodes' bias 0.2 | opamp.area | 0.02 | input pair 2 x (about 100 um x 0.15 um) common-centroid with dummies, cascodes, loads, guard ring |
| 8 comparators | 8 x comp.idd | 0.4 | 8 x 50 uA | - | 0.008 | 8 x 715 um2 (the comparator's layout, 36.2 x 19.8 um) plus spacing; no row: the comparator's layout is built and measured |
| clock generator | clkgen.idd | 0.65 | Sec. 5 | clkgen.area | 0.015 | 8 phase cells, the master's divider, shielded lines |
| path network (capacitors, switches, DAC) | pathnet.idd | 0.2 | recharging 16 x 53 fF from the rails at 100 MHz (16 x 9.5 uA = 0.15) and the DAC's gate logic | pathnet.area | 0.02 | 24 units of 5.15 x 5.15 um in a dummy ring (about 0.005), 8 paths' switches and DAC logic |
| bootstrapped switches | bsw.idd | 0.15 | Sec. 6 | bsw.area | 0.01 | 16 x about 600 um2 |
| bias cell | bias.idd | 0.15 | Sec. 7 | bias.area | 0.025 | pnp array, xhigh_po resistor, start-up |
| sum | mod.idd | **2.85** | <= 3 mA: 0.15 mA (5 %) left | mod.area | **0.098** | <= 0.25 mm2: 0.152 mm2 left for the top level's wiring, guard rings, shields and the spacing between blocks |

Each block's current and area is a row of its own (`<block>.idd`, `<block>.area`), binding; the
modulator's rows (mod.idd, mod.area) stay at the specification's figures (**confirmed**).

## 9. Corners

The signoff corners are tt, ss and ff, each with its own RC extraction corner. The rows that
depend on the balance of N and P devices also get the mixed corners sf and fs (stretch lines,
gating nothing, tier full):

- the comparator's supply current (comp.idd: a latch's crowbar current is set by its slower
  half) and its delay and threshold (comp.tres, whose bench finds the threshold at each common
  mode): corners sf and fs at 27 C, 1.8 V, nominal wiring, on the schematic and the R+C view;
- the clock generator's non-overlap gap (clkgen.gap: N pull-downs against P pull-ups decide where
  two phases cross): corners sf and fs when that block is built.

## 10. Budget sweeps of the reference

Each sweep varies one parameter of the behavioural K=8 modulator at the design point D (nominal
assignment, Tcomp = Ts/2K, g = 1/4 with cf = 4 cs; the finite op-amp with tau = T1/10 and the
gated DAC where the sweep needs settling; everything else ideal), each point the mean of three
records (bins 17, 19, 23, -1 dBFS, the SNDR procedure); loss = SNDR at the sweep's zero point less
SNDR at the point; SFDR = the tone over the largest other bin of the band (harmonics included).
Benches `reference/bench/tb_ref_budget_<name>`; rows `ref.bud_<name>` (the loss at the budget
point, <= 1 dB) and `ref.bud_<name>_stress` (the loss at a stress point, which the model must keep
showing: its limit is the smaller of the full and short forms' losses less 1.5 dB), each with its
cross-check (the same records through the second SNDR computation). CI runs the short forms (one
bin, bin 19, and the zero, budget and stress points; slew keeps three bins, see 10.3). The tables
are printed by `tclsh flow/budget_tables.tcl` from the full-form runs of `make` and checked
against this document by `tclsh flow/budget_tables.tcl check spec/hand_analysis.md`.

The predictions of Sec. 2-4 are taken against the quantisation noise alone (the SNR); the
sweeps judge the SNDR, whose floor at the zero point holds the loop's own harmonics too (about
1.7 dB above the noise: SNDR 55.5 against SNR 57.2 dB), so the 1 dB point of a noise-like
non-ideality lies about 10^(1.7/20) = 1.2 times further out in amplitude than predicted (kT/C:
7.8 mV against 6.4 mV predicted; the table's figure adds a three-bin mean's scatter).

A caution that applies to every sweep whose loss is distortion (tau, slew): the three-bin mean
understates the loss on bin 19, the bin of the modulator's SNDR row, because bin 23's third
harmonic (bin 69) falls outside the band. At tau = T1/8 bins 17 and 19 lost 1.55 and 1.48 dB
while bin 23 gained 0.47 dB. The budgets below therefore keep their 1 dB points at a distance.

### 10.1 Op-amp DC gain (Sec. 3.2)

Predicted 1 dB point 24.8 dB; budget 40 dB, the specification's row.

<!-- budget:gain begin -->

| a0 (dB) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 60 (zero) | 57.66 | 56.75 | 0.00 | 63.22 |
| 50 | 57.76 | 57.22 | -0.47 | 65.20 |
| 40 (budget) | 57.16 | 56.38 | 0.37 | 62.83 |
| 34 | 57.70 | 56.71 | 0.04 | 63.00 |
| 30 | 57.08 | 56.28 | 0.48 | 63.80 |
| 26 | 57.47 | 56.39 | 0.36 | 63.32 |
| 20 | 56.25 | 55.35 | 1.40 | 61.87 |
| 14 (stress) | 53.91 | 52.66 | 4.09 | 58.28 |

1 dB point (SNDR loss, linear between sweep points): a0 22.3 dB (linear between 26 and 20 dB).
Budget a0 40 dB: loss 0.37 dB (ref.bud_gain: limit <= 1 dB, margin 0.63 dB). Stress a0 14 dB: loss 4.09 dB (ref.bud_gain_stress: limit >= 2.5 dB, margin 1.59 dB).

<!-- budget:gain end -->

### 10.2 Settling time constant (Sec. 3.4)

Budget tau = T1/10 = 125 ps; the loss is distortion (the SNR stays, the SFDR falls). At 125 ps
no single bin misjudges the budget (the per-record lines of the run: bin 17 loses 0.70 dB, bin 19
-0.12 dB, bin 23 -0.45 dB), so the short form takes bin 19 alone.

<!-- budget:tau begin -->

| tau (ps) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 10 (zero) | 57.52 | 56.57 | 0.00 | 63.51 |
| 78.125 | 57.52 | 56.66 | -0.09 | 63.83 |
| 125 (budget) | 57.73 | 56.53 | 0.04 | 63.17 |
| 156.25 | 57.84 | 55.71 | 0.86 | 61.04 |
| 208.333 | 57.61 | 53.47 | 3.11 | 57.03 |
| 312.5 (stress) | 57.81 | 51.04 | 5.53 | 54.11 |
| 468.75 | 55.99 | 51.60 | 4.97 | 54.95 |
| 625 | 52.05 | 46.58 | 10.00 | 50.28 |

1 dB point (SNDR loss, linear between sweep points): tau 160 ps (linear between 156 and 208 ps).
Budget tau 125 ps: loss 0.04 dB (ref.bud_tau: limit <= 1 dB, margin 0.96 dB). Stress tau 312.5 ps: loss 5.53 dB (ref.bud_tau_stress: limit >= 4 dB, margin 1.53 dB).

<!-- budget:tau end -->

### 10.3 Slew rate (Sec. 3.5)

At tau = T1/10. Budget 4 V/ns differential. The short form keeps the three bins: at 4 V/ns the
bins read -2.10, +1.03 and -0.08 dB, and bin 19 alone would fail a row the mean meets (the
distortion caution above).

<!-- budget:slew begin -->

| sr (V/ns) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| none (zero) | 57.73 | 56.53 | 0.00 | 63.17 |
| 8 | 57.62 | 56.53 | -0.00 | 63.26 |
| 6 | 57.08 | 56.27 | 0.26 | 64.01 |
| 4 (budget) | 57.64 | 56.91 | -0.38 | 63.80 |
| 3 | 57.59 | 56.02 | 0.51 | 61.60 |
| 2 (stress) | 57.19 | 50.65 | 5.88 | 53.80 |
| 1 | 51.61 | 38.12 | 18.41 | 41.46 |
| 0.5 | 35.04 | 27.21 | 29.32 | 30.45 |

1 dB point (SNDR loss, linear between sweep points): sr 2.91 V/ns (linear between 3 and 2 V/ns).
Budget sr 4 V/ns: loss -0.38 dB (ref.bud_slew: limit <= 1 dB, margin 1.38 dB). Stress sr 2 V/ns: loss 5.88 dB (ref.bud_slew_stress: limit >= 3.5 dB, margin 2.38 dB).

<!-- budget:slew end -->

### 10.4 Comparator offsets across paths (Sec. 4.2)

Offsets sigma x z_k with eight fixed standard-normal draws z_k (setseed 1, printed by the
bench). Budget 6.7 mV (the comparator's row: |mean| + 3 sigma <= 20 mV). The in-band loss stays
small far beyond it; the offsets' cost is the spurs at m fs of Sec. 4.2, which this SNDR does not
see.

<!-- budget:offset begin -->

| sigma (mV) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 0 (zero) | 57.15 | 55.48 | 0.00 | 60.17 |
| 5 | 58.05 | 56.12 | -0.64 | 61.11 |
| 6.7 (budget) | 57.76 | 56.06 | -0.58 | 61.62 |
| 10 | 56.95 | 55.97 | -0.49 | 62.45 |
| 20 | 55.92 | 55.34 | 0.14 | 62.87 |
| 30 | 54.76 | 54.48 | 1.00 | 64.31 |
| 50 | 53.04 | 52.90 | 2.58 | 62.76 |
| 100 (stress) | 49.88 | 49.21 | 6.27 | 56.61 |

1 dB point (SNDR loss, linear between sweep points): sigma 30 mV (linear between 30 and 50 mV).
Budget sigma 6.7 mV: loss -0.58 dB (ref.bud_offset: limit <= 1 dB, margin 1.58 dB). Stress sigma 100 mV: loss 6.27 dB (ref.bud_offset_stress: limit >= 4.5 dB, margin 1.77 dB).

<!-- budget:offset end -->

### 10.5 Comparator hysteresis (Sec. 4.5)

Threshold moved by h against a change of the path's held decision. Budget 5 mV.

<!-- budget:hys begin -->

| h (mV) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 0 (zero) | 57.15 | 55.48 | 0.00 | 60.17 |
| 2 | 57.76 | 55.16 | 0.33 | 59.56 |
| 5 (budget) | 58.08 | 55.54 | -0.06 | 60.05 |
| 10 | 57.63 | 55.42 | 0.06 | 60.61 |
| 20 | 58.05 | 55.86 | -0.38 | 60.96 |
| 50 | 56.03 | 54.33 | 1.15 | 59.18 |
| 100 | 54.26 | 53.58 | 1.90 | 59.64 |
| 200 (stress) | 49.97 | 48.89 | 6.60 | 55.30 |

1 dB point (SNDR loss, linear between sweep points): h 47.1 mV (linear between 20 and 50 mV).
Budget h 5 mV: loss -0.06 dB (ref.bud_hys: limit <= 1 dB, margin 1.06 dB). Stress h 200 mV: loss 6.60 dB (ref.bud_hys_stress: limit >= 5 dB, margin 1.60 dB).

<!-- budget:hys end -->

### 10.6 Comparator input memory (Sec. 4.5)

The comparator acts on (1 - m) v(vint) + m v(vint one slice earlier): the part m of the input
before the last step that a comparator without reset keeps. Budget m = 0.03: the transistor
comparator under the modulator's timing moved its threshold by 20-34 mV for the 0.9 V last step
before its drain nodes were reset (m = 0.02-0.04, the sign-off of commit 28b30ad); with the reset,
at most 0.70 mV (m < 0.001, Sec. 4.5).

<!-- budget:mem begin -->

| m (%) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 0 (zero) | 57.15 | 55.48 | 0.00 | 60.17 |
| 1 | 58.05 | 56.58 | -1.10 | 61.40 |
| 2 | 58.31 | 56.67 | -1.19 | 61.60 |
| 3 (budget) | 57.96 | 56.52 | -1.04 | 62.11 |
| 5 | 57.67 | 55.99 | -0.51 | 60.79 |
| 10 | 57.56 | 53.84 | 1.64 | 56.78 |
| 20 | 57.66 | 51.47 | 4.01 | 53.90 |
| 30 (stress) | 58.65 | 50.95 | 4.53 | 53.88 |

1 dB point (SNDR loss, linear between sweep points): m 8.51 % (linear between 5 and 10 %).
Budget m 3 %: loss -1.04 dB (ref.bud_mem: limit <= 1 dB, margin 2.04 dB). Stress m 30 %: loss 4.53 dB (ref.bud_mem_stress: limit >= 3 dB, margin 1.53 dB).

<!-- budget:mem end -->

### 10.7 Path capacitor mismatch (Sec. 2.2)

Errors sigma x z_k (setseed 2). Predicted 1 dB point 0.43 %; budget 0.1 % (the 53 fF unit's
0.091 %).

<!-- budget:capmis begin -->

| sigma (%) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 0 (zero) | 57.20 | 55.49 | 0.00 | 60.14 |
| 0.1 (budget) | 57.53 | 56.62 | -1.13 | 64.29 |
| 0.2 | 56.73 | 55.96 | -0.47 | 63.83 |
| 0.5 | 56.57 | 55.55 | -0.07 | 63.88 |
| 1 | 52.57 | 52.41 | 3.07 | 62.16 |
| 2 (stress) | 49.48 | 49.45 | 6.04 | 58.97 |

1 dB point (SNDR loss, linear between sweep points): sigma 0.67 % (linear between 0.5 and 1 %).
Budget sigma 0.1 %: loss -1.13 dB (ref.bud_capmis: limit <= 1 dB, margin 2.13 dB). Stress sigma 2 %: loss 6.04 dB (ref.bud_capmis_stress: limit >= 4 dB, margin 2.04 dB).

<!-- budget:capmis end -->

### 10.8 Clock skew of one path (Sec. 5)

Path 0's three phases delayed by dt, at D with the op-amp: with an ideal integrator a late sample
lands back on the tone and a skew costs nothing (below 1 dB up to 600 ps); with the op-amp the
skewed path's charge arrives later and the next comparator sees less of it. Budget 50 ps.

<!-- budget:skew begin -->

| dt0 (ps) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 0 (zero) | 57.73 | 56.53 | 0.00 | 63.17 |
| 10 | 57.54 | 56.29 | 0.25 | 63.15 |
| 20 | 56.91 | 55.99 | 0.54 | 63.07 |
| 50 (budget) | 57.57 | 56.71 | -0.18 | 64.51 |
| 100 | 56.96 | 55.82 | 0.71 | 62.21 |
| 200 | 54.20 | 53.80 | 2.73 | 62.17 |
| 400 (stress) | 49.22 | 48.86 | 7.67 | 58.55 |

1 dB point (SNDR loss, linear between sweep points): dt0 114 ps (linear between 100 and 200 ps).
Budget dt0 50 ps: loss -0.18 dB (ref.bud_skew: limit <= 1 dB, margin 1.18 dB). Stress dt0 400 ps: loss 7.67 dB (ref.bud_skew_stress: limit >= 6 dB, margin 1.67 dB).

<!-- budget:skew end -->

### 10.9 kT/C noise (Sec. 2.1)

Noise vn rms per sample on each path's input (one draw per period and path, fixed seed).
Predicted 1 dB point 6.4 mV; budget 0.6 mV (cs = 53 fF).

<!-- budget:ktc begin -->

| vn (mV) | SNR (dB) | SNDR (dB) | loss (dB) | SFDR (dB) |
|---|---|---|---|---|
| 0 (zero) | 57.15 | 55.48 | 0.00 | 60.17 |
| 0.5 | 57.38 | 55.24 | 0.24 | 59.76 |
| 0.6 (budget) | 57.31 | 55.24 | 0.24 | 59.81 |
| 1 | 57.33 | 55.19 | 0.30 | 59.78 |
| 2 | 56.82 | 55.13 | 0.35 | 60.43 |
| 5 | 56.82 | 55.54 | -0.06 | 62.04 |
| 10 | 55.03 | 54.43 | 1.05 | 63.80 |
| 20 (stress) | 51.89 | 51.73 | 3.75 | 62.91 |

1 dB point (SNDR loss, linear between sweep points): vn 9.78 mV (linear between 5 and 10 mV).
Budget vn 0.6 mV: loss 0.24 dB (ref.bud_ktc: limit <= 1 dB, margin 0.76 dB). Stress vn 20 mV: loss 3.75 dB (ref.bud_ktc_stress: limit >= 2 dB, margin 1.75 dB).

<!-- budget:ktc end -->

### 10.10 Reference ripple (Sec. 1)

10 mV at bin 11 (1.07 MHz, coherent) on the DAC's reference. The figure here is the SFDR (the
ripple row's tone over its largest in-band spur); predicted -51.1 dBc per sideband. The SNDR
column shows what the same ripple does to the SNDR: its two sidebands hold it near 47 dB, under
the specification's 48 dB. The specification measures the two as separate rows (mod.sndr on a
quiet supply, mod.ripple with 10 mV), so the ripple row holds and the SNDR row is judged
without ripple; a tile whose supply really carries 10 mV at 1 MHz needs its references filtered
or regulated (a job for the bias cell's references, Sec. 7) to keep 48 dB of SNDR.

<!-- budget:ripple begin -->

| vrip (mV) | SNR (dB) | SNDR (dB) | SNDR loss (dB) | SFDR (dB) | SFDR loss (dB) |
|---|---|---|---|---|---|
| 0 (zero) | 57.15 | 55.48 | 0.00 | 60.17 | 0.00 |
| 10 (budget) | 47.22 | 47.18 | 8.30 | 50.56 | 9.62 |
| 20 | 42.01 | 42.00 | 13.48 | 45.08 | 15.09 |
| 50 (stress) | 34.06 | 34.06 | 21.43 | 37.07 | 23.11 |

1 dB point (SNDR loss, linear between sweep points): vrip 1.21 mV (linear between 0 and 10 mV).
40 dB point (SFDR, linear between sweep points): vrip 39 mV (linear between 20 and 50 mV).
Budget vrip 10 mV: SFDR 50.56 dB (ref.bud_ripple: limit >= 40 dB, margin 10.56 dB). Stress vrip 50 mV: SFDR loss 23.11 dB (ref.bud_ripple_stress: limit >= 21 dB, margin 2.11 dB).

<!-- budget:ripple end -->

### 10.11 Every budget at once

Gain 40 dB with tau T1/10 and 4 V/ns, offsets 6.7 mV, hysteresis 5 mV, memory 0.03, capacitors
0.1 %, skew 50 ps, kT/C 0.6 mV, all in one model, on a quiet supply (the ripple apart, 10.10; the
bench also prints the same with 10 mV of ripple). Row ref.bud_all: >= 50 dB, the 48 dB of the SNDR
row plus 2 dB for what the model does not hold.

<!-- budget:all begin -->

| point | SNR (dB) | SNDR (dB) | SFDR (dB) |
|---|---|---|---|
| zero (ideal) | 57.20 | 55.49 | 60.14 |
| every budget at once, no ripple (the row) | 56.62 | 55.44 | 62.24 |
| every budget at once with 10 mV ripple (no row) | 47.40 | 47.13 | 50.97 |

Every budget at once, no ripple: SNDR 55.44 dB (ref.bud_all: limit >= 50 dB, margin 5.44 dB); loss 0.05 dB against the zero point, margin 7.44 dB to the specification's 48 dB (mod.sndr).
With the 10 mV ripple too: SNDR 47.13 dB, loss 8.36 dB against the zero point, margin -0.87 dB to 48 dB (no row: the specification measures the ripple apart, mod.ripple).

<!-- budget:all end -->

## 11. The reference's delay rows, off their ties

A timing tie of the model is a comparator delay at which the decision's DAC edge coincides with
an event that decides the outcome: another comparator's sampling instant (Tcomp = m T1) or the
path's integrating switch opening (Tcomp = Ts/2 - 10 ps = 4.99 ns, the 50 % point of p2's fall).
Before the milestone both rows sat on ties: ref.delay_drop took Ts/2 (5.0 ns, where every path
feeds back its previous period's decision) and ref.early_gain took Ts/K (where nominal misses the
next comparator by the DAC's edge alone). Each row is now measured at least 5 % of T1 (62.5 ps)
away from every tie, with the op-amp of Sec. 3.4 (tau = T1/10, a0 = 1e5, the gated DAC of Sec.
3.6, g = 1/4), and its bench prints the sweep around the point; the tie points are printed for
contrast and enter no row.

- **ref.delay_drop** (use case 1: "SNR falls as comparator delay grows from Ts/2K to Ts/2"): the
  SNR at Ts/2K (0.625 ns) less the SNR at 4.9 ns, "just inside Ts/2": 90 ps (7.2 % of T1) before
  the integrating switch opens. Limit 12 dB, as written. The fall need not be monotonic beyond
  Ts/K (a tonal loop), which the sweep shows.

<!-- delay begin -->

| tcomp (ns) | tcomp (T1) | SNR (dB) | note |
|---|---|---|---|
| 0.625 | 0.5 | 57.73 | the row's first point |
| 0.9375 | 0.75 | 57.31 |  |
| 1.25 | 1 | 53.76 | tie (the DAC edge passes the next path's comparator sampling instant), not in the row |
| 1.875 | 1.5 | 50.84 |  |
| 3.125 | 2.5 | 48.35 |  |
| 4.375 | 3.5 | 39.73 |  |
| 4.8 | 3.84 | 39.92 |  |
| 4.9 | 3.92 | 38.77 | the row's second point |
| 5 | 4 | 24.37 | tie (the decision lands as the integrating switch opens at 4.99 ns), not in the row |

Model: op-amp integrator (integ 1), a0 100000, tau 125 ps, cf 4 pF, cs 1 pF; K=8, nominal assignment, -1 dBFS, each SNR the mean of bins 17, 19, 23.
SNR 57.73 dB at 0.625 ns less 38.77 dB at 4.9 ns: drop 18.96 dB (ref.delay_drop: limit >= 12 dB, margin 6.96 dB).

<!-- delay end -->

- **ref.early_gain** (use case 3): early less nominal SNDR at 0.95 T1 = 1.1875 ns on bins 17, 19,
  23, the nearest point to the written Ts/K that is 5 % of T1 off its tie, fixed before the sweep
  and kept (Sec. 4.1). Limit 3 dB, as written. The full form sweeps the regime Ts/2K < Tcomp <=
  Ts/K: 0.55 to 0.8 T1 by 0.05 T1, where no SNDR moves by more than 1.6 dB from one point to the
  next, and 0.8 to 0.975 T1 by 0.025 T1, where the nominal SNDR is rough (0.975 T1 is 31 ps
  before the tie at T1, more than the 20 ps edges), on the row's bins and on 29, 31, 37. The lines
  under the table state, per set of bins, the points where early wins and where it wins by the
  row's 3 dB, every crossing of 0 and where either SNDR meets mod.sndr's 48 dB, as the run printed
  them (`flow/budget_tables.tcl` writes them from the run, and its `check` holds them to the runs
  after `make`). The cross-check (`tb_ref_early_xc`: the same records through the second SNDR
  computation) finds the same points where early wins on both sets and the same crossings within
  0.006 T1; which points clear 3 dB differs (on bins 17, 19, 23 it has 0.9 and 0.975 T1, at 3.73
  and 3.11 dB; on 29, 31, 37 only 0.975 T1, 0.9 T1 reading 2.90 dB), so those counts hold to about
  0.3 dB. Early wins only near the top of the regime, and not at the row's point on the row's
  bins: the row misses and stands in the unmet list (Sec. 4.1).

<!-- early begin -->

| tcomp (ns) | tcomp (T1) | SNDR early, bins 17 19 23 (dB) | SNDR nominal (dB) | early - nominal (dB) | SNR early - nominal (dB) | SNDR early, bins 29 31 37 (dB) | SNDR nominal (dB) | early - nominal (dB) | SNR early - nominal (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0.6875 | 0.55 | 46.49 | 56.05 | -9.56 | -4.24 | 53.21 | 57.04 | -3.83 | -4.22 |
| 0.75 | 0.6 | 46.49 | 55.58 | -9.08 | -4.33 | 53.04 | 56.68 | -3.63 | -4.20 |
| 0.8125 | 0.65 | 46.46 | 54.43 | -7.97 | -4.29 | 52.90 | 56.88 | -3.98 | -4.29 |
| 0.875 | 0.7 | 46.51 | 52.83 | -6.32 | -3.66 | 52.97 | 57.12 | -4.16 | -4.43 |
| 0.9375 | 0.75 | 46.59 | 51.49 | -4.90 | -3.63 | 52.83 | 56.71 | -3.88 | -3.77 |
| 1 | 0.8 | 46.49 | 50.45 | -3.96 | -4.15 | 52.81 | 57.87 | -5.05 | -4.96 |
| 1.03125 | 0.825 | 46.51 | 50.15 | -3.63 | -3.97 | 52.79 | 57.50 | -4.71 | -4.91 |
| 1.0625 | 0.85 | 46.61 | 51.42 | -4.81 | -2.53 | 52.84 | 55.51 | -2.67 | -3.70 |
| 1.09375 | 0.875 | 46.57 | 51.38 | -4.80 | -0.24 | 52.84 | 53.33 | -0.49 | -0.32 |
| 1.125 | 0.9 | 46.55 | 43.05 | 3.50 | 2.10 | 52.76 | 49.64 | 3.12 | 3.61 |
| 1.15625 | 0.925 | 46.55 | 46.27 | 0.29 | -0.49 | 52.82 | 53.02 | -0.20 | 0.21 |
| 1.1875 | 0.95 | 46.56 | 47.36 | -0.80 | 1.56 | 52.90 | 50.95 | 1.95 | 1.94 |
| 1.21875 | 0.975 | 46.52 | 43.73 | 2.79 | 7.88 | 52.92 | 48.26 | 4.66 | 4.96 |

Model: op-amp integrator (integ 1), a0 100000, tau 125 ps, cf 4 pF, cs 1 pF; K=8, -1 dBFS, each figure the mean of its set of bins (17, 19, 23; 29, 31, 37).
Bins 17 19 23: early wins (early less nominal > 0) at 3 of 13 points (0.9, 0.925, 0.975 T1), by the row's 3 dB or more at 1 (0.9 T1); crossings of 0 (linear between points): early ahead from 0.889 T1, nominal ahead from 0.932 T1, early ahead from 0.956 T1. SNDR early 46.46 to 46.61 dB, at or above mod.sndr's 48 dB at 0 of 13 points; nominal 43.05 to 56.05 dB, at or above 48 dB at every point up to 0.875 T1.
Bins 29 31 37: early wins (early less nominal > 0) at 3 of 13 points (0.9, 0.95, 0.975 T1), by the row's 3 dB or more at 2 (0.9, 0.975 T1); crossings of 0 (linear between points): early ahead from 0.878 T1, nominal ahead from 0.924 T1, early ahead from 0.927 T1. SNDR early 52.76 to 53.21 dB, at or above mod.sndr's 48 dB at 13 of 13 points; nominal 48.26 to 57.87 dB, at or above 48 dB at every point up to 0.975 T1.
At 1.1875 ns (0.95 T1), the row's point, bins 17 19 23: early less nominal SNDR -0.80 dB (ref.early_gain: limit >= 3 dB, margin -3.80 dB).

<!-- early end -->

- **ref.vint_swing** and the comparator's input (Sec. 3.1, 4.4): `tb_ref_vint` at D.

<!-- vint begin -->

| figure (tb_ref_vint, one record, bin 19) | value |
|---|---|
| step of v(vint) between consecutive sampling instants: largest | 0.826 V |
| step: mean | 0.261 V |
| step: rms | 0.336 V |
| steps over 0.1 / 0.25 / 0.5 / 0.75 V | 69.1 / 40.8 / 16.3 / 3.3 % (of 8176 instants) |
| still moving in the last 100 ps before an edge: largest / mean | 25.4 / 8.0 mV |
| moving between an edge and 600 ps after it (before the path's own decision): largest / mean | 20.7 / 6.4 mV |
| largest \|v(vint)\|: waveform / at the sampling instants / half a slice after them | 0.877 / 0.823 / 0.844 V |

Swing: largest \|v(vint)\| 0.877 V (ref.vint_swing: limit <= 0.9 V, margin 0.023 V).

<!-- vint end -->

## 12. The specification's rows after the milestone

| row | specification | limit | verdict | reason |
|---|---|---|---|---|
| ref.snr_k8 | SNR within 2 dB of 58.5 dB | >= 56.5 dB | confirmed | Sec. 1: Neff = 9.43 bits, 58.55 dB |
| ref.snr_k8_max | SNR within 2 dB of 58.5 dB | <= 60.5 dB | confirmed | Sec. 1 |
| ref.k8_minus_k4 | K=4 against K=8 differs by 9 dB +/- 2 | >= 7 dB | confirmed | 1.5 bits per doubling of OSR K (Saxena et al., KD1S modulator, Sec. IV.A) |
| ref.k8_minus_k4_max | K=4 against K=8 differs by 9 dB +/- 2 | <= 11 dB | confirmed | as ref.k8_minus_k4 |
| ref.delay_drop | SNR falls as comparator delay grows from Ts/2K to Ts/2 | >= 12 dB | confirmed | Sec. 11: measured off the ties, with the op-amp of Sec. 3.4 |
| ref.early_gain | early beats nominal (use case 3) | >= 3 dB | confirmed | Sec. 4.1 and 11: measured off the ties with the op-amp of Sec. 3.4 at the point fixed before the sweep, the limit kept as written; the model misses it there (nominal ahead by 0.80 dB at 0.95 T1) though early wins at some points nearer Ts/K, so it stands in the unmet list |
| mod.sndr | SNDR >= 48 dB | >= 48 dB | confirmed | Sec. 10: every budget at once leaves the model above it (ref.bud_all) |
| mod.idd | analog supply current <= 3 mA | <= 3 mA | confirmed | Sec. 8: 2.85 mA budgeted |
| mod.ripple | 10 mV ripple at 1 MHz >= 40 dB below the tone | >= 40 dB | confirmed | Sec. 1: -51 dBc from the rail references (sweep ripple) |
| mod.area | area <= 0.25 mm2 | <= 0.25 mm2 | confirmed | Sec. 8: 0.098 mm2 budgeted to the blocks |
| mod.fs_spur | spurs at multiples of fs <= -50 dBFS (stretch) | <= -50 dBFS | confirmed | Sec. 4.2: expected to miss with the comparator's 6.7 mV sigma (about -33.5 dBFS); a stretch row |
| mod.early_gain | early beats nominal on the transistor modulator | >= 1 dB | confirmed | Sec. 4.1: kept as written; at the design's delay (within Ts/2K) the model has the nominal assignment ahead with the op-amp of Sec. 3.4, so the row is expected to stay unmet |
| opamp.gain | op-amp DC gain >= 40 dB | >= 40 dB | confirmed | Sec. 3.2: 24.8 dB needed |
| opamp.ugf | op-amp unity-gain frequency >= 300 MHz (stretch) | >= 600 MHz | tightened | Sec. 3.4: the loop needs 1.27 GHz; the binding row opamp.settle holds it |
| comp.tres | comparator 1 mV overdrive resolved in <= 1.25 ns (Ts/K) | <= 0.625 ns | tightened | Sec. 4.1: nominal assignment, the op-amp settling in the other half slice |
| bsw.ron_spread | on-resistance spread <= 20 % (stretch) | <= 20 % | confirmed | Sec. 6 |
| bsw.thd | track-mode THD <= -60 dBc (stretch) | <= -60 dBc | confirmed | Sec. 6 |
