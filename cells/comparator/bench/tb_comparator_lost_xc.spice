* tb_comparator_lost_xc -- cross-check of row comp.lost (decisions lost over the common-mode
* window 0.85, 0.9, 0.95 V), counted another way than tb_comparator_lost.
* Stimulus, clock and load: comparator_harness.inc; Vcm altered between analyses, each analysis
* prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
* The input's timing is the first bench's (the modulator's, spec/hand_analysis.md, Sec. 3.6, 4.1
* and 4.4; Bhist, nodes hsg and hwin as in tb_comparator_tres): every decision of the sequence
* has its last step 0.625 ns before its clock edge (50 %), within 50 ps, 0.9 V from the side
* opposite to it, the input then quiet until 0.625 ns after the edge, when its own charge moves
* it 0.9 V against the decision within 50 ps; the later slices' steps (edge + 1.875 and + 3.125
* ns) take the input to the next decision's opposite side, from where that decision's last step
* (edge + 9.375 ns) leaves while this one is still held.
* How it differs from the first bench, at each common mode:
* - threshold: bisection on a DC-held input (never ramped), twice: after a "+" decision with the
*   history from above and after a "-" decision with it from below (d = +/-100 mV in the period
*   before, on a quiet input; the trial's input then held from its last step, 0.625 ns before the
*   edge, to the end of the trial, where its decision is read: no own charge, as in
*   tb_comparator_tres_xc, whose header says why); 11 halvings of [-100, +100] mV
*   leave a bracket of 0.098 mV; threshold = mean of the two. The two lie apart by twice the
*   memory the last step leaves (printed); their mean is still the threshold. The first bench
*   ramps 4 mV and then 0.2 mV per clock, up and down.
* - sequence: threshold plus
*      +50  -1  +1  -1  +1  -50  +1  -1  +1  -1  mV
*   (the opposite order: each 1 mV decision follows the opposite one, -1 follows a large "+",
*   +1 a large "-"), each value reaching the input with the history's step 3.125 ns after the
*   edge before it; the first bench runs -50 +1 -1 +1 -1 +50 -1 +1 -1 +1 mV, each value changing
*   4.375 ns after the edge before it.
* - detection: a decision counts as written when the sign-true outp - outn stays beyond 0.9 VDD
*   over the whole second half of its period (its minimum from 5 ns to 9.9 ns after its edge);
*   the first bench reads it at one instant, 9.9 ns after the edge.
* - common modes visited high to low (0.95, 0.9, 0.85 V); the first bench goes low to high.
* RESULT: the number of decisions lost over all common modes (30 decisions). If a bisection
* does not converge inside +/-100 mV the sequence runs around 0 mV and the INFO line says so.
* INFO lines per common mode: the threshold, the count and each decision's held swing (its
* sign-true outp - outn at its lowest over the second half of its period, as a fraction of VDD),
* in the order of the sequence (no least of them is taken or reported).
.include comparator_harness.inc
.include corner.spice
* d = vpre (conditioning input, bisection only) + vx (held DC: the trial input, or the threshold)
* + vseq (the sequence) + the history h = -0.9 V x s x window (as in tb_comparator_tres)
Vx d3 d1 dc 0
Vpre d1 d2 pwl(0 0 6.9n 0 6.95n 0 30n 0)
Vseq d2 0 pwl(0 0 1n 0)
Bhist d d3 V = -0.9 * v(hsg) * v(hwin)
Vhwin hwin 0 pulse(1 0 4.4n 50p 50p 1.2n 10n)
Vhsg hsg 0 pwl(0 0 1n 0)
.control
let vs = @vdd[dc]
let v90 = 0.9 * vs
let vbig = 100m
let nbis = 11
compose cms values 0.95 0.9 0.85
let seq = vector(10)
let seq[0] = 50m
let seq[1] = -1m
let seq[2] = 1m
let seq[3] = -1m
let seq[4] = 1m
let seq[5] = -50m
let seq[6] = 1m
let seq[7] = -1m
let seq[8] = 1m
let seq[9] = -1m
* everything that lives across analyses is made here, in the const plot; every analysis starts
* with setplot const; destroy all
let ncm = length(cms)
let nseq = length(seq)
let ic = 0
let nlost = 0
let k_cm = 0
let thr = vector(2)
let conv = 1
let pp = 1
let ib = 0
let i = 0
let lo = 0
let hi = 0
let xin = 0
let pre = 0
let dec = 0
let vth = 0
let k = 0
let k_lost = 0
let k_sw = vector(1)
let k_tend = 10n * nseq + 5n
let hfull = 0
let hhalf = 0
let s0 = 0
let s1 = 0
let te = 0
let pw = vector(4 * nseq)
let sw = vector(2 + 8 * (nseq - 1))
while ic lt ncm
  let k_cm = cms[ic]
  alter vcm dc = $&k_cm
  alter @vseq[pwl] = [ 0 0 1n 0 ]
  let conv = 1
