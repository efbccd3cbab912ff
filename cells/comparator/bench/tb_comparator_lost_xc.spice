* tb_comparator_lost_xc -- cross-check of row comp.lost (decisions lost over the common-mode
* window 0.85, 0.9, 0.95 V), counted another way than tb_comparator_lost.
* Stimulus, clock and load: comparator_harness.inc; Vcm altered between analyses, each analysis
* prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
* How it differs from the first bench, at each common mode:
* - threshold: bisection on a DC-held input (never ramped), twice: after a "+" decision and after
*   a "-" decision (d = +/-10 mV in the period before); 8 halvings of [-10, +10] mV leave a
*   bracket of 0.08 mV; threshold = mean of the two. Where small decisions are lost the two
*   spread apart (printed); their mean is still the threshold. The first bench ramps 2 mV and
*   then 0.2 mV per clock, up and down.
* - sequence: threshold plus
*      +10  -1  +1  -1  +1  -10  +1  -1  +1  -1  mV
*   (opposite order and another large amplitude: each 1 mV decision follows the opposite one,
*   -1 follows a large "+", +1 a large "-"), the input changing 2.5 ns before each clock edge;
*   the first bench runs -50 +1 -1 +1 -1 +50 -1 +1 -1 +1 mV, changing 6 ns before each edge.
* - detection: a decision counts as written when the sign-true outp - outn stays beyond 0.9 VDD
*   over the whole second half of its period (its minimum from 5 ns to 9.9 ns after its edge);
*   the first bench reads it at one instant, 9.9 ns after the edge.
* - common modes visited high to low (0.95, 0.9, 0.85 V); the first bench goes low to high.
* RESULT: the number of decisions lost over all common modes (30 decisions). If a bisection
* does not converge inside +/-10 mV the sequence runs around 0 mV and the INFO line says so.
.include comparator_harness.inc
.include corner.spice
* d = vpre (conditioning input, bisection only) + vx (held DC: the trial input, or the threshold)
* + vseq (the sequence)
Vx d d1 dc 0
Vpre d1 d2 pwl(0 0 9n 0 9.05n 0 30n 0)
Vseq d2 0 pwl(0 0 1n 0)
.control
let vs = @vdd[dc]
let v90 = 0.9 * vs
let vbig = 10m
let nbis = 8
compose cms values 0.95 0.9 0.85
let seq = vector(10)
let seq[0] = 10m
let seq[1] = -1m
let seq[2] = 1m
let seq[3] = -1m
let seq[4] = 1m
let seq[5] = -10m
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
let k_worst = 0
let k_tend = 10n * nseq + 5n
while ic lt ncm
  let k_cm = cms[ic]
  alter vcm dc = $&k_cm
  alter @vseq[pwl] = [ 0 0 1n 0 ]
  let conv = 1
* ---- threshold: two bisections, conditioning decision positive (pp = 1) and negative (pp = -1)
  let pp = 1
  let ib = 0
  while ib lt 2
    let lo = -vbig
    let hi = vbig
    let i = 0
    while i lt nbis
      let xin = (lo + hi) / 2
      let pre = pp * vbig - xin
      alter vx dc = $&xin
      alter @vpre[pwl] = [ 0 $&pre 9n $&pre 9.05n 0 30n 0 ]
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
    echo "INFO comp.lost_xc vcm $&k_cm threshold not found (bisection left +/-10 mV or a conditioning decision was not written): sequence around 0 mV"
  end
* ---- the sequence: value k from 2.5 ns before edge k to 2.5 ns before edge k+1
  let pw = vector(4 * nseq)
  let k = 0
  while k lt nseq
    let pw[4 * k] = 10n * k + 2.55n
    let pw[4 * k + 1] = seq[k]
    let pw[4 * k + 2] = 10n * k + 12.5n
    let pw[4 * k + 3] = seq[k]
    let k = k + 1
  end
  let pw[0] = 0
  alter @vseq[pwl] = pw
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
  let k_worst = 1e3
  let k = 0
  while k lt nseq
    let sk = seq[k] / abs(seq[k])
    let svod = sk * vod
    let ta = 5n + 10n * k + 5n
    let tb = 5n + 10n * k + 9.9n
*   impossible value first: a failed measure counts as lost
    let mk = -1e3
    meas tran mk min svod from=$&ta to=$&tb
    let k_worst = min(k_worst, mk / vs)
    if mk lt v90
      let k_lost = k_lost + 1
      let smv = 1e3 * seq[k]
      echo "tb_comparator_lost_xc: vcm $&k_cm: decision $&k (threshold + $&smv mV) lost: sign-true outp - outn fell to $&mk V in the second half of its period"
    end
    let k = k + 1
  end
  echo "INFO comp.lost_xc vcm $&k_cm lost $&k_lost of $&nseq, worst held swing $&k_worst VDD"
  let nlost = nlost + k_lost
  let ic = ic + 1
end
echo "RESULT comp.lost $&nlost"
.endc
.include comparator_conditions.inc
.end
