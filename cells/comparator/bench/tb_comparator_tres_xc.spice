* tb_comparator_tres_xc -- cross-check of row comp.tres (resolution time at 1 mV overdrive, worst
* over the common-mode window 0.85, 0.9, 0.95 V), measured another way than tb_comparator_tres.
* Stimulus, clock and load: comparator_harness.inc; Vcm altered between analyses, each analysis
* prints "COND vcm" (mean of v(inp), v(inn) over it) for the conditions test.
* The input's timing is the first bench's (the modulator's, spec/hand_analysis.md, Sec. 3.6, 4.1
* and 4.4): every decision after a conditioning one has its last step 0.625 ns before its clock
* edge (50 %), within 50 ps, 0.9 V from the side opposite to the decision it is to take (h =
* -0.9 V x s, s that decision's sign: Bhist, nodes hsg and hwin as in tb_comparator_tres); the
* input is then quiet until 0.625 ns after the edge, where the measured decisions get their own
* charge, 0.9 V against them within 50 ps; the next slices' steps (edge + 1.875 and + 3.125 ns)
* take it to the side opposite to a next, opposite decision, so the next period's last step (edge
* + 9.375 ns), before they are read, is 0.9 V against them too; the conditioning decision (5 ns)
* is on a quiet input, and the input moves to the opposite side in two steps at 6.9 and 8.15 ns
* (edge + 1.875 and + 3.125 ns). A bisection trial keeps its input from its last step (14.4 ns)
* to the end of the trial (25 ns), where its decision is read: no own charge (the input 0.9 V
* against a held decision while the clock falls overturns it, so there would be no threshold to
* find; the first bench's threshold ramps leave it out as well, their input changing again
* 1.875 ns after each edge).
* How it differs from the first bench, at each common mode:
* - threshold: bisection on a DC-held differential input (the source is altered between short
*   transients, never ramped), done twice: once with the decision before it positive and the
*   history from above, once negative and from below (d = +/-100 mV in the period before);
*   threshold = mean of the two, their difference is printed as the hysteresis (the memory, twice
*   over). The first bench ramps 4 mV and then 0.1 mV per clock, up and down.
* - overdrive: threshold + 1 mV and threshold - 1 mV each in a transient of its own, decided at
*   the second rising clock edge (15 ns), after a first decision at 5 ns on the opposite large
*   input (-/+100 mV), so each measured decision follows the opposite decision. The first bench
*   runs +1 / -1 / +1 mV in one transient.
* - end point: the clock's rising 50 % crossing to the later of the two single-ended outputs
*   reaching its rail within 5 % of VDD (rising output >= 0.95 VDD, falling output <= 0.05 VDD),
*   each taken at its last crossing of that level (the level held from there on); the first
*   bench takes the first time |outp - outn| = 0.9 VDD. Both within 5 % implies |outp - outn|
*   >= 0.9 VDD, so this figure is never shorter than the first bench's for the same waveform; it
*   is longer when one output lags the other. A measured decision wrong or not held within 5 % of
*   the rails at the end of its period counts as the whole period, read from the clock as the
*   period before it (the first bench reads the one after it).
* - common modes: visited high to low (0.95, 0.9, 0.85 V); the first bench goes low to high.
* Reports the worse polarity at the worst common mode; INFO lines give each common mode's
* threshold and each polarity's value and single-ended VDD/2 crossing times. A figure counts only
* when every conditioning decision is right for the sign of its input and held within 5 % of the
* rails at the end of its period, and every threshold is found; else no RESULT is printed.
.include comparator_harness.inc
.include corner.spice
* d = vpre (the conditioning input in the first period, zero from 6.95 ns) + vx (held DC)
* + the history h = -0.9 V x s x window (as in tb_comparator_tres)
Vx d3 d1 dc 0
Vpre d1 0 pwl(0 0 6.9n 0 6.95n 0 30n 0)
Bhist d d3 V = -0.9 * v(hsg) * v(hwin)
Vhwin hwin 0 pulse(1 0 4.4n 50p 50p 1.2n 10n)
Vhsg hsg 0 pwl(0 0 1n 0)
.control
* levels from the supply this corner runs at
let vs = @vdd[dc]
let vhalf = vs / 2
let vhi = 0.95 * vs
let vlo = 0.05 * vs
let vbig = 100m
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
let hfull = 0
let hhalf = 0
let hnext = 0
let tck1 = -1
while ic lt ncm
  let k_cm = cms[ic]
  alter vcm dc = $&k_cm
  let cmok = 1
* ---- threshold: two bisections, conditioning decision positive (pp = 1) and negative (pp = -1),
* the history on the conditioning decision's side (s = -pp: the trial approaches from there)
  let pp = 1
  let ib = 0
  while ib lt 2
    let hfull = -pp
    let hhalf = -pp / 2
    let lo = -vbig
    let hi = vbig
    while (hi - lo) gt vres
      let xin = (lo + hi) / 2
      let pre = pp * vbig - xin
      alter vx dc = $&xin
      alter @vpre[pwl] = [ 0 $&pre 6.9n $&pre 6.95n 0 30n 0 ]
      alter @vhwin[pulse] = [ 1 0 14.4n 50p 50p 20n 30n ]
      alter @vhsg[pwl] = [ 0 0 6.9n 0 6.95n $&hhalf 8.15n $&hhalf 8.2n $&hfull ]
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
      echo "tb_comparator_tres_xc: vcm $&k_cm: threshold not inside +/- 100 mV"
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
    let hfull = sg
    let hhalf = sg / 2
    let hnext = -sg
    alter vx dc = $&xin
    alter @vpre[pwl] = [ 0 $&pre 6.9n $&pre 6.95n 0 30n 0 ]
    alter @vhwin[pulse] = [ 1 0 4.4n 50p 50p 1.2n 10n ]
    alter @vhsg[pwl] = [ 0 0 6.9n 0 6.95n $&hhalf 8.15n $&hhalf 8.2n $&hfull 16.9n $&hfull 16.95n 0 18.15n 0 18.2n $&hnext ]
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
    let tck1 = -1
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
    meas tran tck1 when v(clk)=$&vhalf rise=1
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
*   the conditioning decision (end of the first period) the opposite of the measured one, on the
*   rails within 5 %: else no figure
    if (w1 le vlo) and (l1 ge vhi) and (tck gt 0) and (tck1 gt 0)
*     right and held: the measured decision at the end of its period on the rails within 5 %,
*     all crossings after the measured clock edge; else it counts as the whole period
      let ok = (w2 ge vhi) and (l2 le vlo)
      let ok = ok and (tw95 gt tck) and (tl05 gt tck) and (tw50 gt tck) and (tl50 gt tck)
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
*       an output that reached its level, left it and came back is reported at its return
        if (tw95a lt tw95 - 1p) or (tl05a lt tl05 - 1p)
          echo "INFO comp.tres_xc: vcm $&k_cm polarity $&sg: an output left its rail band and returned"
        end
      else
        let tres[ip] = tck - tck1
        let tr_ns = 1e9 * tres[ip]
        echo "INFO comp.tres_xc: vcm $&k_cm polarity $&sg: decision wrong or not held (end $&w2 $&l2, winner, loser): counted as the whole period, $&tr_ns ns"
      end
    else
      let fails = fails + 1
      let cmok = 0
      echo "tb_comparator_tres_xc: vcm $&k_cm polarity $&sg: conditioning decision wrong or not held: $&w1 $&l1 (winner, loser)"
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
