# umkd1s specification table

The one table of every spec limit. `flow/check_spec.tcl` reads it; each row is measured by the
bench named in it, at every corner and view listed, and printed as
`| row | corner | view | value | limit | margin | status |`.

Rules: a limit changes once, at most by a factor of 2, for an engineering reason written in
its `reason` cell; `brief` keeps the figure the mission brief gave (`-` where the brief gave
none, the limit then comes from a budget stated in the reason). `kind` is `binding` (a miss
fails CI) or `stretch` (measured and printed, gates nothing). Rows not yet met are listed in
`spec/unmet.md`, nowhere else.

| id | block | bench | quantity | kind | op | limit | unit | corners | views | brief | reason |
|----|-------|-------|----------|------|----|-------|------|---------|-------|-------|--------|
| comp.tres | comparator | tb_comparator_tres | clk edge (50 %) to held \|outp-outn\| = 0.9 VDD; 1 mV overdrive, Vcm 0.9 V, 10 fF per output, worse polarity, each after the opposite decision | binding | <= | 1.25 | ns | tt ss ff | sch rcx | 1.25 | Ts/K: a path's decision must be held before the next time slice (Ts/K = 10 ns / 8) uses it as feedback |
| comp.idd | comparator | tb_comparator_idd | average VDD current, 100 MHz clock, decision toggling every cycle, 10 fF per output | binding | <= | 50 | uA | tt ss ff | sch rcx | - | budget: 8 comparators take at most 0.4 mA of the 3 mA analog supply (clock drive is counted in the phase generator) |
| comp.offset | comparator | tb_comparator_offset | input-referred offset \|mean\| + 3 sigma, 20 Monte Carlo samples (tt_mm, setseed 1) | binding | <= | 20 | mV | tt | sch | - | budget: per-path offsets differ, so they do not cancel in the loop but repeat every Ts and land as tones at multiples of fs (stretch row: <= -50 dBFS); 20 mV is 2 % of the 1 V differential integrator swing planned for the op-amp (to be confirmed by its issue) and leaves most of the tone budget to the path capacitors |
