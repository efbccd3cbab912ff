* tb_ref_early -- use case 3 on the behavioural reference: row ref.early_gain, the SNDR with each
* comparator clocked one phase early less the SNDR with the nominal assignment, both at tcomp =
* Ts/K (1.25 ns, the top of the regime Ts/2K < Tcomp <= Ts/K where the paper clocks early), K=8,
* -1 dBFS, each a mean over the bins 17, 19, 23 (the brief judges early against nominal on SNDR;
* the SNR figures are printed beside it). Nominal: each decision lands as the next path's
* comparator samples, which misses it. Early: each decision is ready as its own integrating phase
* starts, so every charge moves with its final decision, one slice late.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
compose bins values 17 19 23
compose eas values 1 0
let accd = vector(2) * 0
let accn = vector(2) * 0
let rd_k = 8
let rd_tcomp = 1.25n
let nok = 0
let ib = 0
while ib lt 3
  let rd_bin = bins[ib]
  let ie = 0
  while ie lt 2
    let rd_early = eas[ie]
.include ref_run.inc
    set sd_tag = "early $&rd_early tcomp 1.25 ns"
.include ref_measure.inc
    let accd[ie] = accd[ie] + sd_sndr
    let accn[ie] = accn[ie] + sd_snr
    let nok = nok + sd_ok
    destroy {$rd_tran}
    let ie = ie + 1
  end
  let ib = ib + 1
end
if nok eq 6
  let de = accd[0] / 3
  let dn = accd[1] / 3
  let se = accn[0] / 3
  let sn = accn[1] / 3
  let gain = de - dn
  let sgain = se - sn
  echo "INFO ref.early tcomp 1.25 ns: SNDR early $&de dB, nominal $&dn dB; SNR early $&se dB, nominal $&sn dB, gain $&sgain dB (K=8, mean of bins 17 19 23)"
  echo "RESULT ref.early_gain $&gain"
else
  echo "tb_ref_early: $&nok of 6 records gave a figure: no result"
end
.endc
.end
