* tb_ref_budget_hys -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps):
* the comparators' hysteresis h (every path's threshold moves by h against a change of its held
* decision: kd1s_path hys). Rows ref.bud_hys (the SNDR loss at h = 5 mV, the threshold memory a
* comparator may keep, against none: <= 1 dB) and ref.bud_hys_stress (the loss at 200 mV: the model
* must keep showing the memory).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the ideal integrator; the paths' non-ideal parts on (ni = 1) with
* only the hysteresis non-zero. h = 0, 2, 5, 10, 20, 50, 100, 200 mV, each point the mean over the bins 17,
* 19, 23 (ref_budget.inc). Short form (ref_nbin=1): bin 19 alone, the points 0, 5 and 200 mV.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam ni = 1
compose bins values 17 19 23
compose bx values 0 2 5 10 20 50 100 200
let bib = 2
let bis = 7
if $?ref_nbin
  compose bins values 19
  compose bx values 0 5 200
  let bib = 1
  let bis = 2
end
let cp_hys = bx * 1e-3
set rc_par = ( hys )
set bud_row = hys
set bud_par = h
setcs bud_unit = mV
.include ref_budget.inc
.endc
.end
