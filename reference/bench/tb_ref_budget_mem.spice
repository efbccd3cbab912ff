* tb_ref_budget_mem -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps):
* the comparators' input memory m (kd1s_path mem: each comparator acts on (1 - m) v(vint) +
* m v(vint one slice earlier), so a fraction m of the last step is still missing from what it
* compares; a comparator whose internal nodes keep part of its earlier input). Rows ref.bud_mem
* (the SNDR loss at m = 3 % of the last step against none: <= 1 dB) and ref.bud_mem_stress (the
* loss at the stress point: the model must keep showing the memory).
* The budget, 3 %: the transistor comparator under the modulator's timing (spec/hand_analysis.md,
* Sec. 4.4) moves its threshold by 20-34 mV for the 0.9 V last step (cells/comparator/datasheet.md,
* spec/unmet.md: comp.tres, comp.lost), about 2-4 % of the step.
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the ideal integrator (settled within 10 ps, so v(vint) one slice
* before a sampling instant is the value before the last step); the paths' non-ideal parts on
* (ni = 1) with only the memory non-zero. m = 0, 1, 2, 3, 5, 10, 20, 30 %, each point
* the mean over the bins 17, 19, 23 (ref_budget.inc). Short form (ref_nbin=1): bin 19 alone,
* the points 0, 3 and 30 %.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam ni = 1
compose bins values 17 19 23
compose bx values 0 1 2 3 5 10 20 30
let bib = 3
let bis = 7
if $?ref_nbin
  compose bins values 19
  compose bx values 0 3 30
  let bib = 1
  let bis = 2
end
let cp_mem = bx * 1e-2
set rc_par = ( mem )
set bud_row = mem
set bud_par = m
setcs bud_unit = %
.include ref_budget.inc
.endc
.end
