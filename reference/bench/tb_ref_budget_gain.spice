* tb_ref_budget_gain -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps):
* the integrator op-amp's DC gain a0. Rows ref.bud_gain (the SNDR loss at a0 = 40 dB, the
* specification's binding op-amp gain row, against the sweep's zero point 60 dB: <= 1 dB) and
* ref.bud_gain_stress (the loss at 14 dB: the model must keep showing the integrator's leak).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the finite op-amp (kd1s_opamp_integrator, with the paths' DAC gated
* by their decisions) with its settling time constant at 10 ps (T1/125, settled to e^-60 within
* the half slice the loop gives it: only the gain acts), no slew limit; the paths ideal.
* a0 = 60, 50, 40, 34, 30, 26, 20, 14 dB, each point the mean over the bins 17, 19, 23
* (ref_budget.inc). Short form (ref_nbin=1): bin 19 alone, the points 60, 40 and 14 dB.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam integ = 1
alterparam tau = 10p
alterparam sr = 0
compose bins values 17 19 23
compose bx values 60 50 40 34 30 26 20 14
let bib = 2
let bis = 7
if $?ref_nbin
  compose bins values 19
  compose bx values 60 40 14
  let bib = 1
  let bis = 2
end
let cp_a0 = 10^(bx / 20)
set rc_par = ( a0 )
set bud_row = gain
set bud_par = a0
setcs bud_unit = dB
.include ref_budget.inc
.endc
.end
