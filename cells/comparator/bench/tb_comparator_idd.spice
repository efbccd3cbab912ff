* tb_comparator_idd -- row comp.idd: average VDD current clocked at 100 MHz, the decision toggling
* every cycle at 1 mV overdrive about the netlist's own threshold.
* Why 1 mV: a small overdrive leaves the latch near its metastable point for longer, and while it
* lingers the latch and the inverters it drives conduct from VDD to ground (crowbar current); the
* decision is then late, as at the delay row's 1 mV. So +/-1 mV draws more than +/-10 mV (both
* are printed: INFO for 10 mV, RESULT for 1 mV), and 1 mV every cycle bounds what the modulator's
* mix of overdrives draws. Why about the measured threshold and not about 0: a layout view carries
* a few 0.1 mV of systematic offset, so +/-1 mV about 0 would be, e.g., 1.9 / 0.1 mV on one view
* and something else on the next; about its own threshold every view sees the same 1 mV.
* Step 1, threshold: the differential input ramps -3 -> +3 mV and back at 0.1 mV per clock period;
* threshold = mean of the input at the edges of the first "+" decision going up and of the first
* "-" going down (+/-0.05 mV).
* Steps 2 and 3: the input toggles +10 / -10 mV (step 2), then +1 / -1 mV (step 3) about that
* threshold, changed in mid-reset (9 ns, 19 ns, ...), so the held outputs and their 10 fF loads
* flip once per period; each step averages i(vdd) over 10 whole periods after the first decision
* and checks that the last two decisions differ, each held beyond 0.8 VDD. The clock source is
* not in VDD: the clock buffers belong to the phase generator's budget; the load the clock pin
* presents to them is printed (INFO comp.cclk_fF, below).
.include comparator_harness.inc
.include corner.spice
* d = ramp + toggle + threshold (each altered between the steps)
Vramp d1 0 pwl(0 -3m 0.6u 3m 1.2u -3m)
Vtog d2 d1 pulse(0 0 9n 50p 50p 9.95n 20n)
Vth d d2 dc 0
.control
let vs = @vdd[dc]
let vmin2 = -0.64 * vs * vs
* made before the first analysis (plot const), so the later steps see them
let thok = 0
let vup = 1
let vdn = 1
let vth = 0
* ---- step 1: threshold
* maximum step 100 ps: a ramp is read only through its decisions (the sign each edge leaves held);
* ngspice's error control still refines every edge and regeneration, and the timed analyses keep
* their 5 ps or 10 ps (50 ps here before: twice the time; a threshold may land a grid step away)
tran 100p 1.2u
let vod = v(outp) - v(outn)
let tup = -1
let tdn = -1
meas tran tup when vod=0 rise=1 from=20n
meas tran tdn when vod=0 fall=1 from=0.6u
let eup = 5n + floor((tup - 5n) / 10n) * 10n
let edn = 5n + floor((tdn - 5n) / 10n) * 10n
meas tran vup find v(d) at=$&eup
meas tran vdn find v(d) at=$&edn
let vth = (vup + vdn) / 2
let thok = (abs(vup) lt 2.95m) and (abs(vdn) lt 2.95m)
let vth_mv = 1e3 * vth
echo "INFO comp.idd vth_mV $&vth_mv"
alter @vramp[pwl] = [ 0 0 130n 0 ]
alter vth dc = $&vth
* ---- step 2: +/-10 mV about the threshold (printed for comparison)
alter @vtog[pulse] = [ 10m -10m 9n 50p 50p 9.95n 20n ]
tran 10p 126n
meas tran iavg10 avg i(vdd) from=15n to=115n
let vod = v(outp) - v(outn)
meas tran h10a find vod at=114.9n
meas tran h10b find vod at=124.9n
let i10 = -1e6 * iavg10
if (h10a * h10b lt vmin2)
  echo "INFO comp.idd_10mV_uA $&i10"
else
  echo "INFO comp.idd_10mV_uA: decisions did not toggle: $&h10a $&h10b"
end
* ---- step 3: +/-1 mV about the threshold (the row)
alter @vtog[pulse] = [ 1m -1m 9n 50p 50p 9.95n 20n ]
tran 10p 126n
meas tran iavg avg i(vdd) from=15n to=115n
let vod = v(outp) - v(outn)
meas tran held1 find vod at=114.9n
meas tran held2 find vod at=124.9n
* the clock pin's load: the charge the clock source delivers per rising edge (from 0.5 ns before it
* to the start of the falling edge: the edge and the high phase, where the pin's Miller charge
* follows the latch) and the charge it takes back per falling edge (from there to 0.5 ns before
* the next rise), each averaged over the same 10 periods and divided by VDD
let qclk = integ(-i(vclk))
let qr = 0
let qf = 0
let kq = 0
while kq lt 10
  let ta = 14.5n + 10n * kq
  let tb = ta + 0.5n + 1.25n
  let tc = ta + 10n
  let qa = 0
  let qb = 0
  let qc = 0
  meas tran qa find qclk at=$&ta
  meas tran qb find qclk at=$&tb
  meas tran qc find qclk at=$&tc
  let qr = qr + (qb - qa)
  let qf = qf + (qc - qb)
  let kq = kq + 1
end
let cclk_r = 1e15 * qr / 10 / vs
let cclk_f = -1e15 * qf / 10 / vs
echo "INFO comp.cclk_fF $&cclk_r (rising edge charge / VDD)"
echo "INFO comp.cclk_fall_fF $&cclk_f (falling edge charge / VDD)"
* toggling check: the last two decisions differ, each held beyond 0.8 VDD
if (held1 * held2 lt vmin2) and thok
  let idd_ua = -1e6 * iavg
  echo "RESULT comp.idd $&idd_ua"
else
  echo "tb_comparator_idd: no threshold inside +/-3 mV ($&vup $&vdn) or decisions did not toggle: $&held1 $&held2"
end
.endc
.include comparator_conditions.inc
.end
