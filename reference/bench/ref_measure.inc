* ref_measure.inc -- one record of one modulator measured: ref_read.inc (each path's bits from
* the tran plot rd_tran) then the SNDR procedure (flow/sndr.inc), giving sd_ok, sd_snr, sd_sndr,
* sd_dbfs, sd_sfdr in the plot const. Where the bench runs as its cross-check (the variable ref_xc is set,
* by tb_ref_*_xc), the same record is measured the second way instead: ref_read_stream.inc (the
* K*fs stream) and flow/sndr_movsum.inc, whose SNR and validity stand in sd_snr and sd_ok (sd_sndr,
* sd_sfdr and sd_dbfs: its SNDR, its SFDR and 0). Set rd_mod, rd_k, rd_tcomp, rd_early and sd_tag first; the read
* plot is destroyed after, and the current plot is const again.
if $?ref_xc
.include ref_read_stream.inc
  set ms_tag = "$sd_tag"
.include sndr_movsum.inc
  setplot const
  let sd_ok = ms_ok
  let sd_snr = ms_snr
  let sd_sndr = ms_sndr
  let sd_sfdr = ms_sfdr
  let sd_dbfs = 0
  if sd_ok eq 1
    echo "INFO $sd_tag bin $&rd_bin: SNR $&sd_snr dB, SNDR $&sd_sndr dB (moving K-sum at K fs)"
  end
else
.include ref_read.inc
.include sndr.inc
  setplot const
  if sd_ok eq 1
    echo "INFO $sd_tag bin $&rd_bin: SNR $&sd_snr dB, SNDR $&sd_sndr dB, $&sd_dbfs dBFS (sinc^2 at fs)"
  end
end
destroy {$rd_plot}
setplot const