* ---- threshold: two bisections, conditioning decision positive (pp = 1) and negative (pp = -1),
* the history on the conditioning decision's side (s = -pp: the trial approaches from there), the
* trial's input held from its last step (14.4 ns) to the end of the trial
  alter @vhwin[pulse] = [ 1 0 14.4n 50p 50p 20n 30n ]
  let pp = 1
  let ib = 0
  while ib lt 2
    let hfull = -pp
    let hhalf = -pp / 2
    alter @vhsg[pwl] = [ 0 0 6.9n 0 6.95n $&hhalf 8.15n $&hhalf 8.2n $&hfull ]
    let lo = -vbig
    let hi = vbig
    let i = 0
    while i lt nbis
      let xin = (lo + hi) / 2
      let pre = pp * vbig - xin
      alter vx dc = $&xin
      alter @vpre[pwl] = [ 0 $&pre 6.9n $&pre 6.95n 0 30n 0 ]
      setplot const
      destroy all
      * maximum step 50 ps: a bisection trial is read only through the decision it holds (10 ps here
      * before: three times as long; a bracket may end a step away); the timed analyses keep their step
      tran 50p 25n
      meas tran cvp avg v(inp)
      meas tran cvn avg v(inn)
      let cvm = (cvp + cvn) / 2
      echo "COND vcm $&cvm"
      let vodx = v(outp) - v(outn)
      let d1x = 0
      let d2x = 0
      meas tran d1x find vodx at=14.9n
      meas tran d2x find vodx at=24.9n
      let dec = d2x
*     the conditioning decision must have been written
      if (d1x * pp) lt v90
        let conv = 0
      end
      if dec gt 0
        let hi = xin
      else
        let lo = xin
      end
      let i = i + 1
    end
    let thr[ib] = (lo + hi) / 2
    if (hi gt 0.999 * vbig) or (lo lt -0.999 * vbig)
      let conv = 0
    end
    let pp = -1
    let ib = ib + 1
  end
  if conv
    let vth = (thr[0] + thr[1]) / 2
    let thmv = 1e3 * vth
    let thp = 1e3 * thr[0]
    let thn = 1e3 * thr[1]
    echo "INFO comp.lost_xc vcm $&k_cm threshold_mV $&thmv (after a + $&thp, after a - $&thn)"
  else
    let vth = 0
    echo "INFO comp.lost_xc vcm $&k_cm threshold not found (bisection left +/-100 mV or a conditioning decision was not written): sequence around 0 mV"
  end
* ---- the sequence: value k from 3.125 ns after edge k-1 (with the history's step to its
* opposite side) to 3.125 ns after edge k; the history's sign s follows it (its steps at edge +
* 1.875 ns, half way, and + 3.125 ns)
  let pw = vector(4 * nseq)
  let sw = vector(2 + 8 * (nseq - 1))
  let sw[1] = seq[0] / abs(seq[0])
  let k = 0
  while k lt nseq
    let pw[4 * k] = 10n * k - 1.8n
    let pw[4 * k + 1] = seq[k]
    let pw[4 * k + 2] = 10n * k + 8.15n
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
  alter @vpre[pwl] = [ 0 0 1n 0 ]
  alter vx dc = $&vth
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
    let sk = seq[k] / abs(seq[k])
    let svod = sk * vod
    let ta = 5n + 10n * k + 5n
    let tb = 5n + 10n * k + 9.9n
*   impossible value first: a failed measure counts as lost
    let mk = -1e3
    meas tran mk min svod from=$&ta to=$&tb
    let k_sw[k] = mk / vs
    if mk lt v90
      let k_lost = k_lost + 1
      let smv = 1e3 * seq[k]
      echo "tb_comparator_lost_xc: vcm $&k_cm: decision $&k (threshold + $&smv mV) lost: sign-true outp - outn fell to $&mk V in the second half of its period"
    end
    let k = k + 1
  end
  echo INFO comp.lost_xc vcm $&k_cm lost $&k_lost of $&nseq held_swing_VDD $&k_sw
  let nlost = nlost + k_lost
  let ic = ic + 1
end
echo "RESULT comp.lost $&nlost"
.endc
.include comparator_conditions.inc
.end
