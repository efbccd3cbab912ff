* tb_comparator_tres_xc -- cross-check of row comp.tres (resolution time at 1 mV overdrive, worst
* over the common-mode window 0.85, 0.9, 0.95 V), measured another way than tb_comparator_tres.
* Stimulus, clock and load: comparator_harness.inc; Vcm altered between analyses, each analysis
* prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
* How it differs from the first bench, at each common mode:
* - threshold: bisection on a DC-held differential input (the source is altered between short
*   transients, never ramped), done twice: once with the decision before it positive and once
*   negative (d = +/-10 mV in the period before); threshold = mean of the two, their difference
*   is printed as the hysteresis. The first bench ramps 2 mV and then 0.1 mV per clock, up and
*   down.
* - overdrive: threshold + 1 mV and threshold - 1 mV each in a transient of its own, decided at
*   the second rising clock edge (15 ns), after a first decision at 5 ns on the opposite large
*   input (-/+10 mV), so each measured decision follows the opposite decision. The first bench
*   runs +1 / -1 / +1 mV in one transient.
* - end point: the clock's rising 50 % crossing to the later of the two single-ended outputs
*   reaching its rail within 5 % of VDD (rising output >= 0.95 VDD, falling output <= 0.05 VDD),
*   each taken at its last crossing of that level (the level held from there on); the first
*   bench takes the first time |outp - outn| = 0.9 VDD. Both within 5 % implies |outp - outn|
*   >= 0.9 VDD, so this figure is never shorter than the first bench's for the same waveform; it
*   is longer when one output lags the other.
* - common modes: visited high to low (0.95, 0.9, 0.85 V); the first bench goes low to high.
* Reports the worse polarity at the worst common mode; INFO lines give each common mode's
* threshold and each polarity's value and single-ended VDD/2 crossing times. A figure counts only
* when every decision (the conditioning ones included) is right for the sign of its overdrive and
* still held within 5 % of the rails at the end of its period; else no RESULT is printed.
.include comparator_harness.inc
.include corner.spice
* d = vpre (the conditioning input in the first period, zero from 9.05 ns) + vx (held DC)
Vx d d1 dc 0
Vpre d1 0 pwl(0 0 9n 0 9.05n 0 30n 0)
.control
* levels from the supply this corner runs at
let vs = @vdd[dc]
let vhalf = vs / 2
let vhi = 0.95 * vs
let vlo = 0.05 * vs
let vbig = 10m
let odrive = 1m
let vres = 20u
let fails = 0
let worst = 0
* the common-mode window (V), high to low
compose cms values 0.95 0.9 0.85
let ncm = length(cms)
* everything that lives across analyses is made here, in the const plot; every analysis starts
* with setplot const; destroy all
let ic = 0
let k_cm = 0
let thr = vector(2)
let tres = vector(2)
let pp = 1
let ib = 0
let lo = 0
let hi = 0
let xin = 0
let pre = 0
let dprior = 0
let dec = 0
let vth = 0
let sg = 1
let ip = 0
let cmok = 1
while ic lt ncm
  let k_cm = cms[ic]
  alter vcm dc = $&k_cm
  let cmok = 1
* ---- threshold: two bisections, conditioning decision positive (pp = 1) and negative (pp = -1)
  let pp = 1
  let ib = 0
  while ib lt 2
    let lo = -vbig
    let hi = vbig
    while (hi - lo) gt vres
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
      let dprior = d1x
      let dec = d2x
*     the conditioning decision must be right and held
      if (dprior * pp) lt (0.9 * vs)
        let fails = fails + 1
        let cmok = 0
        echo "tb_comparator_tres_xc: vcm $&k_cm: conditioning decision wrong or not held: $&dprior (x = $&xin)"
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
      let cmok = 0
      echo "tb_comparator_tres_xc: vcm $&k_cm: threshold not inside +/- 10 mV"
    end
    let pp = -1
    let ib = ib + 1
  end
  let vth = (thr[0] + thr[1]) / 2
  let vth_mv = 1e3 * vth
  let thp_mv = 1e3 * thr[0]
  let thn_mv = 1e3 * thr[1]
  let hyst_uv = 1e6 * (thr[0] - thr[1])
  echo "INFO comp.vth_mV vcm $&k_cm $&vth_mv (after pos $&thp_mv, after neg $&thn_mv, hysteresis $&hyst_uv uV)"
