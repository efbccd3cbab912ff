* tb_comparator_kick_xc -- cross-check of rows comp.kick and comp.kickvth (tb_comparator_kick),
* measured another way, on the same source network (comparator_source.inc: 1 kOhm from an ideal
* source, 0.5 pF to ground, per input; X2 = the netlist on the ideal source).
* How it differs from the first bench:
* - thresholds: bisection on a DC-held input (each source altered between short transients, never
*   ramped), X1 and X2 each bisected on its own source in the same transients, each twice: after a
*   "+" and after a "-" decision (the input is +/-10 mV beyond x in the first period); threshold =
*   the mean of the two, each to 10 uV. The first bench ramps 0.05 mV per clock up and down.
* - kickback: not from the node voltages but from the comparator's input pin currents (the 0 V
*   sources Vpin_p / Vpin_n) and the network's element values read from the circuit: the
*   node of each side solves C dv/dt = (vsrc - v) / R - ipin, so
*     v(t) = exp(-t/RC) [ vsrc(0) + integral from 0 to t of (vsrc / R - ipin) / C exp(t'/RC) ]
*   (integ(), trapezoids on the simulator's time points; v(0) = vsrc(0) at the operating point,
*   where no pin current flows), and the kickback is (vp - vn) - (vsrcp - vsrcn).
* - stimulus: one transient per decision, the input held at X1's threshold +1 mV or -1 mV after
*   the opposite decision on -/+10 mV in the first period (the first bench runs +1 / -1 / +1 mV
*   in one transient); the time step is 2 ps (first: 5 ps).
* - window: the other paths' slices are taken from this clock's own falling edge (50 %), where the
*   next phase rises, to 0.1 ns before its next rising edge (7 Ts/K - 0.1 ns); the first bench
*   takes its rising edge + Ts/K to its next rising edge - 0.1 ns.
* RESULT comp.kick = the worse decision's largest |kickback| in that window (mV); RESULT
* comp.kickvth = |X1's threshold - X2's| (mV). A figure counts only when every decision (the
* conditioning ones included) is right and held beyond 0.9 VDD at the end of its period.
.include comparator_source.inc
.include corner.spice
* d = vpre (the conditioning input in the first period, zero from 9.05 ns) + vx (held DC); dref likewise
Vx d d1 dc 0
Vpre d1 0 pwl(0 0 9n 0 9.05n 0 30n 0)
Vx2 dref dr1 dc 0
Vpre2 dr1 0 pwl(0 0 9n 0 9.05n 0 30n 0)
.control
let vs = @vdd[dc]
let vhalf = vs / 2
let vbig = 10m
let odrive = 1m
let vres = 10u
let tslice = 1.25n
let fails = 0
* ---- thresholds: X1 (network) and X2 (ideal) bisected side by side, conditioning decision
* positive (pp = 1) then negative (pp = -1)
let thr1 = vector(2)
let thr2 = vector(2)
let pp = 1
let ib = 0
while ib lt 2
  let lo1 = -vbig
  let hi1 = vbig
  let lo2 = -vbig
  let hi2 = vbig
  while (hi1 - lo1) gt vres
    let x1 = (lo1 + hi1) / 2
    let x2 = (lo2 + hi2) / 2
    let pre1 = pp * vbig - x1
    let pre2 = pp * vbig - x2
    alter vx dc = $&x1
    alter vx2 dc = $&x2
    alter @vpre[pwl] = [ 0 $&pre1 9n $&pre1 9.05n 0 30n 0 ]
    alter @vpre2[pwl] = [ 0 $&pre2 9n $&pre2 9.05n 0 30n 0 ]
    * maximum step 50 ps: a bisection trial is read only through the decision it holds (10 ps here
    * before: three times as long; a bracket may end a step away); the timed analyses keep their step
    tran 50p 25n
    let vo1 = v(outp) - v(outn)
    let vo2 = v(outp2) - v(outn2)
    let p1 = 0
    let p2 = 0
    let e1 = 0
    let e2 = 0
    meas tran p1 find vo1 at=14.9n
    meas tran p2 find vo2 at=14.9n
    meas tran e1 find vo1 at=24.9n
    meas tran e2 find vo2 at=24.9n
    set sp1 = "$&p1"
    set sp2 = "$&p2"
    set se1 = "$&e1"
    set se2 = "$&e2"
    setplot const
    destroy all
    let dp1 = $sp1
    let dp2 = $sp2
    let de1 = $se1
    let de2 = $se2
*   the conditioning decisions must be right and held
    if ((dp1 * pp) lt (0.9 * vs)) or ((dp2 * pp) lt (0.9 * vs))
      let fails = fails + 1
      echo "tb_comparator_kick_xc: conditioning decision wrong or not held: $&dp1 $&dp2 (x = $&x1, $&x2)"
    end
    if de1 gt 0
      let hi1 = x1
    else
      let lo1 = x1
    end
    if de2 gt 0
      let hi2 = x2
    else
      let lo2 = x2
    end
  end
  let thr1[ib] = (lo1 + hi1) / 2
  let thr2[ib] = (lo2 + hi2) / 2
  if (hi1 ge vbig - vres) or (lo1 le vres - vbig) or (hi2 ge vbig - vres) or (lo2 le vres - vbig)
    let fails = fails + 1
    echo "tb_comparator_kick_xc: a threshold is not inside +/- 10 mV"
  end
  let pp = -1
  let ib = ib + 1
end
let vth1 = (thr1[0] + thr1[1]) / 2
let vth2 = (thr2[0] + thr2[1]) / 2
let th1_mv = 1e3 * vth1
let th2_mv = 1e3 * vth2
let sh_mv = th1_mv - th2_mv
let hy1_uv = 1e6 * (thr1[0] - thr1[1])
let hy2_uv = 1e6 * (thr2[0] - thr2[1])
echo "INFO comp.kick_xc vth_source_mV $&th1_mv vth_ideal_mV $&th2_mv shift_mV $&sh_mv hyst_source_uV $&hy1_uv hyst_ideal_uV $&hy2_uv"
* ---- kickback, one transient per decision: sg = 1 ("+" after a "-"), then sg = -1
let kk = vector(2)
let sg = 1
let ip = 0
while ip lt 2
  let x1 = vth1 + sg * odrive
  let pre1 = -sg * vbig - x1
  let x2 = vth2 + sg * odrive
  let pre2 = -sg * vbig - x2
  alter vx dc = $&x1
  alter vx2 dc = $&x2
  alter @vpre[pwl] = [ 0 $&pre1 9n $&pre1 9.05n 0 30n 0 ]
  alter @vpre2[pwl] = [ 0 $&pre2 9n $&pre2 9.05n 0 30n 0 ]
  if ip eq 1
    setplot const
    destroy all
  end
  tran 2p 25n
  let rp = @rsrcp[resistance]
  let cp = @csrcp[capacitance]
  let rn = @rsrcn[resistance]
  let cn = @csrcn[capacitance]
  let vsp = v(srcp)
  let vsn = v(srcn)
  let wp = exp(time / (rp * cp))
  let wn = exp(time / (rn * cn))
  let fp = (vsp / rp - i(vpin_p)) / cp * wp
  let fn = (vsn / rn - i(vpin_n)) / cn * wn
  let vmp = (vsp[0] + integ(fp)) / wp
  let vmn = (vsn[0] + integ(fn)) / wn
  let ekm = (vmp - vmn) - (vsp - vsn)
  let vo = v(outp) - v(outn)
  let w1 = 0
  let w2 = 0
  let tfall = -1
  meas tran w1 find vo at=14.9n
  meas tran w2 find vo at=24.9n
  meas tran tfall when v(clk)=$&vhalf fall=2
  let tend = tfall + 7 * tslice - 0.1n
  let mx = 0
  let mn = 0
  meas tran mx max ekm from=$&tfall to=$&tend
  meas tran mn min ekm from=$&tfall to=$&tend
  let kk[ip] = 1e3 * max(mx, -mn)
  let km = kk[ip]
  let kpx = 1e3 * mx
  let knx = -1e3 * mn
  if ((w1 * sg) gt (-0.9 * vs)) or ((w2 * sg) lt (0.9 * vs)) or (tfall lt 15n)
    let fails = fails + 1
    echo "tb_comparator_kick_xc: decision $&sg wrong or not held: before $&w1, measured $&w2"
  end
  if sg gt 0
    echo "INFO comp.kick_xc decision_plus other_slices_pos_mV $&kpx other_slices_neg_mV $&knx other_slices_peak_mV $&km"
  else
    echo "INFO comp.kick_xc decision_minus other_slices_pos_mV $&kpx other_slices_neg_mV $&knx other_slices_peak_mV $&km"
  end
  let sg = -1
  let ip = ip + 1
end
if fails eq 0
  let kick = max(kk[0], kk[1])
  let kvth = abs(sh_mv)
  echo "RESULT comp.kick $&kick"
  echo "RESULT comp.kickvth $&kvth"
else
  echo "tb_comparator_kick_xc: $&fails check(s) failed, no figure"
end
* the source network this run used, read from its elements (ohm, F)
let cond_rsp = @rsrcp[resistance]
let cond_rsn = @rsrcn[resistance]
let cond_csp = @csrcp[capacitance]
let cond_csn = @csrcn[capacitance]
echo "COND rsrc_inp $&cond_rsp"
echo "COND rsrc_inn $&cond_rsn"
echo "COND csrc_inp $&cond_csp"
echo "COND csrc_inn $&cond_csn"
.endc
.include comparator_conditions.inc
.end
