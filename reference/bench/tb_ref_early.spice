* tb_ref_early -- use case 3 on the behavioural reference: row ref.early_gain, the SNDR with each
* comparator clocked one phase early less the SNDR with the nominal assignment, both at tcomp =
* 0.95 T1 = 1.1875 ns (T1 = Ts/K = 1.25 ns, the slice), K=8, -1 dBFS, a mean over the bins 17,
* 19, 23 (the primes nearest the specification's tone near 2 MHz; use case 3 judges early against
* nominal on SNDR, the SNR figures are printed beside it), on the model with the finite op-amp
* integrator of the hand analysis (kd1s_opamp_integrator: integ 1, DC gain a0 1e5, closed-loop
* settling time constant tau = T1/10 = 125 ps, cf 4 pF against cs 1 pF, so cs/cf = 1/4; integ 1
* also gates each path's DAC by its decision, kd1s_path gate).
* Why 0.95 T1: the regime of Saxena et al., KD1S modulator, Sec. IV.C is Ts/2K < Tcomp <= Ts/K,
* and its top, Ts/K itself, is a tie of the model (the DAC edge passes the next path's comparator
* sampling instant, so the figure depends on which event ngspice takes first); 0.95 T1 was fixed
* as the nearest point 5 % of T1 (62.5 ps) off it before the sweep below was run, and is kept:
* a point moved after the sweep to where early happens to win would pick the figure by its outcome.
* Nominal: each decision lands T1 - tcomp before the next path's comparator samples, and the
* op-amp has only that long to settle its charge. Early: each decision is ready before its own
* integrating phase starts, so its charge settles for almost a whole slice before any comparator
* reads it, but one slice later (one slice of excess loop delay).
* The full form sweeps the regime, early and nominal at 0.55 .. 0.8 T1 in steps of 0.05 T1 and
* 0.8 .. 0.975 T1 in steps of 0.025 T1 (the nominal SNDR is rough there, several dB from one step
* to the next), on two sets of bins: 17 19 23 (the row's) and 29 31 37 (tones whose 3rd harmonic
* falls out of the band, where single three-bin means differ from the first set's by dB); each
* point prints one line per set, labelled with the set's bins as the run took them (ref_cases.inc,
* rc_bins), and the hand analysis's table (flow/budget_tables.tcl) finds every crossover, the
* points where early wins and where it wins by the row's limit. 0.975 T1 is 31 ps before the tie,
* more than the 20 ps edges, so the two edges never overlap. The short form (spec table, Benches:
* short ref_ntcomp=1) runs the row's point on the row's bins alone, the same records.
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
* the bins in nset sets of equal size, the row's set first
compose bins values 17 19 23 29 31 37
let nset = 2
* cases in pairs, early then nominal, in tcomp order; the row's pair is the one at trow
compose ck values 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8
compose ctc values 0.6875n 0.6875n 0.75n 0.75n 0.8125n 0.8125n 0.875n 0.875n 0.9375n 0.9375n 1n 1n 1.03125n 1.03125n 1.0625n 1.0625n 1.09375n 1.09375n 1.125n 1.125n 1.15625n 1.15625n 1.1875n 1.1875n 1.21875n 1.21875n
compose cea values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
if $?ref_ntcomp
  compose bins values 17 19 23
  let nset = 1
  compose ck values 8 8
  compose ctc values 1.1875n 1.1875n
  compose cea values 1 0
end
let trow = 1.1875n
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
let irow = -1
let ip = 0
while ip lt np
  let pe[ip] = 2 * ip
  let pq[ip] = 2 * ip + 1
  if abs(ctc[2 * ip] - trow) lt 1p
    let irow = ip
  end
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
* the sets: nbin a multiple of nset
let nbs = nbin / nset
let setok = (nbs ge 1) and (nbs eq floor(nbs))
if setok eq 0
  echo "tb_ref_early: $&nbin bins do not make $&nset sets of equal size: no figure"
end
if (nok eq nrec) and (nrec gt 0) and (pok eq 1) and (setok eq 1)
  let gain = 0
  let is = 0
  while is lt nset
    * the set's bins as text (its label: the bins this run took)
    set es_bins = ""
    let ib = is * nbs
    while ib lt (is + 1) * nbs
      if nbin eq 1
        let b = mean(bins)
      else
        let b = bins[ib]
      end
      if ib eq is * nbs
        set es_bins = "$&b"
      else
        set es_bins = "$es_bins $&b"
      end
      let ib = ib + 1
    end
    let ip = 0
    while ip lt np
      let ie = pe[ip]
      let iq = pq[ip]
      * the set's means of each case's records (ref_cases.inc: snr_r, sndr_r at ib * ncase + ic)
      let de = 0
      let dn = 0
      let se = 0
      let sn = 0
      let ib = is * nbs
      while ib lt (is + 1) * nbs
        let je = ib * ncase + ie
        let jq = ib * ncase + iq
        let de = de + sndr_r[je] / nbs
        let dn = dn + sndr_r[jq] / nbs
        let se = se + snr_r[je] / nbs
        let sn = sn + snr_r[jq] / nbs
        let ib = ib + 1
      end
      let g = de - dn
      let sg = se - sn
      let t = ctc[2 * ip] * 1e9
      let tt1 = ctc[2 * ip] / 1.25n
      echo "INFO ref.early tcomp $&t ns ($&tt1 T1): SNDR early $&de dB, nominal $&dn dB, early less nominal $&g dB; SNR early $&se dB, nominal $&sn dB, less $&sg dB (K=8, mean of bins $es_bins)"
      if (is eq 0) and (ip eq irow)
        let gain = g
        echo "INFO ref.early row: tcomp $&t ns ($&tt1 T1), bins $es_bins: early less nominal $&g dB"
      end
      let ip = ip + 1
    end
    let is = is + 1
  end
  * the row: its point must be in the case list (a list without it prints its points, no row)
  if irow ge 0
    echo "RESULT ref.early_gain $&gain"
  else
    let trn = trow * 1e9
    echo "tb_ref_early: the row's delay $&trn ns is not in the case list: no result"
  end
else
  echo "tb_ref_early: $&nok of $&nrec records gave a figure, pairs of one early and one nominal case $&pok (1 yes), sets of equal size $&setok (1 yes): no result"
end
.endc
.end
