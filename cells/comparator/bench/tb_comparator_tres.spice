* tb_comparator_tres -- row comp.tres: resolution time at 1 mV differential overdrive, at every
* input common mode of the window the integrator presents (Vcm 0.85, 0.9, 0.95 V; Vcm altered
* between analyses). Stimulus, clock and load: comparator_harness.inc.
* The input's timing and steps are the modulator's (spec/hand_analysis.md, Sec. 3.6, 4.1 and
* 4.4: time slice T1 = Ts/K = 1.25 ns, each comparator clocked on the nominal phase, its delay
* (clock edge to the DAC's switch) budgeted at Ts/2K = 0.625 ns, the DAC gated by the decision):
* the shared integrator output, the comparator's input, last moves when the previous path's
* decision lands, 0.625 ns before this comparator's clock edge (50 %), a fast step (within 50 ps)
* of up to 0.9 V differential (its op-amp's settling tail is the op-amp's budget, left out); it is
* quiet from there until 0.625 ns after the edge, when this path's own decision lands and moves it
* by up to 0.9 V against that decision (own charge g (x - d), d the new decision), then once a
* slice by at most 0.9 V. The bench adds that history h to the input (Bhist, from the expected
* decision's sign s, node hsg, and the window, node hwin), in every clock period:
*   until edge - 0.625 ns  h = -0.9 V x s: the input sits on the side opposite to the decision
*                          the period expects, the full step (0.9 V) from the value under test
*                          (the worst case for the comparator's memory);
*   edge - 0.625 ns        the last step, within 50 ps, to the value under test (h = 0);
*   edge + 0.625 ns        the own charge, within 50 ps, 0.9 V against the decision expected
*                          (h = -0.9 V x s), which the decision must survive;
*   edge + 1.875 ns and + 3.125 ns  the next slices' steps (within 50 ps each, at most 0.9 V) to
*                          the side opposite to the next period's decision: half way, then there
*                          (none where the next decision has the same sign);
*   edge + 9.375 ns        the next period's last step (edge - 0.625 ns of the next edge), which
*                          the held decision must survive as well.
* A period that expects no particular decision (s = 0) has a quiet input. The threshold steps (1a,
* 1b) keep this history before the edge in full (the opposite side, the last step 0.625 ns before
* the edge: what sets the comparator's memory) and leave out the own charge alone: their window
* stays closed through the evaluation slice and the clock's fall, to 1.875 ns after the edge,
* where the next slice's step comes. With the own charge in them there is no threshold to find:
* the input 0.9 V against a held decision while the clock falls overturns it (at tt on the
* schematic, Vcm 0.9 V: decisions of 30 to 200 mV, about 0.7 ns after the fall, 400 mV not; the
* same step 0.6 ns after the fall left them alone), so the held sign would follow the own charge,
* not the value under test. A decision there counts by its sign held at the end of its period,
* as the measured ones do.
* Overdrive is taken from the netlist's own threshold at that common mode, as the term means; a
* layout view can carry a few 100 uV of systematic offset that 1 mV would otherwise halve.
* Per common mode:
*  1a coarse threshold: a ramp of 4 mV per clock from -100 to +96 mV and back, going up with the
*     history from below (s = +1), going down with it from above (s = -1); the first "+" decision
*     held going up and the first "-" held going down each lie within 4 mV above / below their
*     switch points (range +/-96 mV: the memory of a comparator whose internal nodes are not
*     reset moves the two far apart).
*  1b fine threshold: one "-" decision 10 mV below the up bracket (the coarse "+" point -5 to
*     +1 mV), a ramp of 0.1 mV per clock up over it, then one down over the down bracket (the
*     coarse "-" point +5 to -1 mV), with the history as in 1a; threshold = mean of the input at
*     the first "+" decision held going up and at the first "-" held going down (cancels the ramp
*     direction and the memory; +/-0.05 mV); half their difference is the memory (printed).
*  2  threshold +50 / -1 / +1 mV in the periods of the edges at 5, 15, 25 ns (changed at 9.4 and
*     19.4 ns, with a slice step, while the latch resets): the first decision (conditioning) on a
*     quiet input, 50 mV so that it is "+" whatever the threshold found with the history (the mean
*     of two switch points a memory moves, at ff on the schematic at 0.95 V -1.05 mV against 0 on
*     a quiet input), the two measured ones (15 ns: -1 mV, 25 ns: +1 mV) each after the opposite
*     decision and with the history above. tres = clock edge (50 %) to |outp - outn| = 0.9 VDD
*     with the input's sign, when the decision is right and still held beyond 0.9 VDD at the end
*     of its period; a decision wrong or not held has not resolved within its period and counts as
*     the whole period (its edge to the next, read from the clock): a lower bound of a time that
*     never came.
* RESULT: the worst over common modes and polarities; INFO lines give the threshold, the switch
* points and each polarity's tres per common mode. A threshold not found or a conditioning
* decision wrong: no RESULT.
* Every analysis prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
.include comparator_harness.inc
.include corner.spice
* d = ramp + step + threshold + history (each altered between analyses)
Vramp d1 0 pwl(0 0 1n 0)
Vstep d2 d1 pwl(0 0 40n 0)
Vth d3 d2 dc 0
* the history: h = -0.9 V x s x window; the window is 0 from 0.625 ns before each rising edge
* (50 %: 5.025 ns + 10 ns k) to 0.625 ns after it, with 50 ps steps; s per period (altered)
Bhist d d3 V = -0.9 * v(hsg) * v(hwin)
Vhwin hwin 0 pulse(1 0 4.4n 50p 50p 1.2n 10n)
Vhsg hsg 0 pwl(0 0 1n 0)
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
let k_ulo = 0
let k_dhi = 0
let k_th = 0
let k_nup = 0
let k_t1 = 0
let k_t2 = 0
let k_tr = 0
let kk = 0
let kup = -1
let kdn = -1
let hk = 0
let tk = 0
let eup = 0
let edn = 0
while ic lt ncm
  let k_cm = cms[ic]
  alter vcm dc = $&k_cm
  * ---- 1a coarse ramp: 4 mV per 10 ns clock; edges at 5 + 10 k ns see -100 .. +96 mV going up
  * (k = 0 .. 49), +96 .. -100 mV going down (k = 50 .. 99); the history turns after the 495 ns
  * edge, while the window is closed (at 496.9 ns one step to the side above, 0.9 V)
  alter @vramp[pwl] = [ 0 -102m 500n 98m 1000n -102m ]
  alter @vstep[pwl] = [ 0 0 40n 0 ]
  alter vth dc = 0
  * the threshold steps: the window stays closed through the evaluation slice and the clock's fall,
  * to 1.875 ns after each edge (no own charge: see the header)
  alter @vhwin[pulse] = [ 1 0 4.4n 50p 50p 2.45n 10n ]
  alter @vhsg[pwl] = [ 0 1 495.5n 1 495.55n -1 ]
  setplot const
  destroy all
  * maximum step 100 ps: a ramp is read only through its decisions (the sign each edge leaves held);
  * ngspice's error control still refines every edge and regeneration, and the timed analyses keep
  * their 5 ps or 10 ps (50 ps here before: twice the time; a threshold may land a grid step away)
  tran 100p 1005n
  meas tran cvp avg v(inp)
  meas tran cvn avg v(inn)
  let cvm = (cvp + cvn) / 2
  echo "COND vcm $&cvm"
  let vod = v(outp) - v(outn)
  * each decision read by the sign it holds at the end of its period (9.9 ns after its edge)
  let kup = -1
  let kdn = -1
  let kk = 1
  while kk lt 100
    let tk = 5n + 10n * kk + 9.9n
    let hk = 0
    meas tran hk find vod at=$&tk
    if (kk lt 50) and (kup lt 0) and (hk gt 0)
      let kup = kk
    end
    if (kk ge 50) and (kdn lt 0) and (hk lt 0)
      let kdn = kk
    end
    let kk = kk + 1
  end
  if (kup gt 0) and (kdn gt 50)
    let eup = 5n + 10n * kup
    let edn = 5n + 10n * kdn
    meas tran vup find v(d) at=$&eup
    meas tran vdn find v(d) at=$&edn
    let k_ulo = vup - 5m
    let k_dhi = vdn + 5m
  else
    let fails = fails + 1
    let k_ulo = -5m
    let k_dhi = 5m
    echo "tb_comparator_tres: vcm $&k_cm: coarse ramp saw no switch point inside +/-96 mV"
  end
  * ---- 1b fine ramps 0.1 mV per clock, k_nup clocks each: the edge at 15 ns sees k_ulo, each
  * next edge 0.1 mV more, up to the last edge before k_t1; from there the edges see k_dhi, each
  * next 0.1 mV less; a "-" at the 5 ns edge first; the history turns after the last edge going up,
  * while the window is closed (as in 1a)
  let k_nup = 60
  let k_t1 = 10n + k_nup * 10n
  let k_t2 = 10n + 2 * k_nup * 10n
  let k_tr = k_t2 + 5n
  let r0 = k_ulo - 0.05m
  let r1 = r0 + k_nup * 0.1m
  let q0 = k_dhi + 0.05m
  let q1 = q0 - k_nup * 0.1m
  let pre = k_ulo - 10m
  let t1b = k_t1 + 50p
  let ha = k_t1 - 4.5n
  let hb = ha + 50p
  alter @vramp[pwl] = [ 0 $&pre 9n $&pre 10n $&r0 $&k_t1 $&r1 $&t1b $&q0 $&k_t2 $&q1 ]
  alter @vhsg[pwl] = [ 0 1 $&ha 1 $&hb -1 ]
  setplot const
  destroy all
  * maximum step 100 ps: a ramp is read only through its decisions (the sign each edge leaves held);
  * ngspice's error control still refines every edge and regeneration, and the timed analyses keep
  * their 5 ps or 10 ps (50 ps here before: twice the time; a threshold may land a grid step away)
  tran 100p $&k_tr
  meas tran cvp avg v(inp)
  meas tran cvn avg v(inn)
  let cvm = (cvp + cvn) / 2
  echo "COND vcm $&cvm"
  let vod = v(outp) - v(outn)
  * the conditioning "-" held, and each switch point inside its ramp, past the ramp's first edge:
  * edges 15 .. k_t1 - 5 ns going up (kk = 1 .. k_nup), k_t1 + 5 .. k_t2 - 5 ns going down
  let vpre = 1
  meas tran vpre find vod at=14.9n
  let kup = -1
  let kdn = -1
  let kk = 1
  while kk le 2 * k_nup
    let tk = 5n + 10n * kk + 9.9n
    let hk = 0
    meas tran hk find vod at=$&tk
    if (kk le k_nup) and (kup lt 0) and (hk gt 0)
      let kup = kk
    end
    if (kk gt k_nup) and (kdn lt 0) and (hk lt 0)
      let kdn = kk
    end
    let kk = kk + 1
  end
  if (vpre lt 0) and (kup gt 1) and (kdn gt k_nup + 1)
    let eup = 5n + 10n * kup
    let edn = 5n + 10n * kdn
    meas tran vup find v(d) at=$&eup
    meas tran vdn find v(d) at=$&edn
    let k_th = (vup + vdn) / 2
    let thmv = 1e3 * k_th
    let upmv = 1e3 * vup
    let dnmv = 1e3 * vdn
    let memmv = 1e3 * (vup - vdn) / 2
    echo "INFO comp.vth_mV vcm $&k_cm $&thmv (up $&upmv, down $&dnmv: memory $&memmv mV)"
  else
    let fails = fails + 1
    let k_th = 0
    echo "tb_comparator_tres: vcm $&k_cm: fine ramp: the conditioning - decision not held, or no switch point inside the ramp"
  end
  * ---- 2: +50 / -1 / +1 mV beyond the threshold; s = 0 (quiet), -1, +1 in the three periods
  alter @vramp[pwl] = [ 0 0 40n 0 ]
  alter @vstep[pwl] = [ 0 50m 9.4n 50m 9.45n -1m 19.4n -1m 19.45n 1m 40n 1m ]
  alter vth dc = $&k_th
  alter @vhwin[pulse] = [ 1 0 4.4n 50p 50p 1.2n 10n ]
  alter @vhsg[pwl] = [ 0 0 6.9n 0 6.95n -0.5 8.15n -0.5 8.2n -1 16.9n -1 16.95n 0 18.15n 0 18.2n 1 ]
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
  let tper = -1
  meas tran held1 find vod at=14.9n
  meas tran held2 find vod at=24.9n
  meas tran held3 find vod at=34.9n
  meas tran tfall trig v(clk) val=$&vhalf rise=2 targ vod val=$&v90n fall=1 td=14n
  meas tran trise trig v(clk) val=$&vhalf rise=3 targ vod val=$&v90 rise=1 td=24n
  meas tran tper trig v(clk) val=$&vhalf rise=2 targ v(clk) val=$&vhalf rise=3
  if (held1 gt v90) and (tper gt 0)
    let tneg = 1e9 * tper
    let tpos = 1e9 * tper
    if (held2 lt v90n) and (tfall gt 0)
      let tneg = 1e9 * tfall
    else
      echo "INFO comp.tres vcm $&k_cm: decision - (threshold - 1 mV) wrong or not held ($&held2 V at the end of its period): counted as the whole period"
    end
    if (held3 gt v90) and (trise gt 0)
      let tpos = 1e9 * trise
    else
      echo "INFO comp.tres vcm $&k_cm: decision + (threshold + 1 mV) wrong or not held ($&held3 V at the end of its period): counted as the whole period"
    end
    echo "INFO comp.tres_ns vcm $&k_cm pos $&tpos neg $&tneg"
    let worst = max(worst, max(tpos, tneg))
  else
    let fails = fails + 1
    echo "tb_comparator_tres: vcm $&k_cm: the conditioning decision was wrong or not held: $&held1"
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
