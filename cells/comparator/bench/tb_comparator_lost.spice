* tb_comparator_lost -- row comp.lost: decisions lost, at every input common mode of the window
* the integrator presents (Vcm 0.85, 0.9, 0.95 V; Vcm altered between analyses). A decision is
* lost when, at the end of its period (9.9 ns after its clock edge, just before the next one),
* the held output is not of its input's sign beyond 0.9 VDD: a held stale value (the previous,
* opposite decision), a wrong decision, one written only part way or one overturned after its
* edge (by its own charge or a later slice's step) all count.
* Stimulus, clock and load: comparator_harness.inc. The input's timing and steps are the
* modulator's (spec/hand_analysis.md, Sec. 3.6, 4.1 and 4.4; as in tb_comparator_tres, whose
* header gives them in full): the history h (Bhist, nodes hsg and hwin) holds the input 0.9 V
* on the side opposite to the decision a period expects (sign s) until 0.625 ns before its clock
* edge (50 %: the previous path's decision lands), the last step then brings it within 50 ps to
* the value under test, which stays quiet until 0.625 ns after the edge; then the path's own
* charge moves it 0.9 V against the decision within 50 ps, and the later slices' steps (edge +
* 1.875 and + 3.125 ns, at most 0.9 V each) take it to the next period's opposite side, from
* where the next period's last step (edge + 9.375 ns) leaves before the decision is read.
* Per common mode:
*  1a coarse threshold: a ramp of 4 mV per clock from -100 to +96 mV and back, going up with the
*     history from below, going down with it from above, its own charge left out (the window stays
*     closed to 1.875 ns after each edge, as in tb_comparator_tres, whose header says why); each
*     decision read by the sign it holds at the end of its period; the first "+" going up and the
*     first "-" going down each lie within 4 mV above / below their switch points (+/-96 mV).
*  1b fine threshold: one "-" decision 10 mV below the up bracket (the coarse "+" point -5 to
*     +1 mV), a ramp of 0.2 mV per clock up over it, then one down over the down bracket (the
*     coarse "-" point +5 to -1 mV), with the same history; threshold = mean of the input at the
*     first "+" held going up and the first "-" held going down (+/-0.1 mV): the two lie apart by
*     twice the memory the last step leaves (printed), and their mean is still the threshold.
*  2  ten decisions, one per clock period (edges at 5, 15, ... 95 ns; the input's value changes
*     4.375 ns after each edge, with a slice step, while the latch resets), threshold plus
*        -50  +1  -1  +1  -1  +50  -1  +1  -1  +1  mV,
*     so every 1 mV decision follows the opposite decision, one of each sign follows a large
*     opposite decision (-50 then +1, +50 then -1), and the two large ones follow 1 mV ones; each
*     with the modulator's history in full: the input 0.9 V on the opposite side until its last
*     step 0.625 ns before the edge, 0.9 V against the decision from 0.625 ns after it.
* RESULT: the number of decisions lost over all common modes (30 decisions). If a threshold is
* not found (no switch point inside the ramps) the sequence runs around 0 mV and the INFO line
* says so: the count then still shows what the comparator writes. INFO lines per common mode:
* the threshold, the count, and each decision's held swing: its sign-true (outp - outn) at the
* end of its period, as a fraction of VDD (negative where a decision was lost the other way),
* in the order of the sequence (no least of them is taken or reported).
* Every analysis prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
.include comparator_harness.inc
.include corner.spice
* d = ramp + sequence + threshold + history (each altered between analyses)
Vramp d1 0 pwl(0 0 1n 0)
Vseq d2 d1 pwl(0 0 1n 0)
Vth d3 d2 dc 0
* the history: h = -0.9 V x s x window (as in tb_comparator_tres); the window is 0 from 0.625 ns
* before each rising edge (50 %: 5.025 ns + 10 ns k) to 0.625 ns after it, with 50 ps steps; s
* per period (altered)
Bhist d d3 V = -0.9 * v(hsg) * v(hwin)
Vhwin hwin 0 pulse(1 0 4.4n 50p 50p 1.2n 10n)
Vhsg hsg 0 pwl(0 0 1n 0)
.control
let vs = @vdd[dc]
let v90 = 0.9 * vs
* the common-mode window (V)
compose cms values 0.85 0.9 0.95
* the sequence (V, beyond the threshold), one value per clock period
let seq = vector(10)
let seq[0] = -50m
let seq[1] = 1m
let seq[2] = -1m
let seq[3] = 1m
let seq[4] = -1m
let seq[5] = 50m
let seq[6] = -1m
let seq[7] = 1m
let seq[8] = -1m
let seq[9] = 1m
* what lives across analyses is made here, in the const plot (setplot const; destroy all before
* each analysis keeps one analysis in memory)
let ncm = length(cms)
let nseq = length(seq)
let ic = 0
let nlost = 0
let k_cm = 0
let k_lo = 0
let k_hi = 0
let k_th = 0
let k_found = 0
let k_nup = 0
let k_t1 = 0
let k_t2 = 0
let k_tr = 0
let k_lost = 0
let k_sw = vector(1)
let k = 0
let k_tend = 0
let s0 = 0
let s1 = 0
let te = 0
let pw = vector(4 * nseq)
let sw = vector(2 + 8 * (nseq - 1))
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
  let k_found = 1
  * ---- 1a coarse ramp: 4 mV per 10 ns clock; edges at 5 + 10 k ns see -100 .. +96 mV going up
  * (k = 0 .. 49), +96 .. -100 mV going down (k = 50 .. 99); the history turns after the 495 ns
  * edge, while the window is closed (at 496.9 ns one step to the side above, 0.9 V)
  alter @vramp[pwl] = [ 0 -102m 500n 98m 1000n -102m ]
  alter @vseq[pwl] = [ 0 0 1n 0 ]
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
    let k_lo = vup - 5m
    let k_hi = vdn + 5m
  else
    let k_found = 0
    let k_lo = -5m
    let k_hi = 5m
  end
  * ---- 1b fine ramps 0.2 mV per clock, k_nup clocks each: the edge at 15 ns sees k_lo, each next
  * edge 0.2 mV more, up to the last edge before k_t1; from there the edges see k_hi, each next
  * 0.2 mV less; a "-" at the 5 ns edge first; the history turns after the last edge going up,
  * while the window is closed (as in 1a)
  let k_nup = 30
  let k_t1 = 10n + k_nup * 10n
  let k_t2 = 10n + 2 * k_nup * 10n
  let k_tr = k_t2 + 5n
  let r0 = k_lo - 0.1m
  let r1 = r0 + k_nup * 0.2m
  let q0 = k_hi + 0.1m
  let q1 = q0 - k_nup * 0.2m
  let pre = k_lo - 10m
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
  if (k_found gt 0) and (vpre lt 0) and (kup gt 1) and (kdn gt k_nup + 1)
    let eup = 5n + 10n * kup
    let edn = 5n + 10n * kdn
    meas tran vup find v(d) at=$&eup
    meas tran vdn find v(d) at=$&edn
    let k_th = (vup + vdn) / 2
    let thmv = 1e3 * k_th
    let upmv = 1e3 * vup
    let dnmv = 1e3 * vdn
    let memmv = 1e3 * (vup - vdn) / 2
    echo "INFO comp.lost vcm $&k_cm threshold_mV $&thmv (first + written going up at $&upmv, first - going down at $&dnmv: memory $&memmv mV)"
  else
    let k_found = 0
    let k_th = 0
    echo "INFO comp.lost vcm $&k_cm threshold not found (no switch point inside the ramps, or the fine ramp's conditioning - decision not held): sequence around 0 mV"
  end
  * ---- 2: the sequence, value k from 4.375 ns after edge k-1 (during reset, with a slice step) to
  * 4.375 ns after edge k; the history's sign s follows it (its steps at edge + 1.875 ns, half way,
  * and + 3.125 ns)
  let k = 0
  let pw = vector(4 * nseq)
  let sw = vector(2 + 8 * (nseq - 1))
  let sw[1] = seq[0] / abs(seq[0])
  while k lt nseq
    let pw[4 * k] = 10n * k - 0.6n
    let pw[4 * k + 1] = seq[k]
    let pw[4 * k + 2] = 10n * k + 9.35n
    let pw[4 * k + 3] = seq[k]
    if k lt nseq - 1
      let s0 = seq[k] / abs(seq[k])
      let s1 = seq[k + 1] / abs(seq[k + 1])
      let te = 5.025n + 10n * k
      let sw[8 * k + 2] = te + 1.875n
      let sw[8 * k + 3] = s0
      let sw[8 * k + 4] = te + 1.925n
      let sw[8 * k + 5] = (s0 + s1) / 2
      let sw[8 * k + 6] = te + 3.125n
      let sw[8 * k + 7] = (s0 + s1) / 2
      let sw[8 * k + 8] = te + 3.175n
      let sw[8 * k + 9] = s1
    end
    let k = k + 1
  end
  let pw[0] = 0
  alter @vseq[pwl] = pw
  alter @vhsg[pwl] = sw
  alter @vhwin[pulse] = [ 1 0 4.4n 50p 50p 1.2n 10n ]
  alter @vramp[pwl] = [ 0 0 1n 0 ]
  alter vth dc = $&k_th
  let k_tend = 10n * nseq + 5n
  setplot const
  destroy all
  tran 10p $&k_tend
  meas tran cvp avg v(inp)
  meas tran cvn avg v(inn)
  let cvm = (cvp + cvn) / 2
  echo "COND vcm $&cvm"
  let vod = v(outp) - v(outn)
  let k_lost = 0
  let k_sw = vector(nseq) * 0
  let k = 0
  while k lt nseq
    let tk = 5n + 10n * k + 9.9n
    let sk = seq[k] / abs(seq[k])
    let hk = 0
    meas tran hk find vod at=$&tk
    let k_sw[k] = sk * hk / vs
    if (sk * hk) lt v90
      let k_lost = k_lost + 1
      let smv = 1e3 * seq[k]
      echo "tb_comparator_lost: vcm $&k_cm: decision $&k (threshold + $&smv mV) lost: held $&hk V at the end of its period"
    end
    let k = k + 1
  end
  echo INFO comp.lost vcm $&k_cm lost $&k_lost of $&nseq held_swing_VDD $&k_sw
  let nlost = nlost + k_lost
  let ic = ic + 1
end
echo "RESULT comp.lost $&nlost"
.endc
.include comparator_conditions.inc
.end
