* tb_ref_snr -- use case 1 of the brief on the behavioural reference: rows ref.snr_k8 and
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
compose ks values 8 4
let acc = vector(2) * 0
let rd_tcomp = 30p
let rd_early = 0
let nok = 0
let ib = 0
while ib lt 3
  let rd_bin = bins[ib]
  let ik = 0
  while ik lt 2
    let rd_k = ks[ik]
.include ref_run.inc
    set sd_tag = "k$&rd_k"
.include ref_measure.inc
    let acc[ik] = acc[ik] + sd_snr
    let nok = nok + sd_ok
    destroy {$rd_tran}
    let ik = ik + 1
  end
  let ib = ib + 1
end
if nok eq 6
  let snr8 = acc[0] / 3
  let snr4 = acc[1] / 3
  let d84 = snr8 - snr4
  echo "INFO ref.snr_k4 $&snr4 dB (K=4, mean of bins 17 19 23)"
  echo "RESULT ref.snr_k8 $&snr8"
  echo "RESULT ref.snr_k8_max $&snr8"
  echo "RESULT ref.k8_minus_k4 $&d84"
  echo "RESULT ref.k8_minus_k4_max $&d84"
else
  echo "tb_ref_snr: $&nok of 6 records gave a figure: no result"
end
.endc
.end
