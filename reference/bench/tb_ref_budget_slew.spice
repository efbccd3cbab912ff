* tb_ref_budget_slew -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps):
* the integrator op-amp's slew rate (differential output, V/ns; the largest one-slice step is
* 0.9 V at full scale, 0.8 V at -1 dBFS). Rows ref.bud_slew (the SNDR loss at the budget, 4
* V/ns, against no slew limit: <= 1 dB) and ref.bud_slew_stress (the loss at 2 V/ns: the
* model must keep showing the slewing).
* The budget, 4 V/ns differential (2 V/ns per side), from the sweep: the loss stays within the
* three-bin scatter down to 3 V/ns and then falls off a cliff (the 1 dB point the bench prints
* lies between 3 and 2 V/ns: 2.91 V/ns at tau = T1/10); at 4 V/ns the 0.9 V step slews for
* 225 ps of the T1 - Tcomp = 625 ps the loop leaves the op-amp, 3.2 tau of linear settling after
* it.
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the finite op-amp (kd1s_opamp_integrator, the paths' DAC gated by
* their decisions) with DC gain 1e5 and the settling budget tau = T1/10 = 125 ps; the paths
* ideal. Slew rate none (the zero point), 8, 6, 4, 3, 2, 1, 0.5 V/ns (the op-amp's output current
* limited to sr times its load, ceff), each point the mean over the bins 17, 19, 23
* (ref_budget.inc). Short form (ref_npts=3): the points none, 4 and 2 V/ns, each still the mean
* of the three bins: at 4 V/ns single bins scatter by 3 dB about the mean's -0.38 dB (bin 17
* -2.10, bin 19 +1.03, bin 23 -0.08 dB), so bin 19 alone would fail the 1 dB row the full form
* passes.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam integ = 1
alterparam a0 = 1e5
alterparam tau = 125p
compose bins values 17 19 23
compose bx values 0 8 6 4 3 2 1 0.5
let bib = 3
let bis = 5
if $?ref_npts
  compose bx values 0 4 2
  let bib = 1
  let bis = 2
end
* sr = 0: no slew limit (kd1s_opamp_integrator)
let cp_sr = bx * 1e9
set rc_par = ( sr )
set bud_row = slew
set bud_par = sr
setcs bud_unit = V/ns
set bud_none
.include ref_budget.inc
.endc
.end
