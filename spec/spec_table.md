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
| comp.tres | comparator | tb_comparator_tres | clk edge (50 %) to held \|outp-outn\| = 0.9 VDD; 1 mV overdrive, Vcm 0.9 V, 10 fF per output, worse polarity, each after the opposite decision | binding | <= | 1.25 | ns | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_rcnom ff_rcnom | sch rcx | 1.25 | Ts/K: a path's decision must be held before the next time slice (Ts/K = 10 ns / 8) uses it as feedback |
| comp.idd | comparator | tb_comparator_idd | average VDD current, 100 MHz clock, decision toggling every cycle, 10 fF per output | binding | <= | 50 | uA | tt ss ff ss_125C_1v71 ff_n40C_1v89 ss_rcnom ff_rcnom | sch rcx | - | budget: 8 comparators take at most 0.4 mA of the 3 mA analog supply (clock drive is counted in the phase generator) |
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
| ss_rcnom | ss | nom | 27 | 1.8 | rcx | rcref | ss with nominal wiring: the shift the hrhc extraction causes at ss |
| ff_rcnom | ff | nom | 27 | 1.8 | rcx | rcref | ff with nominal wiring: the shift the lrlc extraction causes at ff |

## Benches

The stimulus conditions of every bench, as the bench itself reports them (`COND` lines): clock
period and high time at 50 % of the clock swing (which must equal VDD), and the load on each
output. `-` where a bench has no clock or load.

| bench | tclk | thigh | cload | vcm | rsrc | csrc | unit | note |
|-------|------|-------|-------|-----|------|------|------|------|
| tb_comparator_tres | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | the path's phase: 100 MHz, one slice high (Ts/K) |
| tb_comparator_idd | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_offset | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_tres_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_idd_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |
| tb_comparator_offset_xc | 10 | 1.25 | 10 | 0.9 | - | - | ns ns fF V ohm fF | as tres |

## Cross-checks

Each reported figure measured a second, independent way (another bench, another method), at the
corners and views listed. A line passes when |second - first| <= tol x |first|; `catches` says
which errors of the first bench that tolerance would expose.

| row | xbench | corners | views | tol | catches |
|-----|--------|---------|-------|-----|---------|
| comp.tres | tb_comparator_tres_xc | tt | sch rcx | 0.1 | a factor of 2 either way (48 % or 107 % off); the clock's falling edge taken for its rising (1.25 ns: 57-77 % off); a wrong decision in either bench prints no figure; not a min reported as the max at tt, where the polarities differ by < 0.2 % (the second bench reads 3.6-3.9 % higher by construction: both outputs within 5 % of their rails) |
| comp.idd | tb_comparator_idd_xc | tt | sch rcx | 0.02 | a factor of 2; a sign slip (negative current: 200 % off); an input that stops toggling (-39 %); a window holding only the static current (the two agreed within 0.05 %) |
| comp.offset | tb_comparator_offset_xc | tt | sch rcx | 0.1 | a factor of 2; sigma or 2 sigma reported for 3 sigma (-60 %, -30 %); not a one-direction ramp error here (-4 to +8 %: this comparator has < 0.2 mV of memory, shown per sample by the second bench's updown_mV); the two draw the same Monte Carlo samples and agreed within 0.5 mV per sample |
