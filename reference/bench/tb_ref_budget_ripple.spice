* tb_ref_budget_ripple -- a budget sweep of the hand analysis (spec/hand_analysis.md, budget
* sweeps): a ripple on the DAC reference (the references are the rails: each path's DAC drives
* +/-(1.8 V + vrip sin(2 pi frip t))), frip on bin 11 of the record (coherent: 11 / (1024 x 10 ns)
* = 1.074 MHz, the specification's "10 mV VDD ripple at 1 MHz"). Its figure is the tone over the
* largest in-band spur (SFDR: the tone less the largest band bin other than the tone, harmonics
* included; flow/sndr.inc sd_sfdr). Rows ref.bud_ripple (the SFDR at 10 mV: >= 40 dB, the
* specification's ripple row) and ref.bud_ripple_stress (the SFDR's loss at 50 mV against none:
* the model must keep showing the ripple's sidebands at fin +/- frip).
* Design point D: K=8, nominal assignment, comparator delay Ts/2K = 0.625 ns, cs/cf = 1/4 (cf =
* 4p), DAC +/-1.8 V, -1 dBFS; the ideal integrator; the paths' non-ideal parts on (ni = 1) with
* only the ripple non-zero. vrip = 0, 10, 20, 50 mV, each point the mean over the bins 17, 19, 23
* (ref_budget.inc; the SNDR and its loss printed beside). Short form (ref_nbin=1): bin 19 alone,
* the points 0, 10 and 50 mV.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
alterparam cf = 4p
alterparam ni = 1
alterparam frip = 1.07421875e6
compose bins values 17 19 23
compose bx values 0 10 20 50
let bib = 1
let bis = 3
if $?ref_nbin
  compose bins values 19
  compose bx values 0 10 50
  let bib = 1
  let bis = 2
end
let cp_vrip = bx * 1e-3
set rc_par = ( vrip )
set bud_row = ripple
set bud_par = vrip
setcs bud_unit = mV
set bud_sfdr
.include ref_budget.inc
.endc
.end
