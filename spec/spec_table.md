# umkd1s specification table

The one table of every spec limit, and of the conditions every figure is measured at.
`flow/check_spec.tcl` reads all four tables below; each row is measured by the bench named in
it, at every corner and view listed, and printed as
`| row | corner | view | value | limit | margin | status |`.

Rules: a limit changes once, at most by a factor of 2, for an engineering reason written in
its `reason` cell; `brief` keeps the figure the mission brief gave (`-` where the brief gave
none, the limit then comes from a budget stated in the reason). `kind` is `binding` (a miss
fails CI) or `stretch` (measured and printed, gates nothing). A line at a corner whose role is
not `signoff` (see Conditions) is printed with its margin and gates nothing either. Binding
lines not yet met are listed in `spec/unmet.md`, nowhere else.

## Rows

| id | block | bench | quantity | kind | op | limit | unit | corners | views | brief | reason |
|----|-------|-------|----------|------|----|-------|------|---------|-------|-------|--------|
| comp.tres | comparator | tb_comparator_tres | clk edge (50 %) to held \|outp-outn\| = 0.9 VDD; 1 mV overdrive beyond the threshold measured at that Vcm, at Vcm 0.85, 0.9 and 0.95 V, 10 fF per output, worst over Vcm and polarity, each after the opposite decision | binding | <= | 1.25 | ns | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71 fs_n40C_1v71 ss_rcnom ff_rcnom | sch rcx | 1.25 | Ts/K: a path's decision must be held before the next time slice (Ts/K = 10 ns / 8) uses it as feedback. Vcm window 0.85-0.95 V: the integrator's output common mode 0.9 V +/- 50 mV, the window issue 6 names; the hand analysis has not set another (the op-amp and its CMFB do not exist yet) |
| comp.idd | comparator | tb_comparator_idd | average VDD current, 100 MHz clock, decision toggling every cycle, 10 fF per output | binding | <= | 50 | uA | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_rcnom ff_rcnom | sch rcx | - | budget: 8 comparators take at most 0.4 mA of the 3 mA analog supply (clock drive is counted in the phase generator) |
| comp.lost | comparator | tb_comparator_lost | decisions lost: held \|outp-outn\| not beyond 0.9 VDD with the input's sign at the end of the period; 10 decisions at each Vcm 0.85, 0.9, 0.95 V: threshold -50 +1 -1 +1 -1 +50 -1 +1 -1 +1 mV, every 1 mV one after the opposite decision, 10 fF per output | binding | <= | 0 | decisions | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71 fs_n40C_1v71 | sch rcx | - | issue 6: a 1 mV input following the opposite decision must be written, never a held stale value; a lost decision feeds the previous, opposite bit back for a whole period, a full-scale error the loop takes for signal, so none may be lost (zero). Same Vcm window as comp.tres |
| comp.offset | comparator | tb_comparator_offset | input-referred offset \|mean\| + 3 sigma, 20 Monte Carlo samples (mismatch section of the corner, setseed 1) | binding | <= | 20 | mV | tt | sch rcx | - | budget: per-path offsets differ, so they do not cancel in the loop but repeat every Ts and land as tones at multiples of fs (stretch row: <= -50 dBFS); 20 mV is 2 % of the 1 V differential integrator swing planned for the op-amp (to be confirmed by its issue) and leaves most of the tone budget to the path capacitors |

## Conditions

Every corner a row names. `device` is the section of the kit's `sky130.lib.spice` (its `_mm` twin
where a bench needs mismatch), `rc` the Magic extraction style `ngspice(<rc>)` of the R+C view
(`nom` = `ngspice()`), `views` the views the corner is measured on. Roles: `signoff` lines gate
binding rows; `stretch` lines (PVT beyond the brief) and `rcref` lines (a signoff corner's
devices with nominal wiring, to show what its own RC corner costs) are printed and gate nothing.

