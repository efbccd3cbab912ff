* tb_ref_delay -- use case 1, "SNR falls as comparator delay grows from Ts/2K to Ts/2": row
* ref.delay_drop, the SNR at tcomp = Ts/2K (0.625 ns) less the SNR at 4.9 ns, just inside Ts/2,
* K=8, nominal phase assignment, -1 dBFS, each a mean over the bins 17, 19, 23, on the model with
* the finite op-amp integrator of the hand analysis (kd1s_opamp_integrator: integ 1, DC gain a0
* 1e5, closed-loop settling time constant tau = T1/10 = 125 ps, cf 4 pF against cs 1 pF, so
* cs/cf = 1/4; integ 1 also gates each path's DAC by its decision, kd1s_path gate). tcomp runs
* from the comparator clock's 50 % point to the DAC's; T1 = Ts/K = 1.25 ns is the slice.
* Ties of the model, where a figure depends on which of two coincident events ngspice takes first
* (the 20 ps edges and the time step), so no point of the row sits within 5 % of T1 (62.5 ps) of
* one: tcomp = m T1 (the DAC edge passes another path's comparator sampling instant) and tcomp =
* 4.99 ns (the DAC edge passes the 50 % point of the fall of the path's own integrating phase p2,
* (k+1) T1 + Ts/2 - 10 ps: at Ts/2 itself every path feeds back its previous period's decision).
* 4.9 ns is 90 ps (7.2 % of T1) before the integrating switch opens: each decision still moves
* its charge, with 90 ps of the op-amp's settling, after the next four comparators sampled.
* The full form prints the sweep 0.625, 0.9375, 1.875, 3.125, 4.375, 4.8, 4.9 ns (none within
* 5 % of T1 of a tie) and, for contrast, the tie points 1.25 and 5 ns, marked as ties and never
* taken by the row (INFO lines).
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
* the op-amp integrator of the hand analysis (kept through the reset of every record)
let op_a0 = 1e5
let op_tau = 125p
let op_cf = 4p
alterparam integ = 1
alterparam a0 = $&op_a0
alterparam tau = $&op_tau
alterparam cf = $&op_cf
compose bins values 17 19 23
* the sweep in tcomp order; ctie 1 marks a tie of the model (printed, never in the row); the row
* takes the cases ilo (Ts/2K) and ihi (4.9 ns)
compose ck values 8 8 8 8 8 8 8 8 8
compose ctc values 0.625n 0.9375n 1.25n 1.875n 3.125n 4.375n 4.8n 4.9n 5n
compose cea values 0 0 0 0 0 0 0 0 0
compose ctie values 0 0 1 0 0 0 0 0 2
let ilo = 0
let ihi = 7
* the short form (spec table, Benches: short ref_ndelay=2): the two points the row takes alone;
* each record runs from a reset deck, so they are the full form's records
if $?ref_ndelay
  compose ck values 8 8
  compose ctc values 0.625n 4.9n
  compose cea values 0 0
  compose ctie values 0 0
  let ilo = 0
  let ihi = 1
end
let nd = length(ctc)
echo "COND ref_ndelay $&nd"
let op_taups = op_tau * 1e12
let op_cfpf = op_cf * 1e12
echo "INFO ref.delay model: op-amp integrator (integ 1), a0 $&op_a0, tau $&op_taups ps, cf $&op_cfpf pF, cs 1 pF"
.include ref_cases.inc
if (nok eq nrec) and (nrec gt 0)
  let id = 0
  while id lt nd
    let x = snr[id]
    let t = ctc[id] * 1e9
    let tt1 = ctc[id] / 1.25n
    if ctie[id] eq 1
      echo "INFO ref.delay tcomp $&t ns ($&tt1 T1, tie: the DAC edge passes the next path's comparator sampling instant; not in the row): SNR $&x dB (K=8, nominal, mean of bins $rc_bins)"
    else
      if ctie[id] eq 2
        echo "INFO ref.delay tcomp $&t ns ($&tt1 T1, tie: the decision lands as the integrating switch opens at 4.99 ns; not in the row): SNR $&x dB (K=8, nominal, mean of bins $rc_bins)"
      else
        echo "INFO ref.delay tcomp $&t ns ($&tt1 T1): SNR $&x dB (K=8, nominal, mean of bins $rc_bins)"
      end
    end
    let id = id + 1
  end
  let slo = snr[ilo]
  let shi = snr[ihi]
  let tlo = ctc[ilo] * 1e9
  let thi = ctc[ihi] * 1e9
  let drop = slo - shi
  echo "INFO ref.delay row: SNR $&slo dB at $&tlo ns less $&shi dB at $&thi ns"
  echo "RESULT ref.delay_drop $&drop"
else
  echo "tb_ref_delay: $&nok of $&nrec records gave a figure: no result"
end
.endc
.end
