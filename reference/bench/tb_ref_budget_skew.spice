* tb_ref_budget_skew -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps):
* one path's clock skew (path 0's three phases, its sampling, integrating and comparator clocks,
* all late by dt0). Rows ref.bud_skew (the SNDR loss at the budget, 50 ps, against none:
* <= 1 dB) and ref.bud_skew_stress (the loss at 400 ps: the model must keep showing it). The
* budget, from the sweep: the 1 dB point the bench prints lies between 100 and 200 ps; 50 ps, a
* twelfth of the settling window T1 - Tcomp, keeps the op-amp's residual at the next sampling
* instant within e^(50 ps / tau) = 1.5 times the settling budget's (tau = T1/10).
* Why at the op-amp's settling budget: a late path samples its input late, but that error lands on
* the tone itself (a one-path delay repeats every Ts: its images at m fs +/- fin fold back onto fin
* after the path sum), so what the skew costs is time: its decision, its charge and its DAC land
* dt0 later, and the op-amp has T1 - Tcomp - dt0 to settle them before the next path samples (with
* the ideal integrator, settled in 10 ps, nothing happens until dt0 nears T1 - Tcomp = 625 ps).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the finite op-amp (kd1s_opamp_integrator, the DAC gated) with DC gain
* 1e5, the settling budget tau = T1/10 = 125 ps, no slew limit; the paths ideal but for path 0's
* timing. dt0 = 0, 10, 20, 50, 100, 200, 400 ps, each point the mean over the bins 17, 19, 23
* (ref_budget.inc). Short form (ref_nbin=1): bin 19 alone, the points 0, 50 and 400 ps.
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
alterparam sr = 0
compose bins values 17 19 23
compose bx values 0 10 20 50 100 200 400
let bib = 3
let bis = 6
if $?ref_nbin
  compose bins values 19
  compose bx values 0 50 400
  let bib = 1
  let bis = 2
end
let cp_dt0 = bx * 1e-12
set rc_par = ( dt0 )
set bud_row = skew
set bud_par = dt0
setcs bud_unit = ps
.include ref_budget.inc
.endc
.end
