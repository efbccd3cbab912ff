* tb_comparator_lost -- row comp.lost: decisions lost, at every input common mode of the window
* the integrator presents (Vcm 0.85, 0.9, 0.95 V; Vcm altered between analyses). A decision is
* lost when, at the end of its period (9.9 ns after its clock edge, just before the next one),
* the held output is not of its input's sign beyond 0.9 VDD: a held stale value (the previous,
* opposite decision), a wrong decision or one written only part way all count.
* Stimulus, clock and load: comparator_harness.inc. Per common mode:
*  1a coarse threshold: a ramp of 2 mV per clock from -16 to +16 mV and back; the first "+"
*     decision going up and the first "-" going down bracket the threshold (range +/-15 mV).
*  1b fine threshold: one "-" decision at 10 mV below that bracket, then a ramp of 0.2 mV per
*     clock from 1 mV below the bracket to 1 mV above it and back; threshold = mean of the input
*     at the first "+" written going up and the first "-" written going down (+/-0.1 mV). Where
*     small decisions are lost the two spread apart (printed): their mean is still the threshold.
*  2  ten decisions, one per clock period (edges at 5, 15, ... 95 ns; the input changes 4 ns
*     after each edge, while the latch resets, 6 ns before the next), threshold plus
*        -50  +1  -1  +1  -1  +50  -1  +1  -1  +1  mV,
*     so every 1 mV decision follows the opposite decision, one of each sign follows a large
*     opposite decision (-50 then +1, +50 then -1), and the two large ones follow 1 mV ones.
* RESULT: the number of decisions lost over all common modes (30 decisions). If a threshold is
* not found (no switch point inside the ramps) the sequence runs around 0 mV and the INFO line
* says so: the count then still shows what the comparator writes. INFO lines per common mode:
* the threshold, the count, and the worst held swing: the smallest sign-true (outp - outn) at
* the end of a period, as a fraction of VDD (negative where a decision was lost the other way).
* Every analysis prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
.include comparator_harness.inc
.include corner.spice
* d = ramp + sequence + threshold (each altered between analyses)
Vramp d1 0 pwl(0 0 1n 0)
Vseq d2 d1 pwl(0 0 1n 0)
Vth d d2 dc 0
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
let k_lost = 0
let k_worst = 0
let k = 0
let k_tend = 0
while ic lt ncm
  let k_cm = cms[ic]
  alter vcm dc = $&k_cm
  let k_found = 1
  * ---- 1a coarse ramp: 2 mV per 10 ns clock; edges at 5 + 10 k ns see -15 .. +15 mV
  alter @vramp[pwl] = [ 0 -16m 160n 16m 320n -16m ]
  alter @vseq[pwl] = [ 0 0 1n 0 ]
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
    let k_found = 0
    let k_lo = -1m
    let k_hi = 1m
  end
  * ---- 1b fine ramp 0.2 mV per clock over [k_lo, k_hi]: the edge at 15 ns sees k_lo, each next
  * edge 0.2 mV more, up for k_nup clocks, then back down; a "-" at the 5 ns edge first
  let k_nup = ceil((k_hi - k_lo) / 0.2m)
  let k_t1 = 10n + k_nup * 10n
  let k_t2 = 10n + 2 * k_nup * 10n
  let r0 = k_lo - 0.1m
  let r1 = r0 + k_nup * 0.2m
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
  if (k_found gt 0) and (vpre lt 0) and (eup gt 15.5n) and (eup lt k_t1) and (edn gt k_t1 + 5.5n)
    meas tran vup find v(d) at=$&eup
    meas tran vdn find v(d) at=$&edn
    let k_th = (vup + vdn) / 2
    let thmv = 1e3 * k_th
    let upmv = 1e3 * vup
    let dnmv = 1e3 * vdn
    echo "INFO comp.lost vcm $&k_cm threshold_mV $&thmv (first + written going up at $&upmv, first - going down at $&dnmv)"
  else
    let k_found = 0
    let k_th = 0
    echo "INFO comp.lost vcm $&k_cm threshold not found (no switch point inside the ramps, or the fine ramp's conditioning - decision not held): sequence around 0 mV"
  end
  * ---- 2: the sequence, value k from 6 ns before edge k (during reset) to 6 ns before edge k+1
  let k = 0
  let pw = vector(4 * nseq)
  while k lt nseq
    let pw[4 * k] = 10n * k - 0.95n
    let pw[4 * k + 1] = seq[k]
    let pw[4 * k + 2] = 10n * k + 9n
    let pw[4 * k + 3] = seq[k]
    let k = k + 1
  end
  let pw[0] = 0
  alter @vseq[pwl] = pw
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
  let k_worst = 1e3
  let k = 0
  while k lt nseq
    let tk = 5n + 10n * k + 9.9n
    let sk = seq[k] / abs(seq[k])
    let hk = 0
    meas tran hk find vod at=$&tk
    let k_worst = min(k_worst, sk * hk / vs)
    if (sk * hk) lt v90
      let k_lost = k_lost + 1
      let smv = 1e3 * seq[k]
      echo "tb_comparator_lost: vcm $&k_cm: decision $&k (threshold + $&smv mV) lost: held $&hk V at the end of its period"
    end
    let k = k + 1
  end
  echo "INFO comp.lost vcm $&k_cm lost $&k_lost of $&nseq, worst held swing $&k_worst VDD"
  let nlost = nlost + k_lost
  let ic = ic + 1
end
echo "RESULT comp.lost $&nlost"
.endc
.include comparator_conditions.inc
.end