| corner | device | rc | temp | vdd | views | role | reason |
|--------|--------|----|------|-----|-------|------|--------|
| tt | tt | nom | 27 | 1.8 | sch rcx | signoff | typical devices with nominal wiring |
| ss | ss | hrhc | 27 | 1.8 | sch rcx | signoff | slow devices with the most wiring R and C: slow pairs with slow, the longest decision |
| ff | ff | lrlc | 27 | 1.8 | sch rcx | signoff | fast devices with the least wiring R and C: fast pairs with fast, the sharpest edges and kickback |
| ss_125C_1v71 | ss | hrhc | 125 | 1.71 | sch rcx | stretch | hot and 5 % low supply: the slowest a part on the shuttle sees |
| ff_n40C_1v89 | ff | lrlc | -40 | 1.89 | sch rcx | stretch | cold and 5 % high supply: the fastest, the most crowbar and kickback current |
| ss_n40C_1v71 | ss | hrhc | -40 | 1.71 | sch rcx | stretch | cold and 5 % low supply with slow devices and the most wiring R and C: the input pair and the hold-latch overwrite at their weakest (issue 6 saw no decision written at -40 C); where a lost decision is likeliest |
| fs_n40C_1v71 | fs | hrhc | -40 | 1.71 | sch rcx | stretch | as ss_n40C_1v71 with fast NMOS and slow PMOS (issue 6 saw the same loss there): slow PMOS pull-ups in the latch and in the inverters that drive the hold-latch overwrite; hrhc because a lost decision is a race against the clock, and the most wiring R and C makes it slowest |
| ss_rcnom | ss | nom | 27 | 1.8 | rcx | rcref | ss with nominal wiring: the shift the hrhc extraction causes at ss |
| ff_rcnom | ff | nom | 27 | 1.8 | rcx | rcref | ff with nominal wiring: the shift the lrlc extraction causes at ff |

## Benches

The stimulus conditions of every bench, as the bench itself reports them (`COND` lines): clock
period and high time at 50 % of the clock swing (which must equal VDD), and the load on each
output. `-` where a bench has no clock or load.

| bench | tclk | thigh | cload | vcm | rsrc | csrc | unit | note |
|-------|------|-------|-------|-----|------|------|------|------|
| tb_comparator_tres | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | the path's phase: 100 MHz, one slice high (Ts/K); the integrator's common-mode window |
| tb_comparator_idd | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_offset | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_tres_xc | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_lost | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_lost_xc | 10 | 1.25 | 10 | 0.85 0.9 0.95 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_idd_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_offset_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |

## Cross-checks

Each reported figure measured a second, independent way (another bench, another method), at the
corners and views listed. A line passes when |second - first| <= tol x |first|; `catches` says
which errors of the first bench that tolerance would expose.

| row | xbench | corners | views | tol | catches |
|-----|--------|---------|-------|-----|---------|
| comp.tres | tb_comparator_tres_xc | tt | sch rcx | 0.1 | a factor of 2 either way (48 % or 107 % off); the clock's falling edge taken for its rising (1.25 ns off: 122-310 % at tt); a wrong decision in either bench prints no figure; the best common mode reported for the worst (Vcm 0.95 V reads 15 % (sch) and 19 % (rcx) below 0.85 V at tt); not the better polarity reported for the worse, which differ by < 0.5 % at tt. Measured: the second bench reads 3.5 % (sch) and 3.0 % (rcx) higher by construction (both outputs within 5 % of their rails; it was 3.6-3.9 % at Vcm 0.9 V alone), worst Vcm 0.85 V in both; the two thresholds agree within 0.04 mV at every Vcm |
| comp.idd | tb_comparator_idd_xc | tt | sch rcx | 0.02 | a factor of 2; a sign slip (negative current: 200 % off); an input that stops toggling (-39 %); a window holding only the static current (the two agreed within 0.05 %) |
| comp.lost | tb_comparator_lost_xc | tt | sch rcx | 0.25 | a count of the written decisions reported for the lost ones (30 for 0); a factor of 2 either way (100 % or 50 % off; against a first count of 0 any other count fails): both run 10 decisions per Vcm, 8 of 1 mV, and agree where decisions are lost (measured: 4 and 4 at fs_n40C_1v71 rcx, 15 and 15 on the planted weak-overwrite fault, 0 and 0 at tt); not a first bench that can never see a loss, since both read 0 at tt: the planted weak-overwrite fault (cells/comparator/faults.md) catches that |
| comp.offset | tb_comparator_offset_xc | tt | sch rcx | 0.1 | a factor of 2; sigma or 2 sigma reported for 3 sigma (-60 %, -30 %); not a one-direction ramp error here (-4 to +8 %: this comparator has < 0.2 mV of memory, shown per sample by the second bench's updown_mV); the two draw the same Monte Carlo samples and agreed within 0.5 mV per sample |
