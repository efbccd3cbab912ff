* tb_comparator_idd -- row comp.idd: average VDD current clocked at 100 MHz, the decision toggling
* every cycle at 1 mV overdrive about the netlist's own threshold, with the modulator's input
* history around every decision.
* Why 1 mV: a small overdrive leaves the latch near its metastable point for longer, and while it
* lingers the latch and the inverters it drives conduct from VDD to ground (crowbar current); the
* decision is then late, as at the delay row's 1 mV. So on a quiet input +/-1 mV draws more than
* +/-10 mV (both are printed: INFO for 10 mV, RESULT for 1 mV), and 1 mV every cycle bounds what
* the modulator's mix of overdrives draws. Why about the measured threshold and not about 0: a
* layout view carries a few 0.1 mV of systematic offset, so +/-1 mV about 0 would be, e.g.,
* 1.9 / 0.1 mV on one view and something else on the next; about its own threshold every view
* sees the same 1 mV.
* The input's timing and steps are the modulator's (spec/hand_analysis.md, Sec. 3.6, 4.1 and 4.4;
* as in tb_comparator_tres, whose header gives them in full): the history h (Bhist) holds the
* input 0.9 V on the side opposite to the decision a period expects (sign s, the sign of the
* input's toggle) until 0.625 ns before its clock edge (50 %), the last step brings it within
* 50 ps to the value under test, quiet until 0.625 ns after the edge, when its own charge moves it
* 0.9 V against that decision within 50 ps; the next slices' steps (edge + 1.875 and + 3.125 ns)
* take it to the next period's opposite side. A comparator that keeps a memory of its input (this
* one: its drain nodes are not reset) may then take the history's sign rather than the 1 mV's:
* the decisions still toggle every cycle (INFO: how many took the input's sign).
* Step 1, threshold with the history, as in tb_comparator_tres (Vcm 0.9 V): a ramp of 4 mV per
* clock over +/-96 mV up (the history from below) and down (from above), then 0.1 mV per clock over
* each switch point; threshold = mean of the input at the first "+" decision held going up and
* the first "-" held going down (+/-0.05 mV); the own charge left out there (the window stays
* closed to 1.875 ns after each edge: tb_comparator_tres says why).
* Steps 2 and 3: the input toggles +10 / -10 mV (step 2), then +1 / -1 mV (step 3) about that
* threshold, the value changed with a slice step 4.375 ns after each edge (9.4 ns, 19.4 ns, ...),
* the history's sign with it (hsgt, a repeating pwl), so the held outputs and their 10 fF loads
* flip once per period; each step averages i(vdd) over 10 whole periods after the first decision
* and checks that the last two decisions differ, each held beyond 0.8 VDD. The clock source is
* not in VDD: the clock buffers belong to the phase generator's budget; the load the clock pin
* presents to them is printed (INFO comp.cclk_fF, below).
* Step 4, printed only (INFO comp.idd_edge_uA): the input toggles 1 mV beyond each switch point
* (the threshold +/- (half their distance + 1 mV)), where the history leaves the latch near its
* metastable point: on a comparator with memory, what "1 mV" means on a quiet input. Not the row,
* which stays at 1 mV about the threshold (the mean of the two switch points) as its cross-check
* measures it; the figure is the margin to keep in mind (datasheet).
.include comparator_harness.inc
.include corner.spice
* d = ramp + toggle + threshold + history (each altered between the steps)
Vramp d1 0 pwl(0 0 1n 0)
Vtog d2 d1 pulse(0 0 9.4n 50p 50p 9.95n 20n)
Vth d3 d2 dc 0
* the history: h = -0.9 V x s x window; the window is 0 from 0.625 ns before each rising edge
* (50 %: 5.025 ns + 10 ns k) to 0.625 ns after it (to 1.875 ns in step 1), with 50 ps steps; s
* from hsg (step 1: +1 going up, -1 going down) or from hsgt (steps 2, 3: the toggle's sign, +
* at the 5 ns edge), chosen by sel
Bhist d d3 V = -0.9 * (v(hsg) * v(sel) + v(hsgt) * (1 - v(sel))) * v(hwin)
Vsel sel 0 dc 1
Vhwin hwin 0 pulse(1 0 4.4n 50p 50p 2.45n 10n)
Vhsg hsg 0 pwl(0 1 1n 1)
Vhsgt hsgt 0 pwl(0 1 6.9n 1 6.95n 0 8.15n 0 8.2n -1 16.9n -1 16.95n 0 18.15n 0 18.2n 1 20n 1) r=0
.control
let vs = @vdd[dc]
let vmin2 = -0.64 * vs * vs
* made before the first analysis (plot const), so the later steps see them
let thok = 0
let vup = 1
let vdn = 1
let vth = 0
let kk = 0
let kup = -1
let kdn = -1
let hk = 0
let tk = 0
let eup = 0
let edn = 0
let k_ulo = -5m
let k_dhi = 5m
let nright = 0
let sk = 0
let vup_mv = 0
let aedge = 0
let vdn_mv = 0
* ---- step 1a: coarse ramp, 4 mV per 10 ns clock; edges at 5 + 10 k ns see -100 .. +96 mV going
* up (k = 0 .. 49, the history from below), +96 .. -100 mV going down (k = 50 .. 99, from above;
* the history turns after the 495 ns edge while the window is closed)
* maximum step 100 ps: a ramp is read only through its decisions (the sign each edge leaves held);
* ngspice's error control still refines every edge and regeneration, and the timed analyses keep
* their 10 ps
alter @vramp[pwl] = [ 0 -102m 500n 98m 1000n -102m ]
alter @vhsg[pwl] = [ 0 1 495.5n 1 495.55n -1 ]
tran 100p 1005n
let vod = v(outp) - v(outn)
* each decision read by the sign it holds at the end of its period (9.9 ns after its edge)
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
  let thok = 1
end
* ---- step 1b: fine ramps, 0.1 mV per clock, 60 clocks each: the edge at 15 ns sees k_ulo, each
* next edge 0.1 mV more, to the 605 ns edge; from the 615 ns edge on k_dhi, each next 0.1 mV less;
* a "-" at the 5 ns edge first; the history turns after the 605 ns edge while the window is closed
let r0 = k_ulo - 0.05m
let r1 = r0 + 60 * 0.1m
let q0 = k_dhi + 0.05m
let q1 = q0 - 60 * 0.1m
let pre = k_ulo - 10m
alter @vramp[pwl] = [ 0 $&pre 9n $&pre 10n $&r0 610n $&r1 610.05n $&q0 1210n $&q1 ]
alter @vhsg[pwl] = [ 0 1 605.5n 1 605.55n -1 ]
setplot const
destroy all
tran 100p 1215n
let vod = v(outp) - v(outn)
let vpre = 1
meas tran vpre find vod at=14.9n
let kup = -1
let kdn = -1
let kk = 1
while kk le 120
  let tk = 5n + 10n * kk + 9.9n
  let hk = 0
  meas tran hk find vod at=$&tk
  if (kk le 60) and (kup lt 0) and (hk gt 0)
    let kup = kk
  end
  if (kk gt 60) and (kdn lt 0) and (hk lt 0)
    let kdn = kk
  end
  let kk = kk + 1
end
if (thok gt 0) and (vpre lt 0) and (kup gt 1) and (kdn gt 61)
  let eup = 5n + 10n * kup
  let edn = 5n + 10n * kdn
  meas tran vup find v(d) at=$&eup
  meas tran vdn find v(d) at=$&edn
  let vth = (vup + vdn) / 2
else
  let thok = 0
end
let vth_mv = 1e3 * vth
let vup_mv = 1e3 * vup
let vdn_mv = 1e3 * vdn
echo "INFO comp.idd vth_mV $&vth_mv (up $&vup_mv, down $&vdn_mv)"
alter @vramp[pwl] = [ 0 0 130n 0 ]
alter vth dc = $&vth
alter vsel dc = 0
alter @vhwin[pulse] = [ 1 0 4.4n 50p 50p 1.2n 10n ]
* ---- step 2: +/-10 mV about the threshold (printed for comparison)
alter @vtog[pulse] = [ 10m -10m 9.4n 50p 50p 9.95n 20n ]
setplot const
destroy all
tran 10p 126n
meas tran iavg10 avg i(vdd) from=15n to=115n
let vod = v(outp) - v(outn)
meas tran h10a find vod at=114.9n
meas tran h10b find vod at=124.9n
let i10 = -1e6 * iavg10
if (h10a * h10b lt vmin2)
  echo "INFO comp.idd_10mV_uA $&i10"
else
  echo "INFO comp.idd_10mV_uA: decisions did not toggle: $&h10a $&h10b"
end
* ---- step 3: +/-1 mV about the threshold (the row)
alter @vtog[pulse] = [ 1m -1m 9.4n 50p 50p 9.95n 20n ]
setplot const
destroy all
tran 10p 126n
meas tran iavg avg i(vdd) from=15n to=115n
let vod = v(outp) - v(outn)
meas tran held1 find vod at=114.9n
meas tran held2 find vod at=124.9n
* how many of the 10 decisions in the window took the input's sign (+ at the edges 5 + 20 j ns)
let nright = 0
let kk = 1
while kk le 10
  let tk = 5n + 10n * kk + 9.9n
  let sk = 1 - 2 * (kk - 2 * floor(kk / 2))
  let hk = 0
  meas tran hk find vod at=$&tk
  if (sk * hk) gt 0
    let nright = nright + 1
  end
  let kk = kk + 1
end
echo "INFO comp.idd decisions of the input's sign (1 mV): $&nright of 10"
* the clock pin's load: the charge the clock source delivers per rising edge (from 0.5 ns before it
* to the start of the falling edge: the edge and the high phase, where the pin's Miller charge
* follows the latch) and the charge it takes back per falling edge (from there to 0.5 ns before
* the next rise), each averaged over the same 10 periods and divided by VDD
let qclk = integ(-i(vclk))
let qr = 0
let qf = 0
let kq = 0
while kq lt 10
  let ta = 14.5n + 10n * kq
  let tb = ta + 0.5n + 1.25n
  let tc = ta + 10n
  let qa = 0
  let qb = 0
  let qc = 0
  meas tran qa find qclk at=$&ta
  meas tran qb find qclk at=$&tb
  meas tran qc find qclk at=$&tc
  let qr = qr + (qb - qa)
  let qf = qf + (qc - qb)
  let kq = kq + 1
