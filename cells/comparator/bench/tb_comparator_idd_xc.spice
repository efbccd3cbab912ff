* tb_comparator_idd_xc -- cross-check of row comp.idd (average VDD current, 100 MHz clock, the
* decision toggling every cycle), measured another way than tb_comparator_idd.
* Stimulus, clock and load: comparator_harness.inc.
* How it differs from the first bench:
* - current: the charge drawn out of the VDD source, q(t) = integral of -i(vdd) (the vector
*   function integ(), trapezoids on the simulator's own time points), taken at the two ends of
*   the window and divided by its length; the first bench uses meas avg i(vdd).
* - window: 16 whole periods from 23 ns to 183 ns (starting 2 ns before a rising edge, in the
*   reset phase); the first bench takes 10 periods from 15 ns to 115 ns.
* - input: a repeating pwl (r=) that starts negative and changes sign at 7.5 ns, 17.5 ns, ...
*   (mid-reset), so every decision is the opposite of the first bench's decision at that edge;
*   the first bench uses a pulse source that starts positive and switches at 9 ns, 19 ns, ...
* - check: every decision from the one before the window to the last one in it (18 of them) must
*   be held beyond 0.9 VDD differentially at the end of its period with the sign of its input,
*   so they toggle; the first bench checks the last two. The time step is 20 ps (first: 10 ps).
* The clock source is not in VDD (the clock buffers are the phase generator's budget).
.include comparator_harness.inc
.include corner.spice
Vd d 0 pwl(0 -10m 7.5n -10m 7.55n 10m 17.5n 10m 17.55n -10m 20n -10m) r=0
.control
let vs = @vdd[dc]
let t1 = 23n
let t2 = 183n
tran 20p 186n
* charge out of the VDD source (i(vdd) counts current into its + terminal: negative when it
* supplies), in coulombs since t = 0
let qdd = integ(-i(vdd))
let q1 = 0
let q2 = 0
meas tran q1 find qdd at=$&t1
meas tran q2 find qdd at=$&t2
let idd_x = (q2 - q1) / (t2 - t1)
* the same charge by the measure command's integral, for the log only
let qm = 0
meas tran qm integ i(vdd) from=$&t1 to=$&t2
let qm_fc = -1e15 * qm
let qc_fc = 1e15 * (q2 - q1)
echo "INFO comp.idd_xc charge in window: integ() $&qc_fc fC, meas integ $&qm_fc fC"
* decisions: the edge at 5.025 ns + 10 ns k sees d = -10 mV for even k, +10 mV for odd k; each
* read at the end of its period (k from 1, the period before the window, to 17, the last one in it)
let vod = v(outp) - v(outn)
let ok = 1
let k = 1
while k le 17
  let tk = 5n + 10n * k + 9.9n
  let want = 2 * (k - 2 * floor(k / 2)) - 1
  let dk = 0
  meas tran dk find vod at=$&tk
  if (want * dk) lt (0.9 * vs)
    let ok = 0
    echo "tb_comparator_idd_xc: decision $&k wrong or not held: $&dk V (expected sign $&want)"
  end
  let k = k + 1
end
let cyc_fc = 1e15 * (q2 - q1) / 16
echo "INFO comp.idd_xc charge per clock cycle $&cyc_fc fC"
if ok
  let idd_ua = 1e6 * idd_x
  echo "RESULT comp.idd $&idd_ua"
else
  echo "tb_comparator_idd_xc: decisions did not toggle, no figure"
end
.endc
.include comparator_conditions.inc
.end
