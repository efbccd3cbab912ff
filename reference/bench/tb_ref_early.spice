* tb_ref_early -- use case 3 on the behavioural reference: row ref.early_gain, the SNDR with each
* comparator clocked one phase early less the SNDR with the nominal assignment, both at tcomp =
* 0.95 T1 = 1.1875 ns (T1 = Ts/K = 1.25 ns, the slice), K=8, -1 dBFS, each a mean over the bins
* 17, 19, 23 (use case 3 of the specification judges early against nominal on SNDR; the SNR
* figures are printed beside it), on the model with the finite op-amp integrator of the hand
* analysis (kd1s_opamp_integrator: integ 1, DC gain a0 1e5, closed-loop settling time constant
* tau = T1/10 = 125 ps, cf 4 pF against cs 1 pF, so cs/cf = 1/4; integ 1 also gates each
* path's DAC by its decision, kd1s_path gate).
* Why 0.95 T1: the regime of Saxena et al., KD1S modulator, Sec. IV.C is Ts/2K < Tcomp <= Ts/K,
* and its top, Ts/K itself, is a tie of the model (the DAC edge passes the next path's comparator
* sampling instant, so the figure depends on which event ngspice takes first); 0.95 T1 is the
* nearest point 5 % of T1 (62.5 ps) off it.
* Nominal: each decision lands T1 - tcomp before the next path's comparator samples, and the
* op-amp has only that long to settle its charge. Early: each decision is ready before its own
* integrating phase starts, so its charge settles for almost a whole slice before any comparator
* reads it, but one slice later (one slice of excess loop delay).
* The full form prints early and nominal over the regime, 0.6875, 0.8125, 0.9375, 1.0625, 1.1875
* ns (0.55 .. 0.95 T1), and the crossover where early starts to win (interpolated); the short
* form (spec table, Benches: short ref_ntcomp=1) the row's point alone, the same records.
* The sense of the difference: this bench takes each pair's cases in its own order (cea: early
* then nominal); its cross-check (tb_ref_early_xc, ref_xc set) takes early and nominal from the
* records themselves (ref_cases.inc, rc_phase: the measured phase of path 0's comparator clock,
* about 0 T1 modulo Ts early, about 1 T1 nominal), so a case list whose labels and order disagree
* reads with opposite signs in the two (test ref_early_xc_catches_swapped_sense), and a record
* whose phase is neither gives the cross-check no figure.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
* the op-amp integrator of the hand analysis (kept through the reset of every record)
let op_a0 = 1e5
let op_tau = 125p
let op_cf = 4p
alterparam integ = 1
alterparam a0 = $&op_a0
alterparam tau = $&op_tau
alterparam cf = $&op_cf
compose bins values 17 19 23
* cases in pairs, early then nominal, in tcomp order; the row takes the last pair (0.95 T1)
compose ck values 8 8 8 8 8 8 8 8 8 8
compose ctc values 0.6875n 0.6875n 0.8125n 0.8125n 0.9375n 0.9375n 1.0625n 1.0625n 1.1875n 1.1875n
compose cea values 1 0 1 0 1 0 1 0 1 0
if $?ref_ntcomp
  compose ck values 8 8
  compose ctc values 1.1875n 1.1875n
  compose cea values 1 0
