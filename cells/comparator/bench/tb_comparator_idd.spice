* tb_comparator_idd -- row comp.idd: average VDD current clocked at 100 MHz.
* Worst case for switching: the decision toggles every cycle (+/-10 mV at 0.9 V common mode,
* well clear of any systematic offset of a layout view),
* so the held outputs and their 10 fF loads charge once per period. The clock source is not in
* VDD: the clock buffers belong to the phase generator's budget.
* Averaged over 10 whole periods after the first decision.
.include comparator_harness.inc
.include corner.spice
Vd d 0 pulse(10m -10m 9n 50p 50p 9.95n 20n)
.control
let vs = @vdd[dc]
let vmin2 = -0.64 * vs * vs
tran 10p 126n
meas tran iavg avg i(vdd) from=15n to=115n
let vod = v(outp) - v(outn)
meas tran held1 find vod at=114.9n
meas tran held2 find vod at=124.9n
* toggling check: the last two decisions differ, each held beyond 0.8 VDD
if (held1 * held2 lt vmin2)
  let idd_ua = -1e6 * iavg
  echo "RESULT comp.idd $&idd_ua"
else
  echo "tb_comparator_idd: decisions did not toggle: $&held1 $&held2"
end
.endc
.include comparator_conditions.inc
.end
