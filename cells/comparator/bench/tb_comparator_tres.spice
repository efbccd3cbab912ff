* tb_comparator_tres -- row comp.tres: resolution time at 1 mV differential overdrive.
* Stimulus, clock and load: comparator_harness.inc.
* Overdrive is taken from the netlist's own threshold, as the term means: step 1 finds the
* threshold with a slow ramp (0.1 mV per clock, up and down, mean of the two switch points);
* a layout view can carry a few 100 uV of systematic offset that 1 mV would otherwise halve.
* Step 2 applies threshold +1 / -1 / +1 mV in the slices starting at 5, 15, 25 ns (changed while
* the latch resets), so the decisions at 15 ns and 25 ns each follow the opposite decision
* (memory / hysteresis check). tres = clock edge (50 %) to |outp - outn| = 0.9 VDD, the worse
* polarity; it counts only when each decision is right and still held at the end of its period.
.include comparator_harness.inc
.include corner.spice
* d = ramp + step + threshold (each altered between the two steps)
Vramp d1 0 pwl(0 -10m 2u 10m 4u -10m)
Vstep d2 d1 pwl(0 0 40n 0)
Vth d d2 dc 0
.control
* levels from the supply this corner runs at: clock 50 %, held |outp - outn| = 0.9 VDD
let vs = @vdd[dc]
let vhalf = vs / 2
let v90 = 0.9 * vs
let v90n = -v90
* step 1: threshold
tran 50p 4u
let vod = v(outp) - v(outn)
meas tran tup when vod=0 rise=1 from=20n
meas tran tdn when vod=0 fall=1 from=2u
let eup = 5n + floor((tup - 5n) / 10n) * 10n
let edn = 5n + floor((tdn - 5n) / 10n) * 10n
meas tran vup find v(d) at=$&eup
meas tran vdn find v(d) at=$&edn
let vth = (vup + vdn) / 2
let vth_mv = 1e3 * vth
echo "INFO comp.vth_mV $&vth_mv"
* step 2: +1 / -1 / +1 mV beyond the threshold
alter @vramp[pwl] = [ 0 0 40n 0 ]
alter @vstep[pwl] = [ 0 1m 9n 1m 9.05n -1m 19n -1m 19.05n 1m 40n 1m ]
alter vth dc = $&vth
tran 5p 36n
let vod = v(outp) - v(outn)
meas tran held1 find vod at=14.9n
meas tran held2 find vod at=24.9n
meas tran held3 find vod at=34.9n
meas tran tfall trig v(clk) val=$&vhalf rise=1 td=14n targ vod val=$&v90n fall=1 td=14n
meas tran trise trig v(clk) val=$&vhalf rise=1 td=24n targ vod val=$&v90 rise=1 td=24n
if (held1 gt v90) and (held2 lt v90n) and (held3 gt v90)
  let tres_ns = 1e9 * max(tfall, trise)
  echo "RESULT comp.tres $&tres_ns"
else
  echo "tb_comparator_tres: a decision was wrong or not held: $&held1 $&held2 $&held3"
end
.endc
.include comparator_conditions.inc
.end
