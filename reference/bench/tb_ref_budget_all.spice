* tb_ref_budget_all -- the budget sweeps of the hand analysis (spec/hand_analysis.md, budget
* sweeps) at once: every non-ideality at its budget together, on a quiet reference. Row
* ref.bud_all: the SNDR with every budget at once >= 50 dB (the specification's 48 dB SNDR row,
* mod.sndr, which it measures on a quiet supply, plus 2 dB for what the model does not hold); the
* loss against the zero point and the margin to 48 dB are printed. The ripple is the
* specification's separate row (mod.ripple, 10 mV, against the tone's largest spur: ref.bud_ripple),
* so the row's point leaves it out; the full form prints, as an INFO line beside it, the SNDR of
* every budget at once with the 10 mV ripple too (no row holds it).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS. The points, each the mean over the bins 17, 19, 23:
*   zero    the ideal integrator and paths;
*   all     the finite op-amp (kd1s_opamp_integrator, the DAC gated) with DC gain 40 dB, settling
*           tau = T1/10 = 125 ps and slew rate 4 V/ns; comparator offsets 6.7 mV x z_k (the
*           offset sweep's draws, setseed 1), hysteresis 5 mV and input memory 3 % (the mem
*           sweep's budget); capacitor errors 0.1 % x z_k (the capmis sweep's draws, setseed 2);
*           path 0's skew 50 ps; kT/C noise 0.6 mV rms (setseed 1 before every record); no ripple
*           (the row's figure);
*   ripple  as all, with 10 mV of ripple on the DAC reference at bin 11 (INFO, full form only).
* Short form (ref_nbin=1): bin 19 alone, the points zero and all (the row's).
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam frip = 1.07421875e6
setseed 1
let bzo = sgauss(vector(8))
setseed 2
let bzc = sgauss(vector(8))
* the draws, one by one (a vector in an echo prints quoted)
let ip = 0
set bud_zo = ""
set bud_zc = ""
while ip lt 8
  let bv = bzo[ip]
  set bud_zo = "$bud_zo $&bv"
  let bv = bzc[ip]
  set bud_zc = "$bud_zc $&bv"
  let ip = ip + 1
end
echo "INFO ref.bud_all offset z_k (setseed 1, sgauss):$bud_zo"
echo "INFO ref.bud_all capacitor z_k (setseed 2, sgauss):$bud_zc"
compose bins values 17 19 23
* the points: bx 1 where the budgets are on, brp 1 where the ripple is on too
compose bx values 0 1 1
compose brp values 0 0 1
if $?ref_nbin
  compose bins values 19
  compose bx values 0 1
  compose brp values 0 0
end
let bn = length(bx)
* the budgets
let bud_a0 = 40
let bud_tau = 125
let bud_sr = 4
let bud_vos = 6.7
let bud_hys = 5
let bud_mem = 3
let bud_dcs = 0.1
let bud_dt0 = 50
let bud_vn = 0.6
let bud_vrip = 10
let cp_integ = bx
let cp_a0 = vector(bn) * 0 + 10^(bud_a0 / 20)
let cp_tau = vector(bn) * 0 + bud_tau * 1e-12
let cp_sr = bx * bud_sr * 1e9
let cp_ni = bx
let cp_vos0 = bx * bud_vos * 1e-3 * bzo[0]
let cp_vos1 = bx * bud_vos * 1e-3 * bzo[1]
let cp_vos2 = bx * bud_vos * 1e-3 * bzo[2]
let cp_vos3 = bx * bud_vos * 1e-3 * bzo[3]
let cp_vos4 = bx * bud_vos * 1e-3 * bzo[4]
let cp_vos5 = bx * bud_vos * 1e-3 * bzo[5]
let cp_vos6 = bx * bud_vos * 1e-3 * bzo[6]
let cp_vos7 = bx * bud_vos * 1e-3 * bzo[7]
let cp_hys = bx * bud_hys * 1e-3
let cp_mem = bx * bud_mem * 1e-2
let cp_dcs0 = bx * bud_dcs * 1e-2 * bzc[0]
let cp_dcs1 = bx * bud_dcs * 1e-2 * bzc[1]
let cp_dcs2 = bx * bud_dcs * 1e-2 * bzc[2]
let cp_dcs3 = bx * bud_dcs * 1e-2 * bzc[3]
let cp_dcs4 = bx * bud_dcs * 1e-2 * bzc[4]
let cp_dcs5 = bx * bud_dcs * 1e-2 * bzc[5]
let cp_dcs6 = bx * bud_dcs * 1e-2 * bzc[6]
let cp_dcs7 = bx * bud_dcs * 1e-2 * bzc[7]
let cp_dt0 = bx * bud_dt0 * 1e-12
let cp_vn = bx * bud_vn * 1e-3
let cp_vrip = brp * bud_vrip * 1e-3
set rc_par = ( integ a0 tau sr ni vos0 vos1 vos2 vos3 vos4 vos5 vos6 vos7 hys mem dcs0 dcs1 dcs2 dcs3 dcs4 dcs5 dcs6 dcs7 dt0 vn vrip )
set rc_seed = 1
echo "INFO ref.bud_all budgets: a0 $&bud_a0 dB, tau $&bud_tau ps, slew $&bud_sr V/ns, offsets $&bud_vos mV sigma, hysteresis $&bud_hys mV, memory $&bud_mem %, capacitors $&bud_dcs % sigma, skew $&bud_dt0 ps, kT/C $&bud_vn mV rms; ripple none (the row), $&bud_vrip mV (INFO)"
let ck = vector(bn) * 0 + 8
let ctc = vector(bn) * 0 + 0.625n
let cea = vector(bn) * 0
let bud_nb = length(bins)
echo "COND ref_nbin $&bud_nb"
echo "COND ref_npts $&bn"
.include ref_cases.inc
if (nok eq nrec) and (nrec gt 0)
  let s0 = snr[0]
  let d0 = sndr[0]
  let f0 = sfdr[0]
  let s1 = snr[1]
  let d1 = sndr[1]
  let f1 = sfdr[1]
  let l1 = d0 - d1
  let m48 = d1 - 48
  echo "INFO ref.bud_all point zero: SNR $&s0 dB, SNDR $&d0 dB, SFDR $&f0 dB (the ideal model; mean of the bins)"
  echo "INFO ref.bud_all point all: SNR $&s1 dB, SNDR $&d1 dB, SFDR $&f1 dB, loss $&l1 dB against the zero point, margin $&m48 dB to the specification's 48 dB (mean of the bins; no ripple: the row)"
  if bn gt 2
    let s2 = snr[2]
    let d2 = sndr[2]
    let f2 = sfdr[2]
    let l2 = d0 - d2
    let m248 = d2 - 48
    echo "INFO ref.bud_all point ripple: SNR $&s2 dB, SNDR $&d2 dB, SFDR $&f2 dB, loss $&l2 dB against the zero point, margin $&m248 dB to the specification's 48 dB (mean of the bins; every budget with 10 mV of ripple: no row)"
  end
  echo "RESULT ref.bud_all $&d1"
else
  echo "tb_ref_budget_all: $&nok of $&nrec records gave a figure: no result"
end
.endc
.end
