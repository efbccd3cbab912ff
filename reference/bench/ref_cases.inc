* ref_cases.inc -- every record of a reference bench that averages over bins: for each bin of
* `bins` and each case i of (ck[i], ctc[i], cea[i]) (paths, comparator delay, early 0 / 1), one
* record run (ref_run.inc) and measured (ref_measure.inc). Leaves, in the plot const, snr[i] and
* sndr[i] (each case's mean over the bins), nok (the records that gave a figure) and nrec (the
* records run): a bench prints its RESULT only when nok = nrec. Two bins and two cases at least:
* ngspice cannot index a one-element vector.
setplot const
let ncase = length(ck)
let nbin = length(bins)
let nrec = ncase * nbin
let nok = 0
let nctc = length(ctc)
let ncea = length(cea)
if (ncase lt 2) or (nbin lt 2) or (nctc ne ncase) or (ncea ne ncase)
  echo "ref_cases: $&ncase cases ($&nctc delays, $&ncea assignments), $&nbin bins: two cases and two bins at least, a delay and an assignment per case"
else
  let snr = vector(ncase) * 0
  let sndr = vector(ncase) * 0
  let ib = 0
  while ib lt nbin
    let rd_bin = bins[ib]
    let ic = 0
    while ic lt ncase
      let rd_k = ck[ic]
      let rd_tcomp = ctc[ic]
      let rd_early = cea[ic]
.include ref_run.inc
      set sd_tag = "k$&rd_k tcomp $&rd_tcomp early $&rd_early"
.include ref_measure.inc
      let snr[ic] = snr[ic] + sd_snr / nbin
      let sndr[ic] = sndr[ic] + sd_sndr / nbin
      let nok = nok + sd_ok
      destroy {$rd_tran}
      let ic = ic + 1
    end
    let ib = ib + 1
  end
end
