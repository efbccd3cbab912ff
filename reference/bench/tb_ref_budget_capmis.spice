* tb_ref_budget_capmis -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget
* sweeps): the paths' sampling capacitors' mismatch, cs_k = cs (1 + sigma z_k) with z_0 .. z_7
* eight fixed standard-normal draws of their own (setseed 2, sgauss; printed). Rows ref.bud_capmis
* (the SNDR loss at sigma = 0.1 %, the 53 fF MIM unit's 0.091 % from the kit's sw_mm_cmim, against
* none: <= 1 dB) and ref.bud_capmis_stress (the loss at 2 %: the model must keep showing the
* mismatch).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the ideal integrator and paths but for their capacitors.
* sigma = 0, 0.1, 0.2, 0.5, 1, 2 %, each point the mean over the bins 17, 19, 23 (ref_budget.inc).
* Short form (ref_nbin=1): bin 19 alone, the points 0, 0.1 and 2 %.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
setseed 2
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
echo "INFO ref.bud_capmis z_k (setseed 2, sgauss):$bud_z (mean $&bzm)"
compose bins values 17 19 23
compose bx values 0 0.1 0.2 0.5 1 2
let bib = 1
let bis = 5
if $?ref_nbin
  compose bins values 19
  compose bx values 0 0.1 2
  let bib = 1
  let bis = 2
end
let cp_dcs0 = bx * 1e-2 * bz[0]
let cp_dcs1 = bx * 1e-2 * bz[1]
let cp_dcs2 = bx * 1e-2 * bz[2]
let cp_dcs3 = bx * 1e-2 * bz[3]
let cp_dcs4 = bx * 1e-2 * bz[4]
let cp_dcs5 = bx * 1e-2 * bz[5]
let cp_dcs6 = bx * 1e-2 * bz[6]
let cp_dcs7 = bx * 1e-2 * bz[7]
set rc_par = ( dcs0 dcs1 dcs2 dcs3 dcs4 dcs5 dcs6 dcs7 )
set bud_row = capmis
set bud_par = sigma
setcs bud_unit = %
.include ref_budget.inc
.endc
.end
