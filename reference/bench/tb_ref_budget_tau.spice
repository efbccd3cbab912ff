* tb_ref_budget_tau -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps):
* the integrator op-amp's closed-loop settling time constant tau. Rows ref.bud_tau (the SNDR loss
* at the budget tau = T1/10 = 125 ps against the sweep's zero point, 10 ps: <= 1 dB) and
* ref.bud_tau_stress (the loss at T1/4 = 312.5 ps: the model must keep showing the late settling).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the finite op-amp (kd1s_opamp_integrator, the paths' DAC gated by
* their decisions) with DC gain 1e5 (100 dB: no leak) and no slew limit; the paths ideal. tau = 10
* ps (T1/125: the zero point, settled), T1/16, T1/10, T1/8, T1/6, T1/4, 3 T1/8, T1/2 (78.125, 125,
* 156.25, 208.33, 312.5, 468.75, 625 ps), each point the mean over the bins 17, 19, 23
* (ref_budget.inc); T1/8, the budget before, stays a point of the sweep.
* Short form (ref_nbin=1): bin 19 alone, the points 10, 125 and 312.5 ps. One bin judges the rows
* as the full form does: at 125 ps each bin alone loses at most 0.70 dB (bin 17; bin 19 -0.12, bin
* 23 -0.45 dB), and at 312.5 ps bins 17 and 19, whose third harmonics fall in band, lose 8.0 and
* 9.5 dB (bin 23, whose third falls outside, none). At T1/8, the budget before, bins 17 and 19
* lost more than bin 23 and the mean sat within a record's scatter of 1 dB: there one bin would
* have judged the row otherwise, so the short form took the three bins.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam integ = 1
alterparam a0 = 1e5
alterparam sr = 0
compose bins values 17 19 23
compose bx values 10 78.125 125 156.25 208.333 312.5 468.75 625
let bib = 2
let bis = 5
if $?ref_nbin
  compose bins values 19
  compose bx values 10 125 312.5
  let bib = 1
  let bis = 2
end
let cp_tau = bx * 1e-12
set rc_par = ( tau )
set bud_row = tau
set bud_par = tau
setcs bud_unit = ps
.include ref_budget.inc
.endc
.end
