* tb_ref_snr -- use case 1 of the specification on the behavioural reference: rows ref.snr_k8 and
* ref.snr_k8_max (SNR of the K=8 modulator with an ideal comparator, tcomp 30 ps) and
* ref.k8_minus_k4, ref.k8_minus_k4_max (K=8 against K=4 at the same fs and band: OSR*K 64 against
* 32), at -1 dBFS; each figure a mean over three prime bins near 2 MHz (17, 19, 23: 1.66, 1.86,
* 2.25 MHz), one 1024-point record at fs per bin and K, through the SNDR procedure
* (flow/sndr.inc). Why a mean: a 1-bit first-order loop is tonal, one record scatters by about
* 1 dB with bin and phase.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
compose bins values 17 19 23
compose ck values 8 4
compose ctc values 30p 30p
compose cea values 0 0
.include ref_cases.inc
if (nok eq nrec) and (nrec gt 0)
  let snr8 = snr[0]
  let snr4 = snr[1]
  let d84 = snr8 - snr4
  echo "INFO ref.snr_k4 $&snr4 dB (K=4, mean of bins $rc_bins)"
  echo "RESULT ref.snr_k8 $&snr8"
  echo "RESULT ref.snr_k8_max $&snr8"
  echo "RESULT ref.k8_minus_k4 $&d84"
  echo "RESULT ref.k8_minus_k4_max $&d84"
else
  echo "tb_ref_snr: $&nok of $&nrec records gave a figure: no result"
end
.endc
.end
