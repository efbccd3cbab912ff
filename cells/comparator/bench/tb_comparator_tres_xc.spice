* tb_comparator_tres_xc -- cross-check of row comp.tres (resolution time at 1 mV overdrive),
* measured another way than tb_comparator_tres. Stimulus, clock and load: comparator_harness.inc.
* How it differs from the first bench:
* - threshold: bisection on a DC-held differential input (the source is altered between short
*   transients, never ramped), done twice: once with the decision before it positive and once
*   negative (d = +/-10 mV in the period before); threshold = mean of the two, their difference
*   is printed as the hysteresis. The first bench ramps 0.1 mV per clock up and down.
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
* Reports the worse polarity; INFO lines give each polarity's value and the single-ended VDD/2
* crossing time of each output. A figure counts only when every decision (the two conditioning
* ones included) is right for the sign of its overdrive and still held within 5 % of the rails
* at the end of its period; else no RESULT is printed.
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
let vres = 10u
let fails = 0
* ---- threshold: two bisections, conditioning decision positive (pp = 1) and negative (pp = -1)
let thr = vector(2)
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
    tran 10p 25n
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
*   the conditioning decision must be right and held
    if (dprior * pp) lt (0.9 * vs)
      let fails = fails + 1
      echo "tb_comparator_tres_xc: conditioning decision wrong or not held: $&dprior (x = $&xin)"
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
    echo "tb_comparator_tres_xc: threshold not inside +/- 10 mV"
  end
  let pp = -1
  let ib = ib + 1
end
let vth = (thr[0] + thr[1]) / 2
let vth_mv = 1e3 * vth
let thp_mv = 1e3 * thr[0]
let thn_mv = 1e3 * thr[1]
let hyst_uv = 1e6 * (thr[0] - thr[1])
echo "INFO comp.vth_mV $&vth_mv"
echo "INFO comp.vth_after_pos_mV $&thp_mv"
echo "INFO comp.vth_after_neg_mV $&thn_mv"
echo "INFO comp.vth_hyst_uV $&hyst_uv"
* ---- resolution time, one transient per polarity: sg = 1 (outp wins), then sg = -1 (outn wins);
* the last transient is the conditions' analysis (two rising clock edges, 5 and 15 ns)
let tres = vector(2)
let sg = 1
let ip = 0
while ip lt 2
  let xin = vth + sg * odrive
  let pre = -sg * vbig - xin
  alter vx dc = $&xin
  alter @vpre[pwl] = [ 0 $&pre 9n $&pre 9.05n 0 30n 0 ]
  if ip eq 1
    setplot const
    destroy all
  end
  tran 5p 25n
* the winning output (rising) and the losing one (falling)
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
* right and held: conditioning decision (end of first period) the opposite, measured one at the
* end of its period on the rails within 5 %, all crossings after the measured clock edge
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
      echo "INFO comp.tres_pos_ns $&tr_ns"
      echo "INFO comp.tres_pos_outp95_ns $&twn"
      echo "INFO comp.tres_pos_outn05_ns $&tln"
      echo "INFO comp.t50_pos_outp_rise_ns $&tw50n"
      echo "INFO comp.t50_pos_outn_fall_ns $&tl50n"
    else
      echo "INFO comp.tres_neg_ns $&tr_ns"
      echo "INFO comp.tres_neg_outn95_ns $&twn"
      echo "INFO comp.tres_neg_outp05_ns $&tln"
      echo "INFO comp.t50_neg_outn_rise_ns $&tw50n"
      echo "INFO comp.t50_neg_outp_fall_ns $&tl50n"
    end
*   an output that reached its level, left it and came back is reported at its return
    if (tw95a lt tw95 - 1p) or (tl05a lt tl05 - 1p)
      echo "INFO comp.tres_xc: polarity $&sg: an output left its rail band and returned"
    end
  else
    let fails = fails + 1
    echo "tb_comparator_tres_xc: polarity $&sg: decision wrong or not held: before $&w1 $&l1, end $&w2 $&l2 (winner, loser)"
  end
  let sg = -1
  let ip = ip + 1
end
if fails eq 0
  let tres_ns = 1e9 * max(tres[0], tres[1])
  echo "RESULT comp.tres $&tres_ns"
else
  echo "tb_comparator_tres_xc: $&fails check(s) failed, no figure"
end
.endc
.include comparator_conditions.inc
.end
