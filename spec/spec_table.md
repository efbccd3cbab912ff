# umkd1s specification table

The one table of every spec limit, and of the conditions every figure is measured at.
`flow/check_spec.tcl` reads all five tables below; each row is measured by the bench named in
it, at every corner and view listed, and printed as
`| row | corner | view | value | limit | margin | status |`, then once more as a row verdict
(`| row | kind | lines | worst line | margin | verdict |`: its worst gating line, and FAIL when
any one line or cross-check of the row fails, whatever the others read).

Rules: a limit, once written, is never eased. `specified` keeps the figure the specification
(`../shared/specification.md`) gives for the row (`-` where it gives none; the limit then comes
from a budget stated in the reason); the limit equals it or is tighter, and the checker stops on
a limit that eases it (the coverage check also holds the rows of the specification's tables to its
own words, so neither `-` in `specified` nor a binding row made stretch can ease one). The first milestone's hand analysis may confirm or tighten a limit, with
its reason written in the `reason` cell. `kind` is `binding` (a miss fails CI) or `stretch`
(measured and printed, gates nothing; only rows the specification itself calls stretch). A line
at a corner whose role is not `signoff` (see Conditions) is printed with its margin and gates
nothing either. Binding lines not yet met are listed in `spec/unmet.md`, nowhere else; every
item of the specification and where it is built is in `spec/coverage.md`. "Saxena et al., KD1S
modulator" is V. Saxena, K. Li, G. Zheng and R. J. Baker, "A K-Delta-1-Sigma Modulator for Wideband
Analog to Digital Conversion".

## Blocks

Where each block lives and how it is signed off. `kind` `cell`: xschem schematic and Magic layout,
views `sch` and `rcx`, gates DRC, LVS and rcx; `behav`: a behavioural model (ideal parts, which
live only there), view `behav`, no layout and no gate. `folder` is `-` while a block is not
built: its rows print, nothing runs for it, and its binding lines stand in the unmet list
("block not built").

