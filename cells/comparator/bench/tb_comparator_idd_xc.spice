* tb_comparator_idd_xc -- cross-check of row comp.idd (average VDD current, 100 MHz clock, the
* decision toggling every cycle at 1 mV overdrive about the netlist's own threshold, with the
* modulator's input history), measured another way than tb_comparator_idd. Stimulus, clock and
* load: comparator_harness.inc.
* The input's timing is the first bench's (spec/hand_analysis.md, Sec. 3.6, 4.1 and 4.4; Bhist as
* in tb_comparator_tres): every toggled decision has its last step 0.625 ns before its clock edge
* (50 %), within 50 ps, 0.9 V from the side opposite to the input's sign, the input quiet until
* 0.625 ns after the edge, then its own charge 0.9 V against that sign within 50 ps, and the next
* slices' steps (edge + 1.875 and + 3.125 ns) to the next period's opposite side.
* How it differs from the first bench:
* - threshold: bisection on a DC-held input (the source altered between short transients, never
*   ramped), once after a "+" and once after a "-" decision (+/-100 mV beyond x in the first
*   period, on a quiet input), each with the history from the conditioning decision's side and
*   the trial's input held from its last step (14.4 ns) to the end of the trial (no own charge:
*   tb_comparator_tres_xc says why); threshold = the mean of the two, each to 10 uV; the first
*   bench ramps 4 mV and then 0.1 mV per clock up and down.
* - current: the charge drawn out of the VDD source, q(t) = integral of -i(vdd) (the vector
*   function integ(), trapezoids on the simulator's own time points), taken at the two ends of
*   the window and divided by its length; the first bench uses meas avg i(vdd).
* - window: 16 whole periods from 23 ns to 183 ns (starting 2 ns before a rising edge, in the
*   reset phase); the first bench takes 10 periods from 15 ns to 115 ns.
* - input: the threshold plus 1 mV times a repeating pwl (r=) of +/-1 that starts negative and
*   changes sign at 8.15 ns, 18.15 ns, ... (with the history's second step), so every decision
*   is the opposite of the first bench's decision at that edge; the first bench uses a pulse
*   source that starts positive and switches at 9.4 ns, 19.4 ns, ...
* - check: every decision from the one before the window to the last one in it (17 of them) must
*   be held beyond 0.9 VDD differentially at the end of its period and be the opposite of the one
*   before, so they toggle (where the comparator's memory decides them, with the history's sign,
*   not the 1 mV's: INFO counts those of the input's sign); the first bench checks the last two.
*   The time step is 20 ps (first: 10 ps).
* The clock source is not in VDD (the clock buffers are the phase generator's budget).
.include comparator_harness.inc
.include corner.spice
* d = vpre (the conditioning input of a bisection trial, zero from 6.95 ns) + vx (held DC)
*     + 1 mV x u (the toggle; gain 0 while bisecting) + the history h
Vpre d1 0 pwl(0 0 6.9n 0 6.95n 0 200n 0)
Vx d2 d1 dc 0
Vu u 0 pwl(0 -1 8.15n -1 8.2n 1 18.15n 1 18.2n -1 20n -1) r=0
Etog d3 d2 u 0 0
* the history: h = -0.9 V x s x window; s from hsg (bisection: the conditioning side) or from hsgt
* (the toggling run: the sign of u, "-" at the 5 ns edge), chosen by sel; the window closed from
* the trial's last step to its end (bisection), or from 0.625 ns before each edge to 0.625 ns
* after it (the toggling run)
Bhist d d3 V = -0.9 * (v(hsg) * v(sel) + v(hsgt) * (1 - v(sel))) * v(hwin)
Vsel sel 0 dc 1
Vhwin hwin 0 pulse(1 0 14.4n 50p 50p 20n 30n)
Vhsg hsg 0 pwl(0 0 1n 0)
Vhsgt hsgt 0 pwl(0 -1 6.9n -1 6.95n 0 8.15n 0 8.2n 1 16.9n 1 16.95n 0 18.15n 0 18.2n -1 20n -1) r=0
.control
let vs = @vdd[dc]
let vbig = 100m
let vres = 10u
let fails = 0
let hfull = 0
let hhalf = 0
* ---- threshold: two bisections, conditioning decision positive (pp = 1) and negative (pp = -1),
* the history on the conditioning decision's side (s = -pp: the trial approaches from there)
let thr = vector(2)
let pp = 1
let ib = 0
while ib lt 2
  let lo = -vbig
  let hi = vbig
  let hfull = -pp
  let hhalf = -pp / 2
  alter @vhsg[pwl] = [ 0 0 6.9n 0 6.95n $&hhalf 8.15n $&hhalf 8.2n $&hfull ]
  while (hi - lo) gt vres
    let xin = (lo + hi) / 2
    let pre = pp * vbig - xin
    alter vx dc = $&xin
    alter @vpre[pwl] = [ 0 $&pre 6.9n $&pre 6.95n 0 200n 0 ]
    * maximum step 50 ps: a bisection trial is read only through the decision it holds (10 ps here
    * before: three times as long; a bracket may end a step away); the timed analyses keep their step
    tran 50p 25n
    let vodx = v(outp) - v(outn)
    let d1x = 0
    let d2x = 0
    meas tran d1x find vodx at=14.9n
    meas tran d2x find vodx at=24.9n
    set s1 = "$&d1x"
    set s2 = "$&d2x"
    setplot const
    destroy all
    let dprior = $s1
    let dec = $s2
    if (dprior * pp) lt (0.9 * vs)
      let fails = fails + 1
      echo "tb_comparator_idd_xc: conditioning decision wrong or not held: $&dprior (x = $&xin)"
    end
    if dec gt 0
      let hi = xin
    else
      let lo = xin
    end
  end
  let thr[ib] = (lo + hi) / 2
  if (hi ge vbig - vres) or (lo le vres - vbig)
    let fails = fails + 1
    echo "tb_comparator_idd_xc: threshold not inside +/- 100 mV"
  end
  let pp = -1
  let ib = ib + 1
end
let vth = (thr[0] + thr[1]) / 2
let vth_mv = 1e3 * vth
let thp_mv = 1e3 * thr[0]
let thn_mv = 1e3 * thr[1]
echo "INFO comp.idd_xc vth_mV $&vth_mv (after a + $&thp_mv, after a - $&thn_mv)"
* ---- the toggling run: threshold +/- 1 mV, with the history
alter vx dc = $&vth
alter @vpre[pwl] = [ 0 0 200n 0 ]
alter @etog[gain] = 1m
alter vsel dc = 0
alter @vhwin[pulse] = [ 1 0 4.4n 50p 50p 1.2n 10n ]
let t1 = 23n
let t2 = 183n
tran 20p 186n
* charge out of the VDD source (i(vdd) counts current into its + terminal: negative when it
* supplies), in coulombs since t = 0
let qdd = integ(-i(vdd))
let q1 = 0
let q2 = 0
meas tran q1 find qdd at=$&t1
meas tran q2 find qdd at=$&t2
let idd_x = (q2 - q1) / (t2 - t1)
* the same charge by the measure command's integral, for the log only
let qm = 0
meas tran qm integ i(vdd) from=$&t1 to=$&t2
let qm_fc = -1e15 * qm
let qc_fc = 1e15 * (q2 - q1)
echo "INFO comp.idd_xc charge in window: integ() $&qc_fc fC, meas integ $&qm_fc fC"
* decisions: the edge at 5.025 ns + 10 ns k sees the threshold -1 mV for even k, +1 mV for odd k;
* each read at the end of its period (k from 1, the period before the window, to 17, the last one
* in it): held beyond 0.9 VDD and the opposite of the one before
let vod = v(outp) - v(outn)
let k = 1
let nright = 0
let dprev = 0
meas tran dprev find vod at=9.9n
while k le 17
  let tk = 5n + 10n * k + 9.9n
  let want = 2 * (k - 2 * floor(k / 2)) - 1
  let dk = 0
  meas tran dk find vod at=$&tk
  if (abs(dk) lt (0.9 * vs)) or ((dk * dprev) ge 0)
    let fails = fails + 1
    echo "tb_comparator_idd_xc: decision $&k not held or not toggled: $&dk V (the one before $&dprev V)"
  end
  if (want * dk) gt 0
    let nright = nright + 1
  end
  let dprev = dk
  let k = k + 1
end
echo "INFO comp.idd_xc decisions of the input's sign: $&nright of 17"
let cyc_fc = 1e15 * (q2 - q1) / 16
echo "INFO comp.idd_xc charge per clock cycle $&cyc_fc fC"
if fails eq 0
  let idd_ua = 1e6 * idd_x
  echo "RESULT comp.idd $&idd_ua"
else
  echo "tb_comparator_idd_xc: $&fails check(s) failed, no figure"
end
.endc
.include comparator_conditions.inc
.end
