* tb_ref_k16 -- the K=16 option runs (phase 2 of the specification asks for it; use case 1 asks only that it
* runs): stretch row ref.snr_k16, the SNR of the K=16 modulator (ideal comparator, tcomp 30 ps) at
* the same fs and band (OSR*K = 128), -1 dBFS, one record at bin 19 (a K=16 record takes about
* twice a K=8 one).
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
setplot const
let rd_k = 16
let rd_tcomp = 30p
let rd_early = 0
let rd_bin = 19
.include ref_run.inc
set sd_tag = "k16"
.include ref_measure.inc
if sd_ok eq 1
  echo "RESULT ref.snr_k16 $&sd_snr"
else
  echo "tb_ref_k16: the record gave no figure: no result"
end
.endc
.end