| block | kind | folder | what |
|-------|------|--------|------|
| comparator | cell | cells/comparator | the regenerative-latch comparator, one of the 8 paths' quantizers |
| reference | behav | reference | the behavioural KD1S of use case 1 (B-sources, XSPICE digital, ideal switches and integrator) and the SNDR procedure's proving ground |
| modulator | cell | - | the transistor-level KD1S: 8 paths (switched-capacitor delta blocks, comparators), the shared integrator, clock generator, input switches and bias |
| opamp | cell | - | the shared fully-differential integrator op-amp with CMFB |
| bootswitch | cell | - | the bootstrapped input sampling switch |
| clkgen | cell | - | the 8-phase non-overlapping clock generator |
| pathnet | cell | - | the switched-capacitor path network with its delta blocks (sampling and feedback capacitors, the paths' switches) |
| bias | cell | - | the bias cell (currents and references) |

## Rows

| id | block | bench | quantity | kind | op | limit | unit | corners | views | specified | reason |
|----|-------|-------|----------|------|----|-------|------|---------|-------|-----------|--------|
| comp.tres | comparator | tb_comparator_tres | clk edge (50 %) to held \|outp-outn\| = 0.9 VDD with the input's sign; 1 mV overdrive beyond the threshold measured at that Vcm (the mean of its two switch points, each after the last step below), at Vcm 0.85, 0.9 and 0.95 V, 10 fF per output, worst over Vcm and polarity, each after the opposite decision and with the modulator's input timing (spec/hand_analysis.md, Sec. 3.6, 4.1 and 4.4: nominal assignment, comparator delay within Ts/2K, the DAC gated by the decision): the input 0.9 V differential on the side opposite to the decision until its last step, 0.625 ns before the edge (the previous path's decision), within 50 ps to the test value, quiet until 0.625 ns after the edge, then 0.9 V against the decision within 50 ps (its own charge) and, in the later slices, at most 0.9 V a step to the side opposite to the next decision, whose last step the held decision must survive too; a decision wrong or not held at the end of its period counts as the whole period (10 ns) | binding | <= | 0.625 | ns | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71 fs_n40C_1v71 ss_rcnom ff_rcnom sf fs | sch rcx | 1.25 | specification, use case 2, binding rows: the comparator resolves 1 mV of overdrive in Ts/K; a path's decision must be held before the next time slice (Ts/K = 10 ns / 8) uses it as feedback. Vcm window 0.85-0.95 V: the integrator's output common mode 0.9 V +/- 50 mV, assumed until the hand analysis of the first milestone sets the op-amp's output common-mode range (the op-amp and its CMFB do not exist yet). Tightened by the hand analysis (spec/hand_analysis.md), Sec. 4.1: the modulator runs the nominal assignment with the comparator's delay within Ts/2K, so that the op-amp settles the decision's charge in the other half slice |
| comp.lost | comparator | tb_comparator_lost | decisions lost: held \|outp-outn\| not beyond 0.9 VDD with the input's sign at the end of the period; 10 decisions at each Vcm 0.85, 0.9, 0.95 V: threshold -50 +1 -1 +1 -1 +50 -1 +1 -1 +1 mV, every 1 mV one after the opposite decision, 10 fF per output, each with the modulator's input timing (spec/hand_analysis.md, Sec. 3.6, 4.1 and 4.4): the input 0.9 V differential on the side opposite to the decision until its last step, 0.625 ns before the edge, within 50 ps to the test value, quiet until 0.625 ns after the edge, then 0.9 V against the decision within 50 ps (its own charge) and, in the later slices, at most 0.9 V a step to the side opposite to the next decision, whose last step comes before the decision is read, so a decision overturned after its edge counts as lost | binding | <= | 0 | decisions | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71 fs_n40C_1v71 | sch rcx | - | a 1 mV input following the opposite decision must be written, never a held stale value; a lost decision feeds the previous, opposite bit back for a whole period, a full-scale error the loop takes for signal, so none may be lost (zero). Same Vcm window as comp.tres |
| comp.idd | comparator | tb_comparator_idd | average VDD current, 100 MHz clock, decision toggling every cycle at +/-1 mV about the netlist's own threshold (the mean of its two switch points, as comp.tres), each decision with the modulator's input timing as comp.tres, the history's sign the input's (on a quiet input the latch lingers near metastability at 1 mV, the longest crowbar current; where a memory decides, the decisions still toggle; +/-10 mV and 1 mV beyond each switch point printed beside it), 10 fF per output | binding | <= | 50 | uA | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_125C_1v89 ss_rcnom ff_rcnom sf fs | sch rcx | - | budget: 8 comparators take at most 0.4 mA of the 3 mA analog supply (clock drive is counted in the phase generator) |
| comp.kick | comparator | tb_comparator_kick | differential kickback on a source of the integrator's output impedance (until the op-amp exists: each input through 1 kOhm from an ideal source, 0.5 pF from the input to ground): the largest \|(v(inp)-v(inn)) - the same network's without a comparator\| over the other paths' slices (this clock's rising edge + Ts/K to its next rising edge), the worse decision, at 1 mV overdrive about the comparator's own threshold on that source, each decision after the opposite one, Vcm 0.9 V, 10 fF per output | binding | <= | 10 | mV | tt ss ff | sch rcx | - | budget: all eight comparators sample the one integrator output, each in its own slice, so the kickback lands on later paths' quantizer inputs as an error tied to this path's decision, wherever it falls outside this comparator's own slice (a slow reset only moves it to a later path); the loop shapes it like the quantization error, which spans the integrator's swing (1 V differential, the comp.offset row's figure): at 1 % of that swing (10 mV) it is 29 dB under the quantization error's power (< 0.01 dB of SNR), half the random-offset budget (comp.offset, 2 %). It leaves the delay row alone: a kicked input is just another small input, and that row's 1 mV sits on the threshold, whose shift on this source comp.kickvth bounds. The transistor modulator's SNDR row is the final judge |
| comp.kickvth | comparator | tb_comparator_kick | systematic threshold shift the source impedance causes: \|threshold on the 1 kOhm + 0.5 pF source (as comp.kick) - threshold on the ideal source\|, the same netlist in the same analysis, Vcm 0.9 V, 10 fF per output | binding | <= | 0.5 | mV | tt ss ff | sch rcx | - | budget: the delay row applies its 1 mV overdrive about the threshold on an ideal source; on the integrator the threshold sits this far away, so 0.5 mV leaves half the overdrive in the worse polarity. The shift is the same in all 8 paths (a common offset the loop absorbs), but it comes from unequal coupling of clk and the latch to the two inputs, changes with the real op-amp's impedance, and is no part of the random-offset budget (comp.offset) |
| comp.offset | comparator | tb_comparator_offset | input-referred offset \|mean\| + 3 sigma, 20 Monte Carlo samples (mismatch section of the corner, setseed 1) | binding | <= | 20 | mV | tt | sch rcx | - | budget: per-path offsets differ, so they do not cancel in the loop but repeat every Ts and land as tones at multiples of fs (stretch row: <= -50 dBFS); 20 mV is 2 % of the 1 V differential integrator swing planned for the op-amp (to be confirmed by its sign-off) and leaves most of the tone budget to the path capacitors |
| ref.snr_k8 | reference | tb_ref_snr | SNR of the behavioural K=8 modulator (ideal parts, comparator delay 30 ps, nominal phases), mean of three records: tone -1 dBFS on the prime bins 17, 19, 23 (1.66, 1.86, 2.25 MHz), 1024 points at fs each, the SNDR procedure (flow/sndr.inc: path sum applied twice (sinc^2), resampled at fs, rectangular window, band bins 1..64 = 6.25 MHz, harmonics 2..5 excluded) | binding | >= | 56.5 | dB | behav | behav | 56.5 | specification, use case 1, Accept: SNR within 2 dB of 58.5 dB, the Neff = N - 0.566 + 1.5 log2(OSR K) = 9.43 bits for N = 1, OSR K = 64 of Saxena et al., KD1S modulator, Sec. IV.A, eq. (4). -1 dBFS: near full scale, clear of overload (the formula is for a full-scale tone, and a 1-bit loop's SNR falls with the tone's level). Three bins: one record of a tonal 1-bit first-order loop scatters by about 1 dB with bin and phase. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 1 and 12 |
| ref.snr_k8_max | reference | tb_ref_snr | as ref.snr_k8 (the upper side of the same window) | binding | <= | 60.5 | dB | behav | behav | 60.5 | specification, use case 1, Accept: 58.5 dB + 2 dB: an SNR above it would mean the model or the procedure reads noise that is not there (e.g. a band too narrow, a tone spread into the noise bins counted as signal). Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 12 |
| ref.k8_minus_k4 | reference | tb_ref_snr | SNR of the K=8 modulator less that of the K=4 one at the same fs (100 MHz per path) and band (6.25 MHz): OSR K 64 against 32; both as ref.snr_k8 (ideal, -1 dBFS, mean of bins 17, 19, 23) | binding | >= | 7 | dB | behav | behav | 7 | specification, use case 1, Accept: K=4 against K=8 differs by 9 dB +/- 2, the 1.5 bits per doubling of OSR K of a first-order loop. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 12 |
| ref.k8_minus_k4_max | reference | tb_ref_snr | as ref.k8_minus_k4 (the upper side of the same window) | binding | <= | 11 | dB | behav | behav | 11 | specification, use case 1, Accept: 9 dB + 2 dB. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 12 |
| ref.delay_drop | reference | tb_ref_delay | SNR at comparator delay Ts/2K (0.625 ns) less the SNR at 4.9 ns, just inside Ts/2 (90 ps = 7.2 % of T1 = Ts/K before the path's integrating switch opens), K=8, nominal phases, the finite op-amp integrator of the hand analysis (integ 1: a0 1e5, tau = T1/10 = 125 ps, the DAC gated by the decision, cs/cf = 1 pF / 4 pF), each as ref.snr_k8 (-1 dBFS, mean of bins 17, 19, 23); the full form prints the sweep 0.625, 0.9375, 1.875, 3.125, 4.375, 4.8, 4.9 ns and, marked as ties and outside the row, 1.25 and 5 ns. Delay: the comparator clock's 50 % point to its DAC's 50 % point | binding | >= | 12 | dB | behav | behav | 0 | specification, use case 1, Accept: SNR falls as comparator delay grows from Ts/2K to Ts/2 (specified 0: a fall; Saxena et al., KD1S modulator, Sec. IV.D, Fig. 8: 9 bits to 6 bits, about 18 dB). 12 dB: a fall far beyond the 0.5 dB scatter of a three-bin mean, so the model's comparator delay truly breaks the noise-shaping chain. Both points at least 5 % of T1 (62.5 ps) off the model's timing ties, where a figure rests on which of two coincident events ngspice takes first: Tcomp = m T1 (the DAC edge passes another path's comparator sampling instant) and 4.99 ns (it passes the 50 % point of the fall of the path's own integrating phase; at Ts/2 itself every path feeds back its previous period's decision). 4.9 ns is the last sweep point before that tie, where each decision still moves its charge within its integrating phase; with the op-amp of the hand analysis (spec/hand_analysis.md, Sec. 3.4, 3.6 and 11). Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 11 and 12 |
| ref.early_gain | reference | tb_ref_early | SNDR with every comparator clocked one phase (Ts/K) early less the SNDR with the nominal assignment, both at comparator delay 0.95 Ts/K (1.1875 ns: the nearest point to Ts/K 5 % of T1 off its tie), K=8, -1 dBFS, mean of bins 17, 19, 23 (the primes nearest the specification's tone near 2 MHz), the SNDR procedure (nothing excluded), the finite op-amp integrator as ref.delay_drop (a0 1e5, tau = T1/10, the DAC gated by the decision, cs/cf = 1/4); the full form prints early and nominal over the regime, 0.55 to 0.8 Ts/K by 0.05 and 0.8 to 0.975 Ts/K by 0.025, on bins 17, 19, 23 and on 29, 31, 37 | binding | >= | 3 | dB | behav | behav | 0 | specification, use case 3, Accept (on the behavioural bench of use case 1): for Ts/2K < Tcomp <= Ts/K each comparator is clocked one phase early so that v_int carries the latest feedback (Saxena et al., KD1S modulator, Sec. IV.C, eq. (5)); judged on SNDR; specified 0: early must beat nominal. 3 dB: a margin over the scatter of a three-bin mean, set at the first milestone and kept. Measured at 0.95 Ts/K, not at Ts/K itself: there the DAC edge passes the next path's comparator sampling instant (a timing tie of the model, as ref.delay_drop), and 0.95 Ts/K is the nearest point 5 % of T1 off it inside the regime, fixed before the sweep and kept (a point moved to where early wins would be chosen by the outcome); with the op-amp of the hand analysis (spec/hand_analysis.md, Sec. 3.4, 3.6 and 11). Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 4.1, 11 and 12: kept as written although the model misses it at its point (unmet list): with the op-amp the analysis gives, early wins only at some points near the top of the regime |
| ref.snr_k16 | reference | tb_ref_k16 | SNR of the behavioural K=16 modulator at the same fs and band (OSR K = 128), ideal comparator, -1 dBFS, one record on bin 19, the SNDR procedure as ref.snr_k8 | stretch | >= | 65.6 | dB | behav | behav | - | specification, phase 2 (K=16 option), here on the behavioural model only. The K=8 rule of use case 1 carried over: the Neff formula at OSR K = 128 (67.6 dB) less 2 dB |
| ref.vint_swing | reference | tb_ref_vint | largest \|v(vint)\| (the differential integrator output) over one -1 dBFS record on bin 19 at the hand analysis's design point D: K=8, nominal assignment, comparator delay Ts/2K, the finite op-amp (tau = T1/10, a0 = 1e5, the DAC gated by the decision), integrator gain cs/cf = 1/4 | binding | <= | 0.9 | V | behav | behav | - | the hand analysis (spec/hand_analysis.md), Sec. 3.1: the swing the op-amp's rows (opamp.swing) rest on, g (VDD + \|x\|) = 0.9 V at full scale; a model that swings further (an ungated DAC, a larger integrator gain) invalidates them |
| ref.bud_gain | reference | tb_ref_budget_gain | SNDR loss at the op-amp's DC gain a0 = 40 dB against a0 = 60 dB (the finite op-amp with settling tau = 10 ps, so that only the gain acts, no slew limit, the DAC gated by the decision; paths ideal; sweep 60, 50, 40, 34, 30, 26, 20, 14 dB), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the specification's binding op-amp gain row (opamp.gain, 40 dB) must cost the SNDR at most 1 dB (the analysis predicts 0.03 dB: the integrator leaks g/A of its state per slice, the 1 dB point near 25 dB) |
| ref.bud_gain_stress | reference | tb_ref_budget_gain | SNDR loss at a0 = 14 dB against 60 dB, as ref.bud_gain | binding | >= | 2.5 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the leak at 14 dB (the analysis predicts about 6 dB); the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_gain cannot pass for a model blind to it |
| ref.bud_tau | reference | tb_ref_budget_tau | SNDR loss at the op-amp's closed-loop settling time constant tau = T1/10 = 125 ps against tau = 10 ps (the finite op-amp with DC gain 1e5, no slew limit, the DAC gated; paths ideal; sweep 10, 78.1, 125, 156.25, 208.3, 312.5, 468.75, 625 ps), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the analysis's settling budget (tau <= T1/10: 5 time constants in the half slice T1 - Tcomp) must cost the SNDR at most 1 dB |
| ref.bud_tau_stress | reference | tb_ref_budget_tau | SNDR loss at tau = T1/4 = 312.5 ps against 10 ps, as ref.bud_tau | binding | >= | 4 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the late settling at T1/4; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_tau cannot pass for a model blind to it |
| ref.bud_slew | reference | tb_ref_budget_slew | SNDR loss at the op-amp's differential slew rate 4 V/ns against none (the finite op-amp with DC gain 1e5 and tau = T1/10, the DAC gated; paths ideal; sweep none, 8, 6, 4, 3, 2, 1, 0.5 V/ns), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the slew budget the sweep sets: 4 V/ns differential (2 V/ns per side), 37 % above the 1 dB point (2.91 V/ns at tau = T1/10), the edge of the cliff where the largest one-slice step (0.9 V) stops settling; at 4 V/ns it slews for 225 ps of the 625 ps the loop leaves the op-amp |
| ref.bud_slew_stress | reference | tb_ref_budget_slew | SNDR loss at 2 V/ns against none, as ref.bud_slew | binding | >= | 3.5 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the slewing at 2 V/ns; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_slew cannot pass for a model blind to it |
| ref.bud_offset | reference | tb_ref_budget_offset | SNDR loss at comparator offsets of sigma = 6.7 mV (vos_k = sigma z_k, z_0 .. z_7 eight fixed standard-normal draws: setseed 1, sgauss, printed) against none (the ideal integrator; the paths' non-ideal parts with only the offsets; sweep 0, 5, 6.7, 10, 20, 30, 50, 100 mV), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the comparator offset row (comp.offset, 20 mV as \|mean\| + 3 sigma: sigma 6.7 mV) must cost the SNDR at most 1 dB (the offsets' tones land at multiples of fs, out of band) |
| ref.bud_offset_stress | reference | tb_ref_budget_offset | SNDR loss at sigma = 100 mV against none, as ref.bud_offset | binding | >= | 4.5 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the offsets at 100 mV; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_offset cannot pass for a model blind to it |
| ref.bud_hys | reference | tb_ref_budget_hys | SNDR loss at comparator hysteresis 5 mV (every path's threshold moves by h against a change of its held decision) against none (the ideal integrator; the paths' non-ideal parts with only the hysteresis; sweep 0, 2, 5, 10, 20, 50, 100, 200 mV), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the threshold memory a comparator may keep (5 mV) must cost the SNDR at most 1 dB |
| ref.bud_hys_stress | reference | tb_ref_budget_hys | SNDR loss at 200 mV of hysteresis against none, as ref.bud_hys | binding | >= | 5 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the memory at 200 mV; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_hys cannot pass for a model blind to it |
| ref.bud_mem | reference | tb_ref_budget_mem | SNDR loss at comparator input memory m = 3 % (every path's comparator acts on (1 - m) v(vint) + m v(vint one slice earlier), the value before the last step: a fraction m of the last step is missing from what it compares) against none (the ideal integrator; the paths' non-ideal parts with only the memory; sweep 0, 1, 2, 3, 5, 10, 20, 30 %), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the input memory a comparator may keep (3 % of the last step: the transistor comparator moved its threshold by 20-34 mV for the 0.9 V last step, 2-4 % of it, before its drain nodes dn/dp were reset (commit 28b30ad); with the reset, at most 0.70 mV, 0.08 %, at tt, ss, ff on sch and rcx: the memory INFO lines of tb_comparator_tres and tb_comparator_lost, full sign-off) must cost the SNDR at most 1 dB |
| ref.bud_mem_stress | reference | tb_ref_budget_mem | SNDR loss at m = 30 % against none, as ref.bud_mem | binding | >= | 3 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the memory at 30 %; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_mem cannot pass for a model blind to it |
| ref.bud_capmis | reference | tb_ref_budget_capmis | SNDR loss at sampling-capacitor errors of sigma = 0.1 % (cs_k = cs (1 + sigma z_k), z_k eight fixed standard-normal draws of their own: setseed 2, sgauss, printed) against none (the ideal integrator and paths but for their capacitors; sweep 0, 0.1, 0.2, 0.5, 1, 2 %), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the path network's capacitor matching (the 53 fF MIM unit: the kit's sw_mm_cmim = 4.7e-3 / sqrt(area in um2) gives 0.091 %; row pathnet.cap_match 0.1 %) must cost the SNDR at most 1 dB (the analysis predicts its 1 dB point near 0.43 %) |
| ref.bud_capmis_stress | reference | tb_ref_budget_capmis | SNDR loss at sigma = 2 % against none, as ref.bud_capmis | binding | >= | 4 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the folded noise at 2 %; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_capmis cannot pass for a model blind to it |
| ref.bud_skew | reference | tb_ref_budget_skew | SNDR loss at one path's clock skew dt0 = 50 ps (path 0's sampling, integrating and comparator clocks all late) against none (the finite op-amp with DC gain 1e5 and tau = T1/10, no slew limit, the DAC gated: the skew costs settling time; paths ideal but for path 0's timing; sweep 0, 10, 20, 50, 100, 200, 400 ps), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the skew budget the sweep sets: 50 ps, the largest sweep point well under the 1 dB point (between 100 and 200 ps), a twelfth of the settling window T1 - Tcomp |
| ref.bud_skew_stress | reference | tb_ref_budget_skew | SNDR loss at dt0 = 400 ps against none, as ref.bud_skew | binding | >= | 6 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the skew at 400 ps; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_skew cannot pass for a model blind to it |
| ref.bud_ktc | reference | tb_ref_budget_ktc | SNDR loss at kT/C noise 0.6 mV rms per sample (each path's input sample, a gaussian draw per half slice, setseed 1 before every record) against none (the ideal integrator; the paths' non-ideal parts with only the noise; sweep 0, 0.5, 0.6, 1, 2, 5, 10, 20 mV), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | <= | 1 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: 4kT/C with cs = 53 fF per side (0.56 mV differential) must cost the SNDR at most 1 dB (the analysis predicts 0.01 dB, its 1 dB point at 6.4 mV) |
| ref.bud_ktc_stress | reference | tb_ref_budget_ktc | SNDR loss at 20 mV rms against none, as ref.bud_ktc | binding | >= | 2 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the noise at 20 mV; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_ktc cannot pass for a model blind to it |
| ref.bud_ripple | reference | tb_ref_budget_ripple | the tone over the largest in-band spur (SFDR: the tone less the largest band bin other than the tone, harmonics included; flow/sndr.inc sd_sfdr) with 10 mV of ripple on the DAC reference (the rails: each DAC drives +/-(1.8 V + ripple)) on bin 11 of the record (1.074 MHz, coherent) (the ideal integrator; the paths' non-ideal parts with only the ripple; sweep 0, 10, 20, 50 mV), at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, integrator gain cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, each SNDR the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); loss = SNDR at the sweep's zero point - SNDR at the point; the sweep and its 1 dB point are printed | binding | >= | 40 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the specification's ripple row (mod.ripple: 10 mV at 1 MHz in band >= 40 dB below the tone) on the model with rail references (the analysis predicts -51 dBc per sideband at fin +/- frip) |
| ref.bud_ripple_stress | reference | tb_ref_budget_ripple | SFDR loss at 50 mV of ripple against none (SFDR at the zero point - SFDR at 50 mV), as ref.bud_ripple | binding | >= | 21 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the ripple's sidebands at 50 mV; the limit sits about 1.5 dB (a single record's scatter) under the losses the full form and the short form read, so the row fails when the model stops showing the effect, and ref.bud_ripple cannot pass for a model blind to it |
| ref.bud_all | reference | tb_ref_budget_all | SNDR with every budget at once on a quiet reference (the finite op-amp at 40 dB DC gain, tau = T1/10, slew 4 V/ns, the DAC gated; comparator offsets 6.7 mV sigma (the offset sweep's draws), hysteresis 5 mV and input memory 3 %; capacitor errors 0.1 % sigma (the capmis sweep's draws); path 0's skew 50 ps; kT/C noise 0.6 mV rms; no ripple) at the hand analysis's design point D (K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4, DAC +/-1.8 V), -1 dBFS, the mean of bins 17, 19, 23 (the SNDR procedure, nothing excluded); the ideal model's SNDR, the loss and the margin to 48 dB are printed, and (INFO, the full form) the SNDR of every budget at once with 10 mV of ripple on the DAC reference at bin 11 too, which no row holds | binding | >= | 50 | dB | behav | behav | - | the hand analysis (spec/hand_analysis.md), budget sweeps: the specification's SNDR row (mod.sndr, 48 dB, measured on a quiet supply; the ripple is its own row, mod.ripple, against the tone's largest spur: ref.bud_ripple) plus 2 dB for what the model does not hold (op-amp and switch distortion, charge injection, the transistor comparators' own delay spread): every block's budget at once must leave the behavioural model above it |
| mod.sndr | modulator | tb_mod_sndr | SNDR of the transistor-level modulator: tone -1 dBFS on the prime bin 19 (1.86 MHz), 1024 points at fs, the SNDR procedure (flow/sndr.inc: sinc^2, resampled at fs, rectangular window, band bins 1..64, nothing excluded) | binding | >= | 48 | dB | tt ss ff | sch rcx | 48 | specification, use case 2, binding rows. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 10 and 12: every block's budget at once leaves the behavioural model above it (ref.bud_all) |
| mod.idd | modulator | tb_mod_sndr | analog supply current: the average VDD current of the whole modulator over the SNDR run (op-amp, comparators, switches, clock generator, bias) | binding | <= | 3 | mA | tt ss ff | sch rcx | 3 | specification, use case 2, binding rows. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 8: the blocks' currents are budgeted to 2.85 mA (each block's .idd row) |
| mod.ripple | modulator | tb_mod_ripple | 10 mV VDD ripple near 1 MHz (coherent, bin 11: 1.07 MHz) with the -1 dBFS tone on bin 19: the tone's power less that of the largest in-band spur the ripple causes, the SNDR procedure | binding | >= | 40 | dB | tt ss ff | sch rcx | 40 | specification, use case 2, binding rows: the tile's digital logic shares the supply. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 1: with the rails as the DAC's references 10 mV of ripple lands at -51 dBc (sweep ref.bud_ripple); the op-amp's and the bias cell's PSRR rows keep their shares under it |
| mod.area | modulator | tb_mod_area | area of the modulator's layout (bounding box of the top cell) | binding | <= | 0.25 | mm2 | tt | rcx | 0.25 | specification, use case 2, binding rows (measured on the layout; one line). Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 8: the blocks' areas are budgeted to 0.098 mm2 (each block's .area row), the rest for the top level |
| mod.fs_spur | modulator | tb_mod_mc | largest spur at a multiple of fs (1..7 fs in the K fs bit stream's spectrum: path mismatch repeats every Ts), worst over 20 fixed-seed Monte Carlo samples (mismatch section, setseed 1) | stretch | <= | -50 | dBFS | tt | sch | -50 | specification, use case 2, stretch rows (20 fixed-seed Monte Carlo runs). Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 4.2 (expected to miss: comparator offsets of 6.7 mV sigma give spurs near -33.5 dBFS; -50 dBFS needs 1 mV) |
| mod.early_gain | modulator | tb_mod_early | SNDR with the comparators clocked one phase early less the SNDR with the nominal assignment, transistor modulator, as mod.sndr | binding | >= | 1 | dB | tt ss ff | sch rcx | 0 | specification, use case 3, Accept: the bench shows the early-phase assignment beating the nominal one on SNDR (specified 0: early beats nominal; the specification does not call this row stretch, so it binds). 1 dB: more than a single record's 1 dB scatter. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 4.1 and 12: kept as written; the design runs the nominal assignment with the comparator's delay within Ts/2K, where the behavioural model with the op-amp the analysis gives has nominal ahead of early (ref.early_gain's full form: early wins only at some points near the top of the regime), so this row is expected to stay unmet |
| opamp.gain | opamp | tb_opamp_ac | DC gain of the integrator op-amp's differential loop, in the integrator's own feedback configuration and load | binding | >= | 40 | dB | tt ss ff | sch rcx | 40 | specification, use case 2, binding rows. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 3.2: the integrator leaks g/A of its state per slice, and a 1 dB loss needs A < 24.8 dB at g = 1/4; 40 dB leaves 15 dB (sweep ref.bud_gain) |
| opamp.ugf | opamp | tb_opamp_ac | unity-gain frequency of the op-amp's differential loop, same configuration | stretch | >= | 600 | MHz | tt ss ff | sch rcx | 300 | specification, use case 2, stretch rows. Tightened by the hand analysis (spec/hand_analysis.md), Sec. 3.4, by the factor of 2 the specification allows: the settling per slice (tau <= T1/10) needs a loop crossover of 1.27 GHz, which the binding row opamp.settle holds |
| opamp.pm | opamp | tb_opamp_ac | phase margin of the op-amp's differential loop, in the integrator's feedback configuration and load (beta = cf/(cf + 4 cs + cp) = 0.447, effective load 0.457 pF) | binding | >= | 60 | deg | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.4: at 60 deg the loop overshoots by about 9 % and settles about as a single pole at the same crossover, so the 4 time constants of the settling budget hold |
| opamp.settle | opamp | tb_opamp_settle | time from the DAC's switch closing until the differential output stays within 1 % of its final value, for the largest one-slice charge step (0.9 V differential at the output), K/2 paths on the virtual ground and the integrator's load | binding | <= | 0.625 | ns | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.4 and 3.5: nominal assignment with the comparator's delay within Ts/2K leaves the op-amp T1 - Ts/2K = 0.625 ns before the next comparator samples; the budget tau <= T1/10 = 125 ps (a residual of e^-5 = 0.67 %, sweep ref.bud_tau) settles to 1 % in 0.58 ns, slewing included (opamp.slew) |
| opamp.slew | opamp | tb_opamp_settle | differential slew rate of the output for the largest one-slice charge step (0.9 V differential), K/2 paths on the virtual ground and the integrator's load, the smaller of rising and falling | binding | >= | 4 | V/ns | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.5: the model loses 1 dB of SNDR near 2.9 V/ns (sweep ref.bud_slew); 4 V/ns differential is 2 V/ns per side, 0.9 mA into 0.457 pF while slewing, which asks for a slew-enhanced output |
| opamp.swing | opamp | tb_opamp_swing | differential output swing (peak) at which the op-amp's DC gain has fallen by 6 dB, output common mode at vcm | binding | >= | 0.9 | V | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.1: the integrator state stays within g (VDD + \|x\|) = 0.9 V peak differential at full scale with g = 1/4 (the reference reads 0.877 V at -1 dBFS: ref.vint_swing) |
| opamp.cm_err | opamp | tb_opamp_cmfb | \|output common mode - vcm\|, static and at the comparators' sampling instants while the paths switch | binding | <= | 30 | mV | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.1 and 3.8: with the vcm reference's 20 mV (bias.vcm_err) it keeps the comparators' input common mode in 0.85-0.95 V |
| opamp.cmfb_pm | opamp | tb_opamp_cmfb | phase margin of the common-mode feedback loop, the loop broken by a loop-gain method (Middlebrook or Tian), not a step alone | binding | >= | 45 | deg | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.8 |
| opamp.cmfb_ugf | opamp | tb_opamp_cmfb | unity-gain frequency of the common-mode feedback loop | binding | >= | 100 | MHz | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.8: a tenth of the differential loop's crossover; the common-mode disturbances come once per slice or slower |
| opamp.noise | opamp | tb_opamp_noise | the op-amp's input-referred noise sampled onto a path's capacitor at the end of the integrating phase, rms, differential | binding | <= | 0.6 | mV | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.7: the size of the kT/C term (0.56 mV at cs = 53 fF); the 1 dB point is 6.4 mV (sweep ref.bud_ktc) |
| opamp.psrr | opamp | tb_opamp_psrr | supply rejection at 1 MHz, referred to the op-amp's differential input | binding | >= | 20 | dB | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.9: keeps the op-amp's share of 10 mV of ripple 10 dB under the rail references' -51 dBc (mod.ripple) |
| opamp.offset | opamp | tb_opamp_mc | input-referred offset \|mean\| + 3 sigma, 20 Monte Carlo samples (mismatch section of the corner, setseed 1) | binding | <= | 10 | mV | tt | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.10: keeps the integrator's centre inside the swing of Sec. 3.1 |
| opamp.idd | opamp | tb_opamp_ac | supply current of the op-amp with its CMFB | binding | <= | 1.3 | mA | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.4 and 8: 8.2 mS per side at gm/Id = 15 S/A, within the 3 mA budget |
| opamp.area | opamp | tb_opamp_area | area of the op-amp's layout (bounding box, guard ring included) | binding | <= | 0.02 | mm2 | tt | rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 8 |
| bsw.ron_spread | bootswitch | tb_bootswitch_ron | on-resistance spread over the input range, (max - min) / min | stretch | <= | 20 | % | tt ss ff | sch rcx | 20 | specification, use case 5, stretch rows. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 6: a 20 % spread of a 60 ps tracking time constant modulates the sampled tone's phase by 1.5e-4 rad, about -76 dBc |
| bsw.thd | bootswitch | tb_bootswitch_thd | track-mode THD at 2 MHz (coherent tone) | stretch | <= | -60 | dBc | tt ss ff | sch rcx | -60 | specification, use case 5, stretch rows. Confirmed by the hand analysis (spec/hand_analysis.md), Sec. 6 (16 dB below the spread's -76 dBc) |
| bsw.ron | bootswitch | tb_bootswitch_ron | on-resistance of the bootstrapped switch, largest over the input range (0.1 .. 1.7 V per side at -1 dBFS) | binding | <= | 1000 | ohm | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 6: 19 time constants of cs = 53 fF plus 10 fF in the 1.15 ns sampling phase |
| bsw.oxide | bootswitch | tb_bootswitch_oxide | largest \|Vgs\|, \|Vgd\| or \|Vds\| of any device of the switch over a period, input at -1 dBFS | binding | <= | 1.98 | V | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 6: the 1.8 V devices' rating plus 10 %; a bootstrapped gate rides VDD above the input |
| bsw.idd | bootswitch | tb_bootswitch_ron | supply current of the 16 bootstrapped switches at 100 MHz (one switch's current x 16) | binding | <= | 0.15 | mA | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 6 and 8 |
| bsw.area | bootswitch | tb_bootswitch_area | area of the 16 switches' layouts (one switch's bounding box x 16) | binding | <= | 0.01 | mm2 | tt | rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 8 |
| clkgen.width | clkgen | tb_clkgen_phases | width of each path's sampling phase at the 50 % points, smallest over the paths | binding | >= | 1.15 | ns | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 5: one slice (1.25 ns) less two non-overlap gaps; the sampling settles 19 time constants in it (Sec. 6) |
| clkgen.gap | clkgen | tb_clkgen_phases | non-overlap gap at the 50 % points between the phases that must not overlap (a path's sampling and integrating phases, the bottom-plate phase and the sampling phase's end), smallest over all edges | binding | >= | 25 | ps | tt ss ff sf fs | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 5 and 9: an overlap shorts the input to the DAC or the virtual ground to ground; N pull-downs against P pull-ups set where two phases cross, so the mixed corners sf and fs are printed too |
| clkgen.skew | clkgen | tb_clkgen_phases | largest deviation of any path's phase edges (50 %) from their ideal positions k Ts/K, over all paths and phases | binding | <= | 50 | ps | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 5: one path's skew costs the op-amp settling time (the model loses 1 dB near 118 ps, sweep ref.bud_skew); Saxena et al., KD1S modulator, Sec. V: Ts/4 of skew in two paths cost the test chip 28 dB |
| clkgen.edge | clkgen | tb_clkgen_phases | 10-90 % edge time of every phase on its load (about 100 fF per line), largest | binding | <= | 60 | ps | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 5: the comparator's delay is counted from the 50 % point, and slow edges eat the gap |
| clkgen.order | clkgen | tb_clkgen_phases | phase edges out of turn over 4 periods (every path's edges in slice order) | binding | <= | 0 | errors | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 5: two paths out of order cost the test chip of Saxena et al., KD1S modulator, Sec. V, 28 dB |
| clkgen.startup | clkgen | tb_clkgen_startup | input clock cycles to the legal phase sequence from random initial states (20 fixed seeds), largest | binding | <= | 16 | cycles | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 5 |
| clkgen.idd | clkgen | tb_clkgen_phases | supply current of the clock generator with its phases' loads | binding | <= | 0.65 | mA | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 5 and 8: 8 paths x 4 phase lines x 100 fF x 1.8 V x 100 MHz, plus the master's divider |
| clkgen.area | clkgen | tb_clkgen_area | area of the clock generator's layout (bounding box) | binding | <= | 0.015 | mm2 | tt | rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 8 |
| pathnet.cap_match | pathnet | tb_pathnet_mc | the paths' sampling-capacitor spread: sigma of each path's cs relative to the mean, 20 Monte Carlo samples (mismatch section, setseed 1) | binding | <= | 0.1 | % | tt | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 2.2: the kit's MIM mismatch gives 0.091 % for the 5 um x 5 um unit; the folded noise's 1 dB point is about 0.43 % (sweep ref.bud_capmis) |
| pathnet.idd | pathnet | tb_pathnet_idd | supply current of the path network (the references' charge into 16 sampling capacitors, the DAC's gate logic) at 100 MHz | binding | <= | 0.2 | mA | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 8 |
| pathnet.area | pathnet | tb_pathnet_area | area of the path network's layout (capacitor array with dummies, switches, DAC logic) | binding | <= | 0.02 | mm2 | tt | rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 8 |
| bias.accuracy | bias | tb_bias_dc | the op-amp's bias current against its nominal, largest deviation over the corners | binding | <= | 10 | % | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 7: a current 10 % low slows the op-amp's settling by 5-10 %, which its settling row's margin absorbs |
| bias.vcm_err | bias | tb_bias_dc | \|vcm - 0.9 V\| (the op-amp's output common-mode reference) | binding | <= | 20 | mV | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 3.1 and 7: with the CMFB's 30 mV (opamp.cm_err) it keeps the comparators' window 0.85-0.95 V |
| bias.startup | bias | tb_bias_startup | time from VDD reaching 1.71 V until every output is within 1 % of its final value, supply ramps of 1 us and 100 us, largest | binding | <= | 10 | us | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 7: a self-biased reference has a zero-current state it must always leave |
| bias.psrr | bias | tb_bias_psrr | supply rejection of the op-amp's bias current and of vcm at 1 MHz, the smaller | binding | >= | 20 | dB | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 7: vcm's ripple is common mode and the current's ripple moves the op-amp's tau, not the charge |
| bias.idd | bias | tb_bias_dc | supply current of the bias cell | binding | <= | 0.15 | mA | tt ss ff | sch rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 8 |
| bias.area | bias | tb_bias_area | area of the bias cell's layout | binding | <= | 0.025 | mm2 | tt | rcx | - | the hand analysis (spec/hand_analysis.md), Sec. 8 |

## Conditions

Every corner a row names. `device` is the section of the kit's `sky130.lib.spice` (its `_mm` twin
where a bench needs mismatch), `rc` the Magic extraction style `ngspice(<rc>)` of the R+C view
(`nom` = `ngspice()`), `views` the views the corner is measured on. Roles: `signoff` lines gate
binding rows; `stretch` lines (PVT beyond the specification's corners) and `rcref` lines (a signoff corner's
devices with nominal wiring, to show what its own RC corner costs) are printed and gate nothing.
`tier` says who runs the corner: `ci` corners run in CI (`make test`, in the short form of each
bench) and in `make`; `full` corners in `make` alone, whose report (`spec/signoff.md`) CI holds to
the current inputs and to its own figures. Every signoff corner is `ci` (the checker stops
otherwise): CI gates every binding line, at typical and the two extreme corners, each with its own
RC extraction, on both views.

| corner | device | rc | temp | vdd | views | role | tier | reason |
|--------|--------|----|------|-----|-------|------|------|--------|
| tt | tt | nom | 27 | 1.8 | sch rcx | signoff | ci | typical devices with nominal wiring |
| ss | ss | hrhc | 27 | 1.8 | sch rcx | signoff | ci | slow devices with the most wiring R and C: slow pairs with slow, the longest decision |
| ff | ff | lrlc | 27 | 1.8 | sch rcx | signoff | ci | fast devices with the least wiring R and C: fast pairs with fast, the sharpest edges and kickback |
| ss_125C_1v71 | ss | hrhc | 125 | 1.71 | sch rcx | stretch | full | hot and 5 % low supply: the slowest a part on the shuttle sees |
| ff_n40C_1v89 | ff | lrlc | -40 | 1.89 | sch rcx | stretch | full | cold and 5 % high supply: the fastest, the most crowbar and kickback current |
| ss_n40C_1v71 | ss | hrhc | -40 | 1.71 | sch rcx | stretch | full | cold and 5 % low supply with slow devices and the most wiring R and C: the input pair and the hold-latch overwrite at their weakest (the comparator before its two-row rework wrote no decision here at -40 C); where a lost decision is likeliest |
| fs_n40C_1v71 | fs | hrhc | -40 | 1.71 | sch rcx | stretch | full | as ss_n40C_1v71 with fast NMOS and slow PMOS (the same loss was seen there before the rework): slow PMOS pull-ups in the latch and in the inverters that drive the hold-latch overwrite; hrhc because a lost decision is a race against the clock, and the most wiring R and C makes it slowest |
| ss_125C_1v89 | ss | hrhc | 125 | 1.89 | sch rcx | stretch | full | hot and 5 % high supply: the most supply current of ss, tt, ff at 125 C and -40 C with 1.89 V on the R+C view (slowest regeneration, so the longest crowbar current, plus the most wiring C and the highest swing) |
| ss_rcnom | ss | nom | 27 | 1.8 | rcx | rcref | full | ss with nominal wiring: the shift the hrhc extraction causes at ss |
| ff_rcnom | ff | nom | 27 | 1.8 | rcx | rcref | full | ff with nominal wiring: the shift the lrlc extraction causes at ff |
| sf | sf | nom | 27 | 1.8 | sch rcx | stretch | full | slow NMOS, fast PMOS, nominal wiring: the hand analysis (spec/hand_analysis.md, Sec. 9) prints the rows that depend on the N/P balance here (a latch's crowbar current and threshold, where two clock phases cross) |
| fs | fs | nom | 27 | 1.8 | sch rcx | stretch | full | fast NMOS, slow PMOS, nominal wiring: as sf, the other way round |
| behav | - | - | 27 | 1.8 | behav | signoff | ci | the behavioural reference: no device section and no wiring; ngspice's 27 C; the model takes its DAC reference (full scale) and its phases' swing from vsup |

## Benches

The stimulus conditions of every bench, as the bench itself reports them (`COND` lines): clock
period and high time at 50 % of the clock swing (which must equal VDD), and the load on each
output. `-` where a bench has no clock or load. `short` names the bench's short form, which CI
runs at the `ci` corners in its place: `name=value` pairs that `flow/sim.sh` sets as ngspice
variables (`.spiceinit`), which the bench reads (fewer Monte Carlo samples of the same seed, the
points of a sweep the row takes) and reports (`COND name value`); `-`: the short form is the bench
itself. A short form measures the same row against the same limit; `make` runs both forms at the
`ci` corners, and its report gives each.

| bench | tclk | thigh | cload | vcm | rsrc | csrc | unit | short | note |
|-------|------|-------|-------|-----|------|------|------|-------|------|
| tb_comparator_tres | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | the path's phase: 100 MHz, one slice high (Ts/K); the integrator's common-mode window; the modulator's input timing (spec/hand_analysis.md, Sec. 4.4): each decision's last step 0.625 ns before its rising edge (50 %), within 50 ps, 0.9 V differential from the side opposite to the decision, the input quiet until 0.625 ns after the edge, then 0.9 V against the decision within 50 ps (its own charge) and at most 0.9 V a slice after it (the threshold steps leave the own charge out: their input held to 1.875 ns after the edge) |
| tb_comparator_idd | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | - | clock and load as tres; the modulator's input timing as tres, the history's sign the toggle's (the threshold steps as tres) |
| tb_comparator_offset | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | mc_n=10 | clock and load as tres; a slow ramp, not the modulator's timing (datasheet: why); short form: the first 10 of the same 20 Monte Carlo samples (setseed 1); the first 5 read 20.84 mV at tt rcx against 14.05 mV for the 20 (full sign-off of the comparator with its drain nodes reset, on R+C netlists that counted each net's coupling twice): five samples no longer judged the row as the full form does; ten read 17.07 mV (17.61 against 14.29 mV with it counted once) |
| tb_comparator_tres_xc | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | as tres, the same input timing |
| tb_comparator_lost | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | as tres, the same input timing |
| tb_comparator_lost_xc | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | as tres, the same input timing |
| tb_comparator_idd_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | - | as tb_comparator_idd |
| tb_comparator_offset_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | mc_n=10 | as tb_comparator_offset (a DC-held input, changed 6 ns before the edge); short form as tb_comparator_offset |
| tb_comparator_kick | 10 | 1.25 | 10 | 0.9 | 1000 | 500 | ns ns fF V ohm fF | - | clock and load as tres, on the integrator stand-in: 1 kOhm from the ideal source, 0.5 pF to ground, per input; a quiet source (changed 6 ns before the edge), not the modulator's timing (datasheet: why) |
| tb_comparator_kick_xc | 10 | 1.25 | 10 | 0.9 | 1000 | 500 | ns ns fF V ohm fF | - | as kick |
| tb_ref_snr | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | the reference's path period (fs = 100 MHz) and its comparator clock's high time (50 % duty: the model's comparator acts on the rising edge only); no load, an ideal differential-mode source |
| tb_ref_snr_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_ref_delay | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_ndelay=2 | as tb_ref_snr; short form: the delays Ts/2K and 4.9 ns (just inside Ts/2) alone (the two the row takes, the same records), the sweep's other points and its two tie points in the full form only |
| tb_ref_delay_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_ndelay=2 | as tb_ref_snr; short form as tb_ref_delay |
| tb_ref_early | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_ntcomp=1 | as tb_ref_snr; short form: the row's delay 0.95 Ts/K on the row's bins 17, 19, 23 alone, early and nominal (the same records), the sweep over Ts/2K < Tcomp <= Ts/K (13 delays) and the bins 29, 31, 37 in the full form only |
| tb_ref_early_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_ntcomp=1 | as tb_ref_snr; short form as tb_ref_early |
| tb_ref_k16 | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_ref_k16_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_ref_vint | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr (one record, bin 19) |
| tb_ref_vint_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_vint |
| tb_ref_budget_gain | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 60, 40 and 14 dB (the same records as the full form's) |
| tb_ref_budget_gain_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_gain |
| tb_ref_budget_tau | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 10, 125 and 312.5 ps (the same records as the full form's): one bin judges both rows as the full form does (at 125 ps each bin alone loses at most 0.70 dB, bin 19 -0.12 dB; at 312.5 ps bin 19 loses 9.5 dB) |
| tb_ref_budget_tau_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_tau |
| tb_ref_budget_slew | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_npts=3 | as tb_ref_snr; short form: the points none, 4 and 2 V/ns, each still the mean of the three bins (the same records as the full form's): at 4 V/ns single bins scatter by 3 dB about the mean (-0.38 dB: bin 17 -2.10, bin 19 +1.03, bin 23 -0.08 dB), so bin 19 alone would fail the row the full form passes |
| tb_ref_budget_slew_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_npts=3 | as tb_ref_snr; short form as tb_ref_budget_slew |
| tb_ref_budget_offset | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 0, 6.7 and 100 mV (the same records as the full form's) |
| tb_ref_budget_offset_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_offset |
| tb_ref_budget_hys | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 0, 5 and 200 mV (the same records as the full form's) |
| tb_ref_budget_hys_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_hys |
| tb_ref_budget_mem | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 0, 3 and 30 % (the same records as the full form's) |
| tb_ref_budget_mem_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_mem |
| tb_ref_budget_capmis | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 0, 0.1 and 2 % (the same records as the full form's) |
| tb_ref_budget_capmis_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_capmis |
| tb_ref_budget_skew | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 0, 50 and 400 ps (the same records as the full form's) |
| tb_ref_budget_skew_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_skew |
| tb_ref_budget_ktc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 0, 0.6 and 20 mV (the same records as the full form's) |
| tb_ref_budget_ktc_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_ktc |
| tb_ref_budget_ripple | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points 0, 10 and 50 mV (the same records as the full form's) |
| tb_ref_budget_ripple_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_ripple |
| tb_ref_budget_all | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form: bin 19 alone, the points zero and all (the row's; the same records as the full form's), without the full form's INFO point with the ripple |
| tb_ref_budget_all_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_nbin=1 | as tb_ref_snr; short form as tb_ref_budget_all |
| tb_mod_sndr | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built: the modulator's sign-off sets its conditions |
| tb_mod_ripple | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_mod_area | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built (a layout measurement) |
| tb_mod_mc | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_mod_early | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_ac | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bootswitch_ron | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bootswitch_thd | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_settle | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_swing | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_cmfb | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_noise | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_psrr | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_mc | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_area | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built (a layout measurement) |
| tb_bootswitch_oxide | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bootswitch_area | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built (a layout measurement) |
| tb_clkgen_phases | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_clkgen_startup | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_clkgen_area | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built (a layout measurement) |
| tb_pathnet_mc | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_pathnet_idd | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_pathnet_area | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built (a layout measurement) |
| tb_bias_dc | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bias_startup | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bias_psrr | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bias_area | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built (a layout measurement) |

## Cross-checks

Each reported figure measured a second, independent way (another bench, another method), at the
corners and views listed. A line passes when |second - first| <= tol x |first|, plus the absolute
floor `+ <floor> <unit>` where `tol` gives one (in the row's unit, for a figure that is zero by
design on some view: a fraction of zero allows nothing); `catches` says which errors of the first
bench that tolerance would expose.

| row | xbench | corners | views | tol | catches |
|-----|--------|---------|-------|-----|---------|
| comp.tres | tb_comparator_tres_xc | tt | sch rcx | 0.1 | a factor of 2 either way (48 % or 107 % off); the clock's falling edge taken for its rising (1.25 ns off: 122-310 % at tt); a decision wrong or not held in one bench only (it reads the whole period, 10 ns, against a resolution time); the best common mode reported for the worst (Vcm 0.95 V reads 15 % (sch) and 19 % (rcx) below 0.85 V at tt); not the better polarity reported for the worse, which differ by < 0.5 % at tt. Measured: the second bench reads 3.5 % (sch) and 3.0 % (rcx) higher by construction (both outputs within 5 % of their rails; it was 3.6-3.9 % at Vcm 0.9 V alone), worst Vcm 0.85 V in both; the two thresholds agree within 0.04 mV at every Vcm (all this with the input changed 6 ns before the edge, on the comparator before its drain nodes dn/dp were reset). With the modulator's input timing (the last step 0.625 ns before the edge, the own charge 0.625 ns after it): before that reset both read the whole period (10 ns) at tt, sch and rcx, every measured decision wrong (commit 28b30ad); with it, 0.3217 and 0.3315 ns on sch, 0.6837 and 0.7036 ns on rcx at tt (3.0 % and 2.9 %, full sign-off) |
| comp.lost | tb_comparator_lost_xc | tt | sch rcx | 0.25 | a count of the written decisions reported for the lost ones (30 for 0); a factor of 2 either way (100 % or 50 % off; against a first count of 0 any other count fails): both run 10 decisions per Vcm, 8 of 1 mV, and agree where decisions are lost (measured with the input changed 6 and 2.5 ns before the edge: 4 and 4 at fs_n40C_1v71 rcx, 15 and 15 on the planted weak-overwrite fault, 0 and 0 at tt; with the modulator's input timing, which both now use: 30 and 30 at tt sch, 24 and 24 at tt rcx on the comparator before its drain nodes dn/dp were reset, commit 28b30ad; 0 and 0 at tt sch and rcx with the reset, full sign-off); not a first bench that can never see a loss: on the planted fault with every overwrite device weak (cells/comparator/faults.md) both read 15 of 30 at tt sch |
| comp.idd | tb_comparator_idd_xc | tt | sch rcx | 0.02 | a factor of 2; a sign slip (negative current: 200 % off); an input that stops toggling (-22 % sch, -28 % rcx at tt with the modulator's input history, -38 % on the quiet input before it; measured on the comparator before its drain nodes dn/dp were reset, commit 28b30ad); a window holding only the static current; each bench finds the threshold itself with the history (ramp, bisection), and the two agree within 0.2 % at tt, sch and rcx (full sign-off). Not caught on the comparator of commit 28b30ad, not measured since the reset: the +/-10 mV current reported for the +/-1 mV one (its memory decided both: +0.5 % sch, +0.8 % rcx at tt; -3.5 % and -5 % on the quiet input) |
| comp.kick | tb_comparator_kick_xc | tt | sch rcx | 0.1 | a factor of 2 (50 % or 100 % off); one input's single-ended kick reported for the differential (+102 % sch, +80 % rcx at tt); the residual at the next path's edge alone (-99.9 % sch, -98 % rcx); a source step counted as kickback (the first bench measures against a replica of the network without a comparator, the second from the comparator's own pin current); not the comparator's own slice included, nor the next path's slice alone: on this design the largest kick lies in the next path's slice (the two peaks agree within 0.2 %) |
| comp.kickvth | tb_comparator_kick_xc | tt | sch rcx | 0.1 + 0.1 mV | a factor of 2 at tt rcx (0.9 mV: 0.45 off against 0.19 allowed); both DUTs on the same source (0 against 0.9). On sch the shift is 0 by symmetry in both benches, where a relative tolerance means nothing: the 0.1 mV floor covers the ramp's resolution of a difference of two thresholds (0.05 mV) and the bisection's (0.01 mV) |
| comp.offset | tb_comparator_offset_xc | tt | sch rcx | 0.1 | a factor of 2; sigma or 2 sigma reported for 3 sigma (-60 %, -30 %); not a one-direction ramp error here (-4 to +8 %: with the input changed 6 ns before the edge, as both benches change it, this comparator has < 0.2 mV of memory, shown per sample by the second bench's updown_mV; the modulator's last step 0.625 ns before the edge left +/-24.7-25.9 mV at tt before the drain nodes dn/dp were reset, commit 28b30ad, which cancelled in the mean of the two directions to 0.1 mV; with the reset it leaves at most 0.70 mV: the memory INFO lines of the full sign-off); the two draw the same Monte Carlo samples and agreed within 0.5 mV per sample |
| ref.snr_k8 | tb_ref_snr_xc | behav | behav | 0 + 1 dB | the second computation of the same bits (the K fs stream read on a slice grid, a moving K-sum, a K x 1024-point spectrum: flow/sndr_movsum.inc), which shares no code with the first: a factor of 2 in the noise (3 dB); the bare path sum (sinc, about 40 dB) in the procedure; one path read from the wrong period (e.g. read before it decided) or the paths summed out of order by the per-period read (ref_read.inc), which the slice-grid read does not share. The tolerance holds the reported figures, means of three records: single records differ by up to 1.14 dB (bin 19: sinc^2 folds in some noise from near fs, which a tonal 1-bit loop puts in tones), their means by 0.02 to 0.9 dB (datasheet) |
| ref.snr_k8_max | tb_ref_snr_xc | behav | behav | 0 + 1 dB | as ref.snr_k8 |
| ref.k8_minus_k4 | tb_ref_snr_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, for both K; a K=4 record read as K=8 (or the reverse) by either computation |
| ref.k8_minus_k4_max | tb_ref_snr_xc | behav | behav | 0 + 1 dB | as ref.k8_minus_k4 |
| ref.delay_drop | tb_ref_delay_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every delay of the sweep; a read that follows the nominal decision times when the delay moved them (each computation derives its read times from the delay on its own grid) |
| ref.early_gain | tb_ref_early_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, on SNDR; an early record read at the nominal times (a slice off); the sense of the difference: the cross-check takes early and nominal from the records themselves, not from the bench's case labels (the phase of path 0's comparator clock, its first rising 50 % point in the saved data modulo Ts: 0 T1 early, 1 T1 nominal; ref_cases.inc rc_phase), reads each record at the times of that assignment and gives no figure for a record whose phase is neither; a case list whose order and labels disagree (cea swapped in a copy of the short form) reads +0.80 dB in the bench and -0.60 dB here, 1.40 dB apart (test ref_early_xc_catches_swapped_sense): at 0.95 Ts/K and tau = T1/10 nominal wins by only 0.80 dB, so the catch holds with 0.40 dB to spare |
| ref.snr_k16 | tb_ref_k16_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, for K = 16 (16 x 1024 points in the second computation) |
| ref.vint_swing | tb_ref_vint_xc | behav | behav | 0.15 | a factor of 2 either way (50 % or 100 % off); the swing of the ungated DAC (2.1 V, +140 %) or of the ideal model's integrator gain 1/2 (twice); not the step taken for the state: the second reading takes the samples at the comparators' instants and half a slice later, the first the waveform's largest value, which lies between them by the settling tail (measured at tau = T1/10: 0.844 V against 0.877 V, -3.8 %) |
| ref.bud_gain | tb_ref_budget_gain_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_gain_stress | tb_ref_budget_gain_xc | behav | behav | 0 + 1 dB | as ref.bud_gain |
| ref.bud_tau | tb_ref_budget_tau_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_tau_stress | tb_ref_budget_tau_xc | behav | behav | 0 + 1 dB | as ref.bud_tau |
| ref.bud_slew | tb_ref_budget_slew_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_slew_stress | tb_ref_budget_slew_xc | behav | behav | 0 + 1 dB | as ref.bud_slew |
| ref.bud_offset | tb_ref_budget_offset_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_offset_stress | tb_ref_budget_offset_xc | behav | behav | 0 + 1 dB | as ref.bud_offset |
| ref.bud_hys | tb_ref_budget_hys_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_hys_stress | tb_ref_budget_hys_xc | behav | behav | 0 + 1 dB | as ref.bud_hys |
| ref.bud_mem | tb_ref_budget_mem_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_mem_stress | tb_ref_budget_mem_xc | behav | behav | 0 + 1 dB | as ref.bud_mem |
| ref.bud_capmis | tb_ref_budget_capmis_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_capmis_stress | tb_ref_budget_capmis_xc | behav | behav | 0 + 1 dB | as ref.bud_capmis |
| ref.bud_skew | tb_ref_budget_skew_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_skew_stress | tb_ref_budget_skew_xc | behav | behav | 0 + 1 dB | as ref.bud_skew |
| ref.bud_ktc | tb_ref_budget_ktc_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every point of the sweep, on the SNDR loss (a difference of two SNDRs, each computed the second way from the same records): a point read with another point's record or against another zero point |
| ref.bud_ktc_stress | tb_ref_budget_ktc_xc | behav | behav | 0 + 1 dB | as ref.bud_ktc |
| ref.bud_ripple | tb_ref_budget_ripple_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, on the tone over the largest spur (flow/sndr_movsum.inc ms_sfdr: the band's bins with the tone's zeroed, their largest): a spur read at a wrong bin or the tone taken for the spur (0 dB), a ripple off its coherent bin (its power spread over several bins) |
| ref.bud_ripple_stress | tb_ref_budget_ripple_xc | behav | behav | 0 + 1 dB | as ref.bud_ripple |
| ref.bud_all | tb_ref_budget_all_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, on the SNDR with every non-ideality on (the second computation of the same records) |