end
let cclk_r = 1e15 * qr / 10 / vs
let cclk_f = -1e15 * qf / 10 / vs
echo "INFO comp.cclk_fF $&cclk_r (rising edge charge / VDD)"
echo "INFO comp.cclk_fall_fF $&cclk_f (falling edge charge / VDD)"
* toggling check: the last two decisions differ, each held beyond 0.8 VDD
if (held1 * held2 lt vmin2) and thok
  let idd_ua = -1e6 * iavg
  echo "RESULT comp.idd $&idd_ua"
else
  echo "tb_comparator_idd: no threshold inside +/-96 mV ($&vup $&vdn) or decisions did not toggle: $&held1 $&held2"
end
* ---- step 4 (printed only): toggling 1 mV beyond each switch point (the threshold +/- (half the
* switch points' distance + 1 mV)), where the history leaves the latch near its metastable point
let aedge = (vup_mv - vdn_mv) / 2 + 1
let aedge_v = 1m * aedge
let aedge_n = -aedge_v
alter @vtog[pulse] = [ $&aedge_v $&aedge_n 9.4n 50p 50p 9.95n 20n ]
setplot const
destroy all
tran 10p 126n
meas tran iavge avg i(vdd) from=15n to=115n
let vod = v(outp) - v(outn)
let nright = 0
let kk = 1
while kk le 10
  let tk = 5n + 10n * kk + 9.9n
  let sk = 1 - 2 * (kk - 2 * floor(kk / 2))
  let hk = 0
  meas tran hk find vod at=$&tk
  if (sk * hk) gt 0
    let nright = nright + 1
  end
  let kk = kk + 1
end
let iedge = -1e6 * iavge
echo "INFO comp.idd_edge_uA $&iedge (+/-$&aedge mV about the threshold, 1 mV beyond each switch point; decisions of the input's sign: $&nright of 10)"
.endc
.include comparator_conditions.inc
.end
