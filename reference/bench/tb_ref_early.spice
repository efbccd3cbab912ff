* tb_ref_early -- use case 3 on the behavioural reference: row ref.early_gain, the SNDR with each
* comparator clocked one phase early less the SNDR with the nominal assignment, both at tcomp =
* Ts/K (1.25 ns, the top of the regime Ts/2K < Tcomp <= Ts/K where Saxena et al., KD1S modulator, Sec. IV.C, clocks early), K=8,
* -1 dBFS, each a mean over the bins 17, 19, 23 (use case 3 of the specification judges early against nominal on SNDR;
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
compose ck values 8 8
compose ctc values 1.25n 1.25n
compose cea values 1 0
.include ref_cases.inc
if (nok eq nrec) and (nrec gt 0)
  let de = sndr[0]
  let dn = sndr[1]
  let se = snr[0]
  let sn = snr[1]
  let gain = de - dn
  let sgain = se - sn
  echo "INFO ref.early tcomp 1.25 ns: SNDR early $&de dB, nominal $&dn dB; SNR early $&se dB, nominal $&sn dB, gain $&sgain dB (K=8, mean of bins 17 19 23)"
  echo "RESULT ref.early_gain $&gain"
else
  echo "tb_ref_early: $&nok of $&nrec records gave a figure: no result"
end
.endc
.end
