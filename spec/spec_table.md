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
| comp.tres | comparator | tb_comparator_tres | clk edge (50 %) to held \|outp-outn\| = 0.9 VDD; 1 mV overdrive beyond the threshold measured at that Vcm, at Vcm 0.85, 0.9 and 0.95 V, 10 fF per output, worst over Vcm and polarity, each after the opposite decision | binding | <= | 1.25 | ns | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71 fs_n40C_1v71 ss_rcnom ff_rcnom | sch rcx | 1.25 | specification, use case 2, binding rows: the comparator resolves 1 mV of overdrive in Ts/K; a path's decision must be held before the next time slice (Ts/K = 10 ns / 8) uses it as feedback. Vcm window 0.85-0.95 V: the integrator's output common mode 0.9 V +/- 50 mV, assumed until the hand analysis of the first milestone sets the op-amp's output common-mode range (the op-amp and its CMFB do not exist yet) |
| comp.lost | comparator | tb_comparator_lost | decisions lost: held \|outp-outn\| not beyond 0.9 VDD with the input's sign at the end of the period; 10 decisions at each Vcm 0.85, 0.9, 0.95 V: threshold -50 +1 -1 +1 -1 +50 -1 +1 -1 +1 mV, every 1 mV one after the opposite decision, 10 fF per output | binding | <= | 0 | decisions | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71 fs_n40C_1v71 | sch rcx | - | a 1 mV input following the opposite decision must be written, never a held stale value; a lost decision feeds the previous, opposite bit back for a whole period, a full-scale error the loop takes for signal, so none may be lost (zero). Same Vcm window as comp.tres |
| comp.idd | comparator | tb_comparator_idd | average VDD current, 100 MHz clock, decision toggling every cycle at +/-1 mV about the netlist's own threshold (the latch lingers near metastability, the longest crowbar current; +/-10 mV printed beside it), 10 fF per output | binding | <= | 50 | uA | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_125C_1v89 ss_rcnom ff_rcnom | sch rcx | - | budget: 8 comparators take at most 0.4 mA of the 3 mA analog supply (clock drive is counted in the phase generator) |
| comp.kick | comparator | tb_comparator_kick | differential kickback on a source of the integrator's output impedance (until the op-amp exists: each input through 1 kOhm from an ideal source, 0.5 pF from the input to ground): the largest \|(v(inp)-v(inn)) - the same network's without a comparator\| over the other paths' slices (this clock's rising edge + Ts/K to its next rising edge), the worse decision, at 1 mV overdrive about the comparator's own threshold on that source, each decision after the opposite one, Vcm 0.9 V, 10 fF per output | binding | <= | 10 | mV | tt ss ff | sch rcx | - | budget: all eight comparators sample the one integrator output, each in its own slice, so the kickback lands on later paths' quantizer inputs as an error tied to this path's decision, wherever it falls outside this comparator's own slice (a slow reset only moves it to a later path); the loop shapes it like the quantization error, which spans the integrator's swing (1 V differential, the comp.offset row's figure): at 1 % of that swing (10 mV) it is 29 dB under the quantization error's power (< 0.01 dB of SNR), half the random-offset budget (comp.offset, 2 %). It leaves the delay row alone: a kicked input is just another small input, and that row's 1 mV sits on the threshold, whose shift on this source comp.kickvth bounds. The transistor modulator's SNDR row is the final judge |
| comp.kickvth | comparator | tb_comparator_kick | systematic threshold shift the source impedance causes: \|threshold on the 1 kOhm + 0.5 pF source (as comp.kick) - threshold on the ideal source\|, the same netlist in the same analysis, Vcm 0.9 V, 10 fF per output | binding | <= | 0.5 | mV | tt ss ff | sch rcx | - | budget: the delay row applies its 1 mV overdrive about the threshold on an ideal source; on the integrator the threshold sits this far away, so 0.5 mV leaves half the overdrive in the worse polarity. The shift is the same in all 8 paths (a common offset the loop absorbs), but it comes from unequal coupling of clk and the latch to the two inputs, changes with the real op-amp's impedance, and is no part of the random-offset budget (comp.offset) |
| comp.offset | comparator | tb_comparator_offset | input-referred offset \|mean\| + 3 sigma, 20 Monte Carlo samples (mismatch section of the corner, setseed 1) | binding | <= | 20 | mV | tt | sch rcx | - | budget: per-path offsets differ, so they do not cancel in the loop but repeat every Ts and land as tones at multiples of fs (stretch row: <= -50 dBFS); 20 mV is 2 % of the 1 V differential integrator swing planned for the op-amp (to be confirmed by its sign-off) and leaves most of the tone budget to the path capacitors |
| ref.snr_k8 | reference | tb_ref_snr | SNR of the behavioural K=8 modulator (ideal parts, comparator delay 30 ps, nominal phases), mean of three records: tone -1 dBFS on the prime bins 17, 19, 23 (1.66, 1.86, 2.25 MHz), 1024 points at fs each, the SNDR procedure (flow/sndr.inc: path sum applied twice (sinc^2), resampled at fs, rectangular window, band bins 1..64 = 6.25 MHz, harmonics 2..5 excluded) | binding | >= | 56.5 | dB | behav | behav | 56.5 | specification, use case 1, Accept: SNR within 2 dB of 58.5 dB, the Neff = N - 0.566 + 1.5 log2(OSR K) = 9.43 bits for N = 1, OSR K = 64 of Saxena et al., KD1S modulator, Sec. IV.A, eq. (4). -1 dBFS: near full scale, clear of overload (the formula is for a full-scale tone, and a 1-bit loop's SNR falls with the tone's level). Three bins: one record of a tonal 1-bit first-order loop scatters by about 1 dB with bin and phase |
| ref.snr_k8_max | reference | tb_ref_snr | as ref.snr_k8 (the upper side of the same window) | binding | <= | 60.5 | dB | behav | behav | 60.5 | specification, use case 1, Accept: 58.5 dB + 2 dB: an SNR above it would mean the model or the procedure reads noise that is not there (e.g. a band too narrow, a tone spread into the noise bins counted as signal) |
| ref.k8_minus_k4 | reference | tb_ref_snr | SNR of the K=8 modulator less that of the K=4 one at the same fs (100 MHz per path) and band (6.25 MHz): OSR K 64 against 32; both as ref.snr_k8 (ideal, -1 dBFS, mean of bins 17, 19, 23) | binding | >= | 7 | dB | behav | behav | 7 | specification, use case 1, Accept: K=4 against K=8 differs by 9 dB +/- 2, the 1.5 bits per doubling of OSR K of a first-order loop |
| ref.k8_minus_k4_max | reference | tb_ref_snr | as ref.k8_minus_k4 (the upper side of the same window) | binding | <= | 11 | dB | behav | behav | 11 | specification, use case 1, Accept: 9 dB + 2 dB |
| ref.delay_drop | reference | tb_ref_delay | SNR at comparator delay Ts/2K (0.625 ns) less the SNR at Ts/2 (5 ns), K=8, nominal phases, each as ref.snr_k8 (-1 dBFS, mean of bins 17, 19, 23); the sweep Ts/2K, 0.75 Ts/K, Ts/K, 2 Ts/K, Ts/2 is printed. Delay: the comparator clock's 50 % point to its DAC's 50 % point | binding | >= | 12 | dB | behav | behav | 0 | specification, use case 1, Accept: SNR falls as comparator delay grows from Ts/2K to Ts/2 (specified 0: a fall; Saxena et al., KD1S modulator, Sec. IV.D, Fig. 8: 9 bits to 6 bits, about 18 dB). 12 dB: a fall far beyond the 0.5 dB scatter of a three-bin mean, so the model's comparator delay truly breaks the noise-shaping chain |
| ref.early_gain | reference | tb_ref_early | SNDR with every comparator clocked one phase (Ts/K) early less the SNDR with the nominal assignment, both at comparator delay Ts/K (1.25 ns), K=8, -1 dBFS, mean of bins 17, 19, 23, the SNDR procedure (nothing excluded) | binding | >= | 3 | dB | behav | behav | 0 | specification, use case 3, Accept (on the behavioural bench of use case 1): for Ts/2K < Tcomp <= Ts/K each comparator is clocked one phase early so that v_int carries the latest feedback (Saxena et al., KD1S modulator, Sec. IV.C, eq. (5)); judged on SNDR; specified 0: early must beat nominal. 3 dB: six times the scatter of a three-bin mean |
| ref.snr_k16 | reference | tb_ref_k16 | SNR of the behavioural K=16 modulator at the same fs and band (OSR K = 128), ideal comparator, -1 dBFS, one record on bin 19, the SNDR procedure as ref.snr_k8 | stretch | >= | 65.6 | dB | behav | behav | - | specification, phase 2 (K=16 option), here on the behavioural model only. The K=8 rule of use case 1 carried over: the Neff formula at OSR K = 128 (67.6 dB) less 2 dB |
| mod.sndr | modulator | tb_mod_sndr | SNDR of the transistor-level modulator: tone -1 dBFS on the prime bin 19 (1.86 MHz), 1024 points at fs, the SNDR procedure (flow/sndr.inc: sinc^2, resampled at fs, rectangular window, band bins 1..64, nothing excluded) | binding | >= | 48 | dB | tt ss ff | sch rcx | 48 | specification, use case 2, binding rows |
| mod.idd | modulator | tb_mod_sndr | analog supply current: the average VDD current of the whole modulator over the SNDR run (op-amp, comparators, switches, clock generator, bias) | binding | <= | 3 | mA | tt ss ff | sch rcx | 3 | specification, use case 2, binding rows |
| mod.ripple | modulator | tb_mod_ripple | 10 mV VDD ripple near 1 MHz (coherent, bin 11: 1.07 MHz) with the -1 dBFS tone on bin 19: the tone's power less that of the largest in-band spur the ripple causes, the SNDR procedure | binding | >= | 40 | dB | tt ss ff | sch rcx | 40 | specification, use case 2, binding rows: the tile's digital logic shares the supply |
| mod.area | modulator | tb_mod_area | area of the modulator's layout (bounding box of the top cell) | binding | <= | 0.25 | mm2 | tt | rcx | 0.25 | specification, use case 2, binding rows (measured on the layout; one line) |
| mod.fs_spur | modulator | tb_mod_mc | largest spur at a multiple of fs (1..7 fs in the K fs bit stream's spectrum: path mismatch repeats every Ts), worst over 20 fixed-seed Monte Carlo samples (mismatch section, setseed 1) | stretch | <= | -50 | dBFS | tt | sch | -50 | specification, use case 2, stretch rows (20 fixed-seed Monte Carlo runs) |
| mod.early_gain | modulator | tb_mod_early | SNDR with the comparators clocked one phase early less the SNDR with the nominal assignment, transistor modulator, as mod.sndr | binding | >= | 1 | dB | tt ss ff | sch rcx | 0 | specification, use case 3, Accept: the bench shows the early-phase assignment beating the nominal one on SNDR (specified 0: early beats nominal; the specification does not call this row stretch, so it binds). 1 dB: more than a single record's 1 dB scatter |
| opamp.gain | opamp | tb_opamp_ac | DC gain of the integrator op-amp's differential loop, in the integrator's own feedback configuration and load | binding | >= | 40 | dB | tt ss ff | sch rcx | 40 | specification, use case 2, binding rows |
| opamp.ugf | opamp | tb_opamp_ac | unity-gain frequency of the op-amp's differential loop, same configuration | stretch | >= | 300 | MHz | tt ss ff | sch rcx | 300 | specification, use case 2, stretch rows |
| bsw.ron_spread | bootswitch | tb_bootswitch_ron | on-resistance spread over the input range, (max - min) / min | stretch | <= | 20 | % | tt ss ff | sch rcx | 20 | specification, use case 5, stretch rows |
| bsw.thd | bootswitch | tb_bootswitch_thd | track-mode THD at 2 MHz (coherent tone) | stretch | <= | -60 | dBc | tt ss ff | sch rcx | -60 | specification, use case 5, stretch rows |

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
| tb_comparator_tres | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | the path's phase: 100 MHz, one slice high (Ts/K); the integrator's common-mode window |
| tb_comparator_idd | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | - | as tres |
| tb_comparator_offset | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | mc_n=5 | as tres; short form: the first 5 of the same 20 Monte Carlo samples (setseed 1) |
| tb_comparator_tres_xc | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | as tres |
| tb_comparator_lost | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | as tres |
| tb_comparator_lost_xc | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | - | as tres |
| tb_comparator_idd_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | - | as tres |
| tb_comparator_offset_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | mc_n=5 | as tres; short form as tb_comparator_offset |
| tb_comparator_kick | 10 | 1.25 | 10 | 0.9 | 1000 | 500 | ns ns fF V ohm fF | - | as tres, on the integrator stand-in: 1 kOhm from the ideal source, 0.5 pF to ground, per input |
| tb_comparator_kick_xc | 10 | 1.25 | 10 | 0.9 | 1000 | 500 | ns ns fF V ohm fF | - | as kick |
| tb_ref_snr | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | the reference's path period (fs = 100 MHz) and its comparator clock's high time (50 % duty: the model's comparator acts on the rising edge only); no load, an ideal differential-mode source |
| tb_ref_snr_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_ref_delay | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_ndelay=2 | as tb_ref_snr; short form: the delays Ts/2K and Ts/2 alone (the two the row takes, the same records), the sweep's middle points in the full form only |
| tb_ref_delay_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | ref_ndelay=2 | as tb_ref_snr; short form as tb_ref_delay |
| tb_ref_early | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_ref_early_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_ref_k16 | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_ref_k16_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | as tb_ref_snr |
| tb_mod_sndr | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built: the modulator's sign-off sets its conditions |
| tb_mod_ripple | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_mod_area | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built (a layout measurement) |
| tb_mod_mc | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_mod_early | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_opamp_ac | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bootswitch_ron | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |
| tb_bootswitch_thd | - | - | - | - | - | - | ns ns fF V ohm fF | - | not built |

## Cross-checks

Each reported figure measured a second, independent way (another bench, another method), at the
corners and views listed. A line passes when |second - first| <= tol x |first|, plus the absolute
floor `+ <floor> <unit>` where `tol` gives one (in the row's unit, for a figure that is zero by
design on some view: a fraction of zero allows nothing); `catches` says which errors of the first
bench that tolerance would expose.

| row | xbench | corners | views | tol | catches |
|-----|--------|---------|-------|-----|---------|
| comp.tres | tb_comparator_tres_xc | tt | sch rcx | 0.1 | a factor of 2 either way (48 % or 107 % off); the clock's falling edge taken for its rising (1.25 ns off: 122-310 % at tt); a wrong decision in either bench prints no figure; the best common mode reported for the worst (Vcm 0.95 V reads 15 % (sch) and 19 % (rcx) below 0.85 V at tt); not the better polarity reported for the worse, which differ by < 0.5 % at tt. Measured: the second bench reads 3.5 % (sch) and 3.0 % (rcx) higher by construction (both outputs within 5 % of their rails; it was 3.6-3.9 % at Vcm 0.9 V alone), worst Vcm 0.85 V in both; the two thresholds agree within 0.04 mV at every Vcm |
| comp.lost | tb_comparator_lost_xc | tt | sch rcx | 0.25 | a count of the written decisions reported for the lost ones (30 for 0); a factor of 2 either way (100 % or 50 % off; against a first count of 0 any other count fails): both run 10 decisions per Vcm, 8 of 1 mV, and agree where decisions are lost (measured: 4 and 4 at fs_n40C_1v71 rcx, 15 and 15 on the planted weak-overwrite fault, 0 and 0 at tt); not a first bench that can never see a loss, since both read 0 at tt: the planted weak-overwrite fault (cells/comparator/faults.md) catches that |
| comp.idd | tb_comparator_idd_xc | tt | sch rcx | 0.02 | a factor of 2; a sign slip (negative current: 200 % off); an input that stops toggling (-38 % at 1 mV, sch and rcx); a window holding only the static current; the +/-10 mV current reported for the +/-1 mV one (-3.5 % sch, -5 % rcx at tt); each bench finds the threshold itself (ramp, bisection), and the two agreed within 0.1 % |
| comp.kick | tb_comparator_kick_xc | tt | sch rcx | 0.1 | a factor of 2 (50 % or 100 % off); one input's single-ended kick reported for the differential (+102 % sch, +80 % rcx at tt); the residual at the next path's edge alone (-99.9 % sch, -98 % rcx); a source step counted as kickback (the first bench measures against a replica of the network without a comparator, the second from the comparator's own pin current); not the comparator's own slice included, nor the next path's slice alone: on this design the largest kick lies in the next path's slice (the two peaks agree within 0.2 %) |
| comp.kickvth | tb_comparator_kick_xc | tt | sch rcx | 0.1 + 0.1 mV | a factor of 2 at tt rcx (0.9 mV: 0.45 off against 0.19 allowed); both DUTs on the same source (0 against 0.9). On sch the shift is 0 by symmetry in both benches, where a relative tolerance means nothing: the 0.1 mV floor covers the ramp's resolution of a difference of two thresholds (0.05 mV) and the bisection's (0.01 mV) |
| comp.offset | tb_comparator_offset_xc | tt | sch rcx | 0.1 | a factor of 2; sigma or 2 sigma reported for 3 sigma (-60 %, -30 %); not a one-direction ramp error here (-4 to +8 %: this comparator has < 0.2 mV of memory, shown per sample by the second bench's updown_mV); the two draw the same Monte Carlo samples and agreed within 0.5 mV per sample |
| ref.snr_k8 | tb_ref_snr_xc | behav | behav | 0 + 1 dB | the second computation of the same bits (the K fs stream read on a slice grid, a moving K-sum, a K x 1024-point spectrum: flow/sndr_movsum.inc), which shares no code with the first: a factor of 2 in the noise (3 dB); the bare path sum (sinc, about 40 dB) in the procedure; one path read from the wrong period (e.g. read before it decided) or the paths summed out of order by the per-period read (ref_read.inc), which the slice-grid read does not share. The tolerance holds the reported figures, means of three records: single records differ by up to 1.14 dB (bin 19: sinc^2 folds in some noise from near fs, which a tonal 1-bit loop puts in tones), their means by 0.02 to 0.9 dB (datasheet) |
| ref.snr_k8_max | tb_ref_snr_xc | behav | behav | 0 + 1 dB | as ref.snr_k8 |
| ref.k8_minus_k4 | tb_ref_snr_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, for both K; a K=4 record read as K=8 (or the reverse) by either computation |
| ref.k8_minus_k4_max | tb_ref_snr_xc | behav | behav | 0 + 1 dB | as ref.k8_minus_k4 |
| ref.delay_drop | tb_ref_delay_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, at every delay of the sweep; a read that follows the nominal decision times when the delay moved them (each computation derives its read times from the delay on its own grid) |
| ref.early_gain | tb_ref_early_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, on SNDR; an early record read at the nominal times (a slice off). Not the sense of the difference: the cross-check runs the same bench, so it takes early less nominal the same way (a swapped sense would read -5 dB and fail the row itself) |
| ref.snr_k16 | tb_ref_k16_xc | behav | behav | 0 + 1 dB | as ref.snr_k8, for K = 16 (16 x 1024 points in the second computation) |