* ---- resolution time, one transient per polarity: sg = 1 (outp wins), then sg = -1 (outn wins);
* the last transient is the conditions' analysis (two rising clock edges, 5 and 15 ns)
  let sg = 1
  let ip = 0
  while ip lt 2
    let xin = vth + sg * odrive
    let pre = -sg * vbig - xin
    alter vx dc = $&xin
    alter @vpre[pwl] = [ 0 $&pre 9n $&pre 9.05n 0 30n 0 ]
    setplot const
    destroy all
    tran 5p 25n
    meas tran cvp avg v(inp)
    meas tran cvn avg v(inn)
    let cvm = (cvp + cvn) / 2
    echo "COND vcm $&cvm"
*   the winning output (rising) and the losing one (falling)
    if sg gt 0
      let vw = v(outp)
      let vl = v(outn)
    else
      let vw = v(outn)
      let vl = v(outp)
    end
    let tck = -1
    let tw95 = -1
    let tl05 = -1
    let tw50 = -1
    let tl50 = -1
    let tw95a = -1
    let tl05a = -1
    let w1 = 0
    let l1 = 0
    let w2 = 0
    let l2 = 0
    meas tran tck when v(clk)=$&vhalf rise=2
    meas tran tw95 when vw=$&vhi rise=LAST
    meas tran tl05 when vl=$&vlo fall=LAST
    meas tran tw50 when vw=$&vhalf rise=LAST
    meas tran tl50 when vl=$&vhalf fall=LAST
    meas tran tw95a when vw=$&vhi rise=1 td=10n
    meas tran tl05a when vl=$&vlo fall=1 td=10n
    meas tran w1 find vw at=14.9n
    meas tran l1 find vl at=14.9n
    meas tran w2 find vw at=24.9n
    meas tran l2 find vl at=24.9n
*   right and held: conditioning decision (end of first period) the opposite, measured one at the
*   end of its period on the rails within 5 %, all crossings after the measured clock edge
    let ok = (w1 le vlo) and (l1 ge vhi) and (w2 ge vhi) and (l2 le vlo)
    let ok = ok and (tck gt 0) and (tw95 gt tck) and (tl05 gt tck) and (tw50 gt tck) and (tl50 gt tck)
    if ok
      let tres[ip] = max(tw95, tl05) - tck
      let twn = 1e9 * (tw95 - tck)
      let tln = 1e9 * (tl05 - tck)
      let tw50n = 1e9 * (tw50 - tck)
      let tl50n = 1e9 * (tl50 - tck)
      let tr_ns = 1e9 * tres[ip]
      if sg gt 0
        echo "INFO comp.tres_ns vcm $&k_cm pos $&tr_ns (outp 95 % $&twn, outn 5 % $&tln; VDD/2: outp rise $&tw50n, outn fall $&tl50n)"
      else
        echo "INFO comp.tres_ns vcm $&k_cm neg $&tr_ns (outn 95 % $&twn, outp 5 % $&tln; VDD/2: outn rise $&tw50n, outp fall $&tl50n)"
      end
*     an output that reached its level, left it and came back is reported at its return
      if (tw95a lt tw95 - 1p) or (tl05a lt tl05 - 1p)
        echo "INFO comp.tres_xc: vcm $&k_cm polarity $&sg: an output left its rail band and returned"
      end
    else
      let fails = fails + 1
      let cmok = 0
      echo "tb_comparator_tres_xc: vcm $&k_cm polarity $&sg: decision wrong or not held: before $&w1 $&l1, end $&w2 $&l2 (winner, loser)"
    end
    let sg = -1
    let ip = ip + 1
  end
  if cmok
    let worst = max(worst, max(tres[0], tres[1]))
  end
  let ic = ic + 1
end
if fails eq 0
  let tres_ns = 1e9 * worst
  echo "RESULT comp.tres $&tres_ns"
else
  echo "tb_comparator_tres_xc: $&fails check(s) failed, no figure"
end
.endc
.include comparator_conditions.inc
.end
