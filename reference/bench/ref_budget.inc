* ref_budget.inc -- one budget sweep of the hand analysis (spec/hand_analysis.md, budget sweeps),
* included by a tb_ref_budget_<name> bench after it has set the design point D (alterparam: K=8,
* the nominal assignment, cs/cf = 1/4, and what its sweep holds fixed) and the sweep, in the plot
* const:
*   bins     the tone's bins (17 19 23; the short form: 19 alone)
*   bx       the swept value of each point in the unit it prints (bud_unit), the zero point first
*   cp_<p>   the model parameters of each point, named by the variable rc_par (ref_cases.inc)
*   bib bis  the indices in bx of the budget point and of the stress point
* and the variables bud_row (the sweep's name: rows ref.bud_<name> and ref.bud_<name>_stress),
* bud_par (the swept quantity's name), bud_unit, and optionally bud_none (the zero point is "none",
* not a value on the axis: the slew rate), bud_sfdr (the budget row is the tone over the largest
* spur at the budget point, and the stress row that figure's loss: the reference ripple), rc_seed.
* Every point runs at the comparator delay Ts/2K = 0.625 ns, K = 8, the nominal assignment: one
* record per bin (ref_cases.inc), SNR, SNDR and SFDR (the tone over the largest other band bin) the
* means over the bins. Prints one INFO line per point (the value, SNR, SNDR, loss = SNDR of the
* zero point - SNDR of the point, SFDR, its loss), the point where the loss first reaches 1 dB
* (linear between the two sweep points around it; for bud_sfdr also where the SFDR first falls to
* 40 dB), the budget and stress points, and the rows:
*   RESULT ref.bud_<name>         the loss at the budget point (bud_sfdr: the SFDR there)
*   RESULT ref.bud_<name>_stress  the loss at the stress point (bud_sfdr: the SFDR's loss)
* The short form (the spec table's Benches `short`: ref_nbin=1, or ref_npts=3 where one bin would
* not do) is the bench's choice of bins and points; COND ref_nbin and ref_npts report the bins and
* the points the run took.
setplot const
let bn = length(bx)
let ck = vector(bn) * 0 + 8
let ctc = vector(bn) * 0 + 0.625n
let cea = vector(bn) * 0
let bud_nb = length(bins)
echo "COND ref_nbin $&bud_nb"
echo "COND ref_npts $&bn"
let ip = 0
set bud_bins = ""
while ip lt bud_nb
  if bud_nb eq 1
    let bv = mean(bins)
  else
    let bv = bins[ip]
  end
  set bud_bins = "$bud_bins $&bv"
  let ip = ip + 1
end
.include ref_cases.inc
if (nok eq nrec) and (nrec gt 0) and (bib gt 0) and (bib lt bn) and (bis gt 0) and (bis lt bn)
  let loss = sndr[0] - sndr
  let floss = sfdr[0] - sfdr
  let ip = 0
  while ip lt bn
    let bv = bx[ip]
    let bs = snr[ip]
    let bd = sndr[ip]
    let bl = loss[ip]
    let bf = sfdr[ip]
    let bfl = floss[ip]
    set bud_v = "$&bv"
    if $?bud_none
      if ip eq 0
        set bud_v = "none"
      end
    end
    echo "INFO ref.bud_{$bud_row} point $bud_par $bud_v $bud_unit: SNR $&bs dB, SNDR $&bd dB, loss $&bl dB, SFDR $&bf dB, SFDR loss $&bfl dB (mean of bins$bud_bins)"
    let ip = ip + 1
  end
  * the 1 dB point: the first point whose loss reaches 1 dB, linear from the point before it
  let ip = 1
  let i1 = 0
  while ip lt bn
    if (i1 eq 0) and (loss[ip] ge 1)
      let i1 = ip
    end
    let ip = ip + 1
  end
  if i1 eq 0
    let bv = bx[bn - 1]
    echo "INFO ref.bud_{$bud_row} 1 dB point: none, the loss stays below 1 dB up to $bud_par $&bv $bud_unit"
  else
    let xa = bx[i1 - 1]
    let xb = bx[i1]
    let la = loss[i1 - 1]
    let lb = loss[i1]
    let x1 = xa + (1 - la) * (xb - xa) / (lb - la)
    if $?bud_none
      if i1 eq 1
        echo "INFO ref.bud_{$bud_row} 1 dB point: $bud_par between none and $&xb $bud_unit (loss $&lb dB at $&xb $bud_unit)"
      else
        echo "INFO ref.bud_{$bud_row} 1 dB point: $bud_par $&x1 $bud_unit (linear between $&xa and $&xb $bud_unit)"
      end
    else
      echo "INFO ref.bud_{$bud_row} 1 dB point: $bud_par $&x1 $bud_unit (linear between $&xa and $&xb $bud_unit)"
    end
  end
  let xbud = bx[bib]
  let xstr = bx[bis]
  if $?bud_sfdr
    * the 40 dB point of the tone over the largest spur (the specification's ripple row)
    let ip = 1
    let i4 = 0
    while ip lt bn
      if (i4 eq 0) and (sfdr[ip] le 40)
        let i4 = ip
      end
      let ip = ip + 1
    end
    if i4 eq 0
      let bv = bx[bn - 1]
      echo "INFO ref.bud_{$bud_row} 40 dB point: none, the SFDR stays above 40 dB up to $bud_par $&bv $bud_unit"
    else
      let xa = bx[i4 - 1]
      let xb = bx[i4]
      let fa = sfdr[i4 - 1]
      let fb = sfdr[i4]
      let x4 = xa + (fa - 40) * (xb - xa) / (fa - fb)
      echo "INFO ref.bud_{$bud_row} 40 dB point: $bud_par $&x4 $bud_unit (linear between $&xa and $&xb $bud_unit)"
    end
    let rb = sfdr[bib]
    let rs = floss[bis]
    echo "INFO ref.bud_{$bud_row} budget $bud_par $&xbud $bud_unit: SFDR $&rb dB (row: >= 40 dB); stress $bud_par $&xstr $bud_unit: SFDR loss $&rs dB"
  else
    let rb = loss[bib]
    let rs = loss[bis]
    echo "INFO ref.bud_{$bud_row} budget $bud_par $&xbud $bud_unit: loss $&rb dB (row: <= 1 dB); stress $bud_par $&xstr $bud_unit: loss $&rs dB"
  end
  echo "RESULT ref.bud_{$bud_row} $&rb"
  echo "RESULT ref.bud_{$bud_row}_stress $&rs"
else
  echo "tb_ref_budget_{$bud_row}: $&nok of $&nrec records gave a figure (budget index $&bib, stress index $&bis of $&bn points): no result"
end
