* tb_ref_budget_offset -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget
* sweeps): the comparators' offsets, a different one per path: vos_k = sigma z_k with z_0 .. z_7
* eight fixed standard-normal draws (setseed 1, sgauss; printed). Rows ref.bud_offset (the SNDR
* loss at sigma = 6.7 mV, the comparator offset row's 20 mV as |mean| + 3 sigma, against no
* offset: <= 1 dB) and ref.bud_offset_stress (the loss at sigma = 100 mV: the model must keep
* showing the offsets).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the ideal integrator; the paths' non-ideal parts on (ni = 1) with
* only the offsets non-zero. sigma = 0, 5, 6.7, 10, 20, 30, 50, 100 mV, each point the mean over the
* bins 17, 19, 23 (ref_budget.inc). Short form (ref_nbin=1): bin 19 alone, the points 0, 6.7 and
* 100 mV.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam ni = 1
setseed 1
let bz = sgauss(vector(8))
let bzm = mean(bz)
* the draws, one by one (a vector in an echo prints quoted)
let ip = 0
set bud_z = ""
while ip lt 8
  let bv = bz[ip]
  set bud_z = "$bud_z $&bv"
  let ip = ip + 1
end
echo "INFO ref.bud_offset z_k (setseed 1, sgauss):$bud_z (mean $&bzm)"
compose bins values 17 19 23
compose bx values 0 5 6.7 10 20 30 50 100
let bib = 2
let bis = 7
if $?ref_nbin
  compose bins values 19
  compose bx values 0 6.7 100
  let bib = 1
  let bis = 2
end
let cp_vos0 = bx * 1e-3 * bz[0]
let cp_vos1 = bx * 1e-3 * bz[1]
let cp_vos2 = bx * 1e-3 * bz[2]
let cp_vos3 = bx * 1e-3 * bz[3]
let cp_vos4 = bx * 1e-3 * bz[4]
let cp_vos5 = bx * 1e-3 * bz[5]
let cp_vos6 = bx * 1e-3 * bz[6]
let cp_vos7 = bx * 1e-3 * bz[7]
set rc_par = ( vos0 vos1 vos2 vos3 vos4 vos5 vos6 vos7 )
set bud_row = offset
set bud_par = sigma
setcs bud_unit = mV
.include ref_budget.inc
.endc
.end
