* ref_cases.inc -- every record of a reference bench that averages over bins: for each bin of
* `bins` and each case i of (ck[i], ctc[i], cea[i]) (paths, comparator delay, early 0 / 1), one
* record run (ref_run.inc) and measured (ref_measure.inc). Leaves, in the plot const, snr[i],
* sndr[i] and sfdr[i] (each case's mean over the bins), nok (the records that gave a figure) and
* nrec (the records run): a bench prints its RESULT only when nok = nrec. Two cases at least, one
* bin or more: ngspice cannot index a one-element vector, so a single bin is read as the mean of
* `bins` (its one value).
* Also leaves rc_bins, the bins as text ("17 19 23"), which a bench prints with its means so that
* a label always names the bins the run took, and snr_r[j] and sndr_r[j], each record's own
* figures, j = ib * ncase + ic (bin ib of `bins`, case ic), for a bench that averages a subset.
* Options, variables a bench sets before (a budget sweep, tb_ref_budget_*):
*   rc_par   the model parameters each case alters (ref_modulator.inc's .params, e.g.
*            set rc_par = ( a0 tau )), each with a vector cp_<name> of one value per case in the
*            plot const: alterparam before every record, every case setting every one, so none
*            carries over from the case before; each record's name then carries its case
*            (ref_run.inc: rd_case), as cases may share K, delay and assignment
*   rc_seed  setseed <rc_seed> before every record (before its reset and transient), so that the
*            record's random sources (kT/C noise: trrandom) draw the same values wherever it runs
*   rc_phase (tb_ref_early) in the cross-check (ref_xc) alone: each record's assignment is read
*            from the record itself, not from cea: the phase of path 0's comparator clock (its
*            first rising 50 % point in the saved data modulo Ts, in slices T1 = Ts/K: about 0
*            early, about 1 nominal); the read (ref_read_stream.inc) then takes that assignment,
*            and cea_m[i] holds each case's (1 early, 0 nominal; -1 where a record's phase is
*            within 0.1 T1 of neither, which also gives that record no figure, or where the
*            case's records disagree)
setplot const
let ncase = length(ck)
let nbin = length(bins)
let nrec = ncase * nbin
* the bins as text, for the labels of the means
set rc_bins = ""
let rc_i = 0
while rc_i lt nbin
  if nbin eq 1
    let rc_b = mean(bins)
  else
    let rc_b = bins[rc_i]
  end
  if rc_i eq 0
    set rc_bins = "$&rc_b"
  else
    set rc_bins = "$rc_bins $&rc_b"
  end
  let rc_i = rc_i + 1
end
let nok = 0
let nctc = length(ctc)
let ncea = length(cea)
if (ncase lt 2) or (nbin lt 1) or (nctc ne ncase) or (ncea ne ncase)
  echo "ref_cases: $&ncase cases ($&nctc delays, $&ncea assignments), $&nbin bins: two cases and one bin at least, a delay and an assignment per case"
else
  let snr = vector(ncase) * 0
  let sndr = vector(ncase) * 0
  let sfdr = vector(ncase) * 0
  let cea_m = vector(ncase) * 0 - 2
  let snr_r = vector(nrec) * 0
  let sndr_r = vector(nrec) * 0
  let ib = 0
  while ib lt nbin
    if nbin eq 1
      let rd_bin = mean(bins)
    else
      let rd_bin = bins[ib]
    end
    let ic = 0
    while ic lt ncase
      let rd_k = ck[ic]
      let rd_tcomp = ctc[ic]
      let rd_early = cea[ic]
      if $?rc_par
        foreach rc_p $rc_par
          let rc_v = cp_{$rc_p}[ic]
          alterparam $rc_p = $&rc_v
        end
        set rd_case = "$&ic"
      end
      if $?rc_seed
        setseed $rc_seed
      end
.include ref_run.inc
      let rc_bad = 0
      if $?rc_phase
        if $?ref_xc
          * the record's own assignment (rc_phase): path 0's comparator clock's first rising 50 %
          * point in the saved data (ref_run.inc's cond_r1, half a period in) modulo Ts, in slices
          * T1 = Ts/K, taken into (-K/2, K/2]: about 0 early, about 1 nominal (the clock's 50 %
          * point is 10 ps before its slot)
          let rc_r1 = {$rd_tran}.cond_r1
          let rc_tsl = rd_ts / rd_k
          let rc_ph = (rc_r1 - rd_ts * floor(rc_r1 / rd_ts)) / rc_tsl
          if rc_ph gt rd_k / 2
            let rc_ph = rc_ph - rd_k
          end
          let rc_ea = -1
          if (rc_r1 gt rd_tstart) and (abs(rc_ph) lt 0.1)
            let rc_ea = 1
          end
          if (rc_r1 gt rd_tstart) and (abs(rc_ph - 1) lt 0.1)
            let rc_ea = 0
          end
          echo "INFO k$&rd_k tcomp $&rd_tcomp bin $&rd_bin case $&ic (labelled early $&rd_early): path 0's comparator clock rises at $&rc_r1 s, $&rc_ph T1 modulo Ts: measured assignment $&rc_ea (1 early, 0 nominal, -1 neither)"
          if ib eq 0
            let cea_m[ic] = rc_ea
          else
            if cea_m[ic] ne rc_ea
              let cea_m[ic] = -1
            end
          end
          if rc_ea lt 0
            let rc_bad = 1
          else
            let rd_early = rc_ea
          end
        end
      end
      set sd_tag = "k$&rd_k tcomp $&rd_tcomp early $&rd_early"
      if $?rc_par
        set sd_tag = "k$&rd_k tcomp $&rd_tcomp early $&rd_early case $rd_case"
      end
.include ref_measure.inc
      if rc_bad eq 1
        echo "ref_cases: $sd_tag bin $&rd_bin: the record's comparator clock is neither early nor nominal: no figure"
        let sd_ok = 0
      end
      let rc_j = ib * ncase + ic
      let snr_r[rc_j] = sd_snr
      let sndr_r[rc_j] = sd_sndr
      let snr[ic] = snr[ic] + sd_snr / nbin
      let sndr[ic] = sndr[ic] + sd_sndr / nbin
      let sfdr[ic] = sfdr[ic] + sd_sfdr / nbin
      let nok = nok + sd_ok
      destroy {$rd_tran}
      let ic = ic + 1
    end
    let ib = ib + 1
  end
end
