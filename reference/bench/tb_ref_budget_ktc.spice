* tb_ref_budget_ktc -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps):
* the kT/C noise each path samples with its input (kd1s_path vn: the rms of a gaussian draw per
* half slice, held, so one draw per sample, independent between periods and paths). setseed 1
* before every record (ref_cases.inc rc_seed): each record draws the same values wherever it runs,
* and every point the same values scaled. Rows ref.bud_ktc (the SNDR loss at 0.6 mV rms, 4kT/C
* with cs = 53 fF per side: 0.56 mV differential, against none: <= 1 dB) and ref.bud_ktc_stress
* (the loss at 20 mV: the model must keep showing the noise).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the ideal integrator; the paths' non-ideal parts on (ni = 1) with
* only the noise non-zero. vn = 0, 0.5, 0.6, 1, 2, 5, 10, 20 mV, each point the mean over the bins 17,
* 19, 23 (ref_budget.inc). Short form (ref_nbin=1): bin 19 alone, the points 0, 0.6 and 20 mV.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam ni = 1
set rc_seed = 1
compose bins values 17 19 23
compose bx values 0 0.5 0.6 1 2 5 10 20
let bib = 2
let bis = 7
if $?ref_nbin
  compose bins values 19
  compose bx values 0 0.6 20
  let bib = 1
  let bis = 2
end
let cp_vn = bx * 1e-3
set rc_par = ( vn )
set bud_row = ktc
set bud_par = vn
setcs bud_unit = mV
.include ref_budget.inc
.endc
.end
