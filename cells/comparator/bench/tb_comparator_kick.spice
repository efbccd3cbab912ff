* tb_comparator_kick -- rows comp.kick and comp.kickvth: the comparator on a source with the
* integrator's output impedance (comparator_source.inc: 1 kOhm from an ideal source, 0.5 pF to
* ground, per input; X2 = the same netlist on the ideal source, for reference).
* Step 1, thresholds: the differential source d ramps -2.5 -> +2.5 mV and back at 0.05 mV per clock
* period (both DUTs see it, X1 through the network); each DUT's threshold is the mean of the
* source's value at the edge of its first "+" decision going up and of its first "-" going down
* (+/-0.025 mV). Where a threshold lies beyond that ramp (a planted fault's does), a second ramp
* over +/-10 mV at 0.1 mV per period finds it (+/-0.05 mV); the ramp taken is printed (INFO).
* (The single ramp over +/-5 mV this replaces took twice the time for the same grid of inputs.)
* comp.kickvth = |threshold on the network - threshold on the ideal source| (mV):
* the systematic shift the kickback during the comparator's own evaluation causes (it arrives on
* the input through the source impedance while the input pair still integrates).
* Step 2, kickback: the source is held at X1's own threshold +1 / -1 / +1 mV in the slices
* starting at 5, 15, 25 ns (changed at 9 ns and 19 ns, 12 time constants before the next edge),
* so the decisions at 15 ns ("-") and 25 ns ("+") each follow the opposite one, at the 1 mV
* overdrive of the delay row, where regeneration is slowest and the latch swing lands closest to
* the next slice. The kickback is the differential error on the source node against the same
* network without a comparator (comparator_source.inc's replica: a step of the source is not
* kickback),
*   ek(t) = (v(inp) - v(inn)) - (v(repp) - v(repn))   (settled: 0 before the edge)
* and comp.kick = the largest |ek| over the other paths' slices, from this clock's rising edge
* (50 %) + Ts/K to its next rising edge (- 0.1 ns), the worse of the two decisions: all eight
* comparators sample the one integrator output, each in its own slice, so the kickback may hurt
* wherever it lands outside this comparator's own slice (a slow reset only moves it into a later
* path's slice). INFO lines give, per decision, the largest ek and the depth of its lowest (-ek)
* over the next path's slice alone and over the other paths' slices, its value (the larger of
* the last two: the figure takes the worse decision's), the residual at the next path's edge and
* the error left before this comparator's own next edge; what the figure takes its worst over
* is printed item by item (cells/comparator/worst.md tests it on unequal inputs).
* A figure counts only when X1's three decisions are right and held at the end of their periods.
* Step 2 ends at 35 ns, on whole periods from the first edge: the mean of the inputs (COND vcm)
* then holds no part-period of kickback.
.include comparator_source.inc
.include corner.spice
* d = ramp + step + threshold (each altered between the two steps); X2 sees the same d
Vramp d1 0 pwl(0 -2.5m 1u 2.5m 2u -2.5m)
Vstep d2 d1 pwl(0 0 40n 0)
Vth d d2 dc 0
Vref dref d 0
.control
let vs = @vdd[dc]
let vhalf = vs / 2
let v90 = 0.9 * vs
let v90n = -v90
let tslice = 1.25n
* ---- step 1: the thresholds of X1 (on the network) and X2 (on the ideal source): a ramp over
* +/-2.5 mV at 0.05 mV per clock period; where a threshold lies beyond it (a planted fault),
* once more over +/-10 mV at 0.1 mV per period. What lives across the two analyses is made in
* the const plot first.
setplot const
let s1_pass = 0
let thok = 0
let s1_half = 1u
let s1_lim = 2.4m
let s1_end = 2u
let vth1 = 0
let vth2 = 0
let vup1 = 1
let vdn1 = 1
let vup2 = 1
let vdn2 = 1
let tup1 = -1
let tdn1 = -1
let tup2 = -1
let tdn2 = -1
while (s1_pass lt 2) and (thok eq 0)
  if s1_pass eq 1
    alter @vramp[pwl] = [ 0 -10m 2u 10m 4u -10m ]
    let s1_half = 2u
    let s1_lim = 9.9m
    let s1_end = 4u
  end
  setplot const
  destroy all
  * maximum step 100 ps: a ramp is read only through its decisions (the sign each edge leaves held);
  * ngspice's error control still refines every edge and regeneration, and the timed analyses keep
  * their 5 ps or 10 ps (50 ps here before: twice the time; a threshold may land a grid step away)
  tran 100p $&s1_end
  let vod1 = v(outp) - v(outn)
  let vod2 = v(outp2) - v(outn2)
  * impossible values first: a failed .meas then shows
  let tup1 = -1
  let tdn1 = -1
  let tup2 = -1
  let tdn2 = -1
  meas tran tup1 when vod1=0 rise=1 from=20n
  meas tran tdn1 when vod1=0 fall=1 from=$&s1_half
  meas tran tup2 when vod2=0 rise=1 from=20n
  meas tran tdn2 when vod2=0 fall=1 from=$&s1_half
  let eup1 = 5n + floor((tup1 - 5n) / 10n) * 10n
  let edn1 = 5n + floor((tdn1 - 5n) / 10n) * 10n
  let eup2 = 5n + floor((tup2 - 5n) / 10n) * 10n
  let edn2 = 5n + floor((tdn2 - 5n) / 10n) * 10n
  let vup1 = 1
  let vdn1 = 1
  let vup2 = 1
  let vdn2 = 1
  meas tran vup1 find v(d) at=$&eup1
  meas tran vdn1 find v(d) at=$&edn1
  meas tran vup2 find v(d) at=$&eup2
  meas tran vdn2 find v(d) at=$&edn2
  let vth1 = (vup1 + vdn1) / 2
  let vth2 = (vup2 + vdn2) / 2
  * both switch points of both DUTs inside the ramp
  let thok = (abs(vup1) lt s1_lim) and (abs(vdn1) lt s1_lim) and (abs(vup2) lt s1_lim) and (abs(vdn2) lt s1_lim)
  let s1_pass = s1_pass + 1
end
let th1_mv = 1e3 * vth1
let th2_mv = 1e3 * vth2
let sh_mv = 1e3 * (vth1 - vth2)
let hy1_mv = 1e3 * (vup1 - vdn1)
let hy2_mv = 1e3 * (vup2 - vdn2)
let lim_mv = 1e3 * s1_lim
echo "INFO comp.kick vth_source_mV $&th1_mv vth_ideal_mV $&th2_mv shift_mV $&sh_mv updown_source_mV $&hy1_mv updown_ideal_mV $&hy2_mv ramp_mV $&lim_mv"
if thok
  let kvth = abs(sh_mv)
  echo "RESULT comp.kickvth $&kvth"
else
  echo "tb_comparator_kick: a threshold is not inside the +/-10 mV ramp: $&vup1 $&vdn1 $&vup2 $&vdn2"
end
* ---- step 2: +1 / -1 / +1 mV beyond X1's threshold
alter @vramp[pwl] = [ 0 0 40n 0 ]
alter @vstep[pwl] = [ 0 1m 9n 1m 9.05n -1m 19n -1m 19.05n 1m 40n 1m ]
alter vth dc = $&vth1
tran 5p 35n
let vod = v(outp) - v(outn)
let held1 = 0
let held2 = 0
let held3 = 0
meas tran held1 find vod at=14.9n
meas tran held2 find vod at=24.9n
meas tran held3 find vod at=34.9n
let ek = (v(inp) - v(inn)) - (v(repp) - v(repn))
* the rising edges (50 %) of the two measured decisions: "-" at the second, "+" at the third
let te2 = -1
let te3 = -1
meas tran te2 when v(clk)=$&vhalf rise=2
meas tran te3 when v(clk)=$&vhalf rise=3
let a2 = te2 + tslice
let b2 = te2 + 2 * tslice
let a3 = te3 + tslice
let b3 = te3 + 2 * tslice
let c2 = te2 + 8 * tslice - 0.1n
let c3 = te3 + 8 * tslice - 0.1n
let mx2 = 0
let mn2 = 0
let mx3 = 0
let mn3 = 0
let at2 = 0
let at3 = 0
let px2 = 0
let pn2 = 0
let px3 = 0
let pn3 = 0
let pre2 = 0
let pre3 = 0
meas tran mx2 max ek from=$&a2 to=$&b2
meas tran mn2 min ek from=$&a2 to=$&b2
meas tran mx3 max ek from=$&a3 to=$&b3
meas tran mn3 min ek from=$&a3 to=$&b3
meas tran at2 find ek at=$&a2
meas tran at3 find ek at=$&a3
meas tran px2 max ek from=$&a2 to=$&c2
meas tran pn2 min ek from=$&a2 to=$&c2
meas tran px3 max ek from=$&a3 to=$&c3
meas tran pn3 min ek from=$&a3 to=$&c3
* settled before each measured edge: the error left from the decision before
let t2s = te2 - 0.1n
let t3s = te3 - 0.1n
meas tran pre2 find ek at=$&t2s
meas tran pre3 find ek at=$&t3s
let nxp2 = 1e3 * mx2
let nxn2 = -1e3 * mn2
let nxp3 = 1e3 * mx3
let nxn3 = -1e3 * mn3
let at2_mv = 1e3 * at2
let at3_mv = 1e3 * at3
let cyc_neg = 1e3 * max(px2, -pn2)
let cyc_pos = 1e3 * max(px3, -pn3)
let cpp2 = 1e3 * px2
let cpn2 = -1e3 * pn2
let cpp3 = 1e3 * px3
let cpn3 = -1e3 * pn3
let pre2_uv = 1e6 * pre2
let pre3_uv = 1e6 * pre3
echo "INFO comp.kick decision_minus next_slice_pos_mV $&nxp2 next_slice_neg_mV $&nxn2 at_next_edge_mV $&at2_mv other_slices_pos_mV $&cpp2 other_slices_neg_mV $&cpn2 other_slices_peak_mV $&cyc_neg before_edge_uV $&pre2_uv"
echo "INFO comp.kick decision_plus next_slice_pos_mV $&nxp3 next_slice_neg_mV $&nxn3 at_next_edge_mV $&at3_mv other_slices_pos_mV $&cpp3 other_slices_neg_mV $&cpn3 other_slices_peak_mV $&cyc_pos before_edge_uV $&pre3_uv"
if (held1 gt v90) and (held2 lt v90n) and (held3 gt v90) and (te2 gt 0) and (te3 gt 0)
  let kick = max(cyc_neg, cyc_pos)
  echo "RESULT comp.kick $&kick"
else
  echo "tb_comparator_kick: a decision was wrong or not held: $&held1 $&held2 $&held3"
end
* the source network this run used, read from its elements (ohm, F)
let cond_rsp = @rsrcp[resistance]
let cond_rsn = @rsrcn[resistance]
let cond_csp = @csrcp[capacitance]
let cond_csn = @csrcn[capacitance]
echo "COND rsrc_inp $&cond_rsp"
echo "COND rsrc_inn $&cond_rsn"
echo "COND csrc_inp $&cond_csp"
echo "COND csrc_inn $&cond_csn"
.endc
.include comparator_conditions.inc
.end
