* tb_ref_delay -- use case 1, "SNR falls as comparator delay grows from Ts/2K to Ts/2": row
* ref.delay_drop, the SNR at tcomp = Ts/2K less the SNR at tcomp = Ts/2, K=8, nominal phase
* assignment, -1 dBFS; the sweep Ts/2K, 0.75 Ts/K, Ts/K, 2 Ts/K, Ts/2 (0.625, 0.9375, 1.25, 2.5,
* 5 ns) is printed (INFO), each point a mean over the bins 17, 19, 23. tcomp runs from the
* clock's 50 % point to the DAC's: at Ts/K a decision lands as the next path's comparator samples,
* which misses it; at Ts/2 it lands as its own integrating phase ends, so its charge moves with
* the previous period's decision.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.control
* every scalar in the plot const, which every later plot sees
setplot const
compose bins values 17 19 23
compose ck values 8 8 8 8 8
compose ctc values 0.625n 0.9375n 1.25n 2.5n 5n
compose cea values 0 0 0 0 0
* the short form (spec table, Benches: short ref_ndelay=2): the sweep's two ends alone, the two
* points the row takes; each record runs from a reset deck, so they are the full form's records
if $?ref_ndelay
  compose ck values 8 8
  compose ctc values 0.625n 5n
  compose cea values 0 0
end
let nd = length(ctc)
echo "COND ref_ndelay $&nd"
.include ref_cases.inc
if (nok eq nrec) and (nrec gt 0)
  let id = 0
  while id lt nd
    let x = snr[id]
    let t = ctc[id] * 1e9
    echo "INFO ref.delay tcomp $&t ns: SNR $&x dB (K=8, nominal, mean of bins 17 19 23)"
    let id = id + 1
  end
  let drop = snr[0] - snr[nd - 1]
  echo "RESULT ref.delay_drop $&drop"
else
  echo "tb_ref_delay: $&nok of $&nrec records gave a figure: no result"
end
.endc
.end