end
let np = length(ctc) / 2
echo "COND ref_ntcomp $&np"
let op_taups = op_tau * 1e12
let op_cfpf = op_cf * 1e12
echo "INFO ref.early model: op-amp integrator (integ 1), a0 $&op_a0, tau $&op_taups ps, cf $&op_cfpf pF, cs 1 pF"
* the cross-check takes early and nominal from the records themselves (ref_cases.inc, rc_phase:
* each record's comparator clock phase), not from cea
set rc_phase
.include ref_cases.inc
* which case of each pair is early: the bench's order (early then nominal, cea); the cross-check's
* (ref_xc) from the measured assignment of each case (cea_m: 1 early, 0 nominal, -1 neither or
* records that disagree), and no figure unless each pair holds one early and one nominal case
let pe = vector(np + 1) * 0
let pq = vector(np + 1) * 0
let pok = 1
let ip = 0
while ip lt np
  let pe[ip] = 2 * ip
  let pq[ip] = 2 * ip + 1
  if $?ref_xc
    let ca = cea_m[2 * ip]
    let cb = cea_m[2 * ip + 1]
    if (ca eq 0) and (cb eq 1)
      let pe[ip] = 2 * ip + 1
      let pq[ip] = 2 * ip
    end
    let pairok = ((ca eq 1) and (cb eq 0)) or ((ca eq 0) and (cb eq 1))
    if pairok eq 0
      let pok = 0
    end
    let ie = pe[ip]
    let iq = pq[ip]
    let t = ctc[2 * ip] * 1e9
    echo "INFO ref.early tcomp $&t ns: measured assignment of the cases $&ip x 2 + (0, 1): $&ca, $&cb; early = case $&ie, nominal = case $&iq (pair ok $&pairok)"
  end
  let ip = ip + 1
end
if (nok eq nrec) and (nrec gt 0) and (pok eq 1)
  let gains = vector(np + 1) * 0
  let ip = 0
  while ip lt np
    let ie = pe[ip]
    let iq = pq[ip]
    let de = sndr[ie]
    let dn = sndr[iq]
    let se = snr[ie]
    let sn = snr[iq]
    let gains[ip] = de - dn
    let g = de - dn
    let sg = se - sn
    let t = ctc[2 * ip] * 1e9
    let tt1 = ctc[2 * ip] / 1.25n
    echo "INFO ref.early tcomp $&t ns ($&tt1 T1): SNDR early $&de dB, nominal $&dn dB, early less nominal $&g dB; SNR early $&se dB, nominal $&sn dB, less $&sg dB (K=8, mean of bins 17 19 23)"
    let ip = ip + 1
  end
  * the crossover: the first point of the sweep where early wins (early less nominal > 0) after
  * one where it does not, interpolated linearly in the SNDR difference from the point before;
  * then at how many points of the sweep early wins (a tonal loop need not keep the order)
  if np gt 1
    let ix = -1
    let ip = np - 1
    while ip gt 0
      if (gains[ip] gt 0) and (gains[ip - 1] le 0)
        let ix = ip
      end
      let ip = ip - 1
    end
    let nw = 0
    let ip = 0
    while ip lt np
      if gains[ip] gt 0
        let nw = nw + 1
      end
      let ip = ip + 1
    end
    let t0 = ctc[0] * 1e9
    let tn = ctc[2 * np - 1] * 1e9
    if gains[0] gt 0
      echo "INFO ref.early crossover: early wins from the first point, $&t0 ns ($&nw of $&np points)"
    else
      if ix lt 0
        echo "INFO ref.early crossover: none; nominal wins or ties at every point from $&t0 ns to $&tn ns"
      else
        let ga = gains[ix - 1]
        let gb = gains[ix]
        let ta = ctc[2 * ix - 2]
        let tb = ctc[2 * ix]
        let tx = (ta + (tb - ta) * (0 - ga) / (gb - ga)) * 1e9
        let txt1 = tx / 1.25
        let tan = ta * 1e9
        let tbn = tb * 1e9
        echo "INFO ref.early crossover: early starts to win at tcomp $&tx ns ($&txt1 T1), interpolated between $&tan ns ($&ga dB) and $&tbn ns ($&gb dB); early wins at $&nw of the $&np points"
      end
    end
  end
  let gain = gains[np - 1]
  echo "RESULT ref.early_gain $&gain"
else
  echo "tb_ref_early: $&nok of $&nrec records gave a figure, pairs of one early and one nominal case $&pok (1 yes): no result"
end
.endc
.end
