* tb_comparator_tres -- row comp.tres: resolution time at 1 mV differential overdrive, at every
* input common mode of the window the integrator presents (Vcm 0.85, 0.9, 0.95 V; Vcm altered
* between analyses). Stimulus, clock and load: comparator_harness.inc.
* Overdrive is taken from the netlist's own threshold at that common mode, as the term means; a
* layout view can carry a few 100 uV of systematic offset that 1 mV would otherwise halve.
* Per common mode:
*  1a coarse threshold: a ramp of 2 mV per clock from -16 to +16 mV and back; the first "+"
*     decision going up and the first "-" going down bracket the threshold (range +/-15 mV).
*  1b fine threshold: one "-" decision at 10 mV below that bracket, then a ramp of 0.1 mV per
*     clock from 1 mV below the bracket to 1 mV above it and back; threshold = mean of the input
*     at the first "+" decision going up and at the first "-" going down (cancels the ramp
*     direction / memory), so it resolves the threshold to +/-0.05 mV. (Both ramps together take
*     about 1.1 us a common mode; the single 0.1 mV-per-clock ramp over +/-10 mV they replace
*     took 4 us for one common mode.)
*  2  threshold +1 / -1 / +1 mV in the slices starting at 5, 15, 25 ns (changed while the latch
*     resets), so the decisions at 15 ns and 25 ns each follow the opposite decision. tres =
*     clock edge (50 %) to |outp - outn| = 0.9 VDD; it counts only when each decision is right
*     and still held beyond 0.9 VDD at the end of its period.
* RESULT: the worst over common modes and polarities; INFO lines give the threshold and each
* polarity's tres per common mode. Any threshold not found or decision wrong: no RESULT.
* Every analysis prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
.include comparator_harness.inc
.include corner.spice
* d = ramp + step + threshold (each altered between analyses)
Vramp d1 0 pwl(0 0 1n 0)
Vstep d2 d1 pwl(0 0 40n 0)
Vth d d2 dc 0
.control
* levels from the supply this corner runs at: clock 50 %, held |outp - outn| = 0.9 VDD
let vs = @vdd[dc]
let vhalf = vs / 2
let v90 = 0.9 * vs
let v90n = -v90
* the common-mode window (V)
compose cms values 0.85 0.9 0.95
* what lives across analyses is made here, in the const plot (setplot const; destroy all before
* each analysis keeps one analysis in memory)
let ncm = length(cms)
let ic = 0
let fails = 0
let worst = 0
let k_cm = 0
let k_lo = 0
let k_hi = 0
let k_th = 0
let k_nup = 0
let k_t0 = 0
let k_t1 = 0
let k_t2 = 0
while ic lt ncm
  let k_cm = cms[ic]
  alter vcm dc = $&k_cm
  * ---- 1a coarse ramp: 2e5 V/s = 2 mV per 10 ns clock; edges at 5 + 10 k ns see -15 .. +15 mV
  alter @vramp[pwl] = [ 0 -16m 160n 16m 320n -16m ]
  alter @vstep[pwl] = [ 0 0 40n 0 ]
  alter vth dc = 0
  setplot const
  destroy all
  * maximum step 100 ps: a ramp is read only through its decisions (the sign each edge leaves held);
  * ngspice's error control still refines every edge and regeneration, and the timed analyses keep
  * their 5 ps or 10 ps (50 ps here before: twice the time; a threshold may land a grid step away)
  tran 100p 320n
  meas tran cvp avg v(inp)
  meas tran cvn avg v(inn)
  let cvm = (cvp + cvn) / 2
  echo "COND vcm $&cvm"
  let vod = v(outp) - v(outn)
  let tup = -1
  let tdn = -1
  meas tran tup when vod=0 rise=1 from=10n
  meas tran tdn when vod=0 fall=1 from=160n
  if (tup gt 10n) and (tup lt 160n) and (tdn gt 160n)
    let eup = 5n + floor((tup - 5n) / 10n) * 10n
    let edn = 5n + floor((tdn - 5n) / 10n) * 10n
    meas tran vup find v(d) at=$&eup
    meas tran vdn find v(d) at=$&edn
    let k_lo = min(vup, vdn) - 1m
    let k_hi = max(vup, vdn) + 1m
  else
    let fails = fails + 1
    let k_lo = -1m
    let k_hi = 1m
    echo "tb_comparator_tres: vcm $&k_cm: coarse ramp saw no switch point inside +/-15 mV"
  end
  * ---- 1b fine ramp 1e4 V/s = 0.1 mV per clock over [k_lo, k_hi]: the edge at 15 ns sees k_lo,
  * each next edge 0.1 mV more, up for k_nup clocks, then back down; a "-" at the 5 ns edge first
  let k_nup = ceil((k_hi - k_lo) / 0.1m)
  let k_t1 = 10n + k_nup * 10n
  let k_t2 = 10n + 2 * k_nup * 10n
  let r0 = k_lo - 0.05m
  let r1 = r0 + k_nup * 0.1m
  let pre = k_lo - 10m
  alter @vramp[pwl] = [ 0 $&pre 9n $&pre 10n $&r0 $&k_t1 $&r1 $&k_t2 $&r0 ]
  setplot const
  destroy all
  * maximum step 100 ps: a ramp is read only through its decisions (the sign each edge leaves held);
  * ngspice's error control still refines every edge and regeneration, and the timed analyses keep
  * their 5 ps or 10 ps (50 ps here before: twice the time; a threshold may land a grid step away)
  tran 100p $&k_t2
  meas tran cvp avg v(inp)
  meas tran cvn avg v(inn)
  let cvm = (cvp + cvn) / 2
  echo "COND vcm $&cvm"
  let vod = v(outp) - v(outn)
  let tup = -1
  let tdn = -1
  meas tran tup when vod=0 rise=1 from=10n
  meas tran tdn when vod=0 fall=1 from=$&k_t1
  * the conditioning "-" held, and each switch point inside its ramp, past the ramp's first edge
  let vpre = 1
  meas tran vpre find vod at=14.9n
  let eup = 5n + floor((tup - 5n) / 10n) * 10n
  let edn = 5n + floor((tdn - 5n) / 10n) * 10n
  if (vpre lt 0) and (eup gt 15.5n) and (eup lt k_t1) and (edn gt k_t1 + 5.5n)
    meas tran vup find v(d) at=$&eup
    meas tran vdn find v(d) at=$&edn
    let k_th = (vup + vdn) / 2
    let thmv = 1e3 * k_th
    let upmv = 1e3 * vup
    let dnmv = 1e3 * vdn
    echo "INFO comp.vth_mV vcm $&k_cm $&thmv (up $&upmv, down $&dnmv)"
  else
    let fails = fails + 1
    let k_th = 0
    echo "tb_comparator_tres: vcm $&k_cm: fine ramp: the conditioning - decision not held, or no switch point inside the ramp"
  end
  * ---- 2: +1 / -1 / +1 mV beyond the threshold
  alter @vramp[pwl] = [ 0 0 40n 0 ]
  alter @vstep[pwl] = [ 0 1m 9n 1m 9.05n -1m 19n -1m 19.05n 1m 40n 1m ]
  alter vth dc = $&k_th
  setplot const
  destroy all
  tran 5p 36n
  meas tran cvp avg v(inp)
  meas tran cvn avg v(inn)
  let cvm = (cvp + cvn) / 2
  echo "COND vcm $&cvm"
  let vod = v(outp) - v(outn)
  let held1 = 0
  let held2 = 0
  let held3 = 0
  let tfall = -1
  let trise = -1
  meas tran held1 find vod at=14.9n
  meas tran held2 find vod at=24.9n
  meas tran held3 find vod at=34.9n
  meas tran tfall trig v(clk) val=$&vhalf rise=1 td=14n targ vod val=$&v90n fall=1 td=14n
  meas tran trise trig v(clk) val=$&vhalf rise=1 td=24n targ vod val=$&v90 rise=1 td=24n
  if (held1 gt v90) and (held2 lt v90n) and (held3 gt v90) and (tfall gt 0) and (trise gt 0)
    let tpos = 1e9 * trise
    let tneg = 1e9 * tfall
    echo "INFO comp.tres_ns vcm $&k_cm pos $&tpos neg $&tneg"
    let worst = max(worst, max(tpos, tneg))
  else
    let fails = fails + 1
    echo "tb_comparator_tres: vcm $&k_cm: a decision was wrong or not held: $&held1 $&held2 $&held3"
  end
  let ic = ic + 1
end
if fails eq 0
  echo "RESULT comp.tres $&worst"
else
  echo "tb_comparator_tres: $&fails check(s) failed, no figure"
end
.endc
.include comparator_conditions.inc
.end
