* tb_comparator_offset -- row comp.offset: input-referred offset, |mean| + 3 sigma over
* 20 Monte Carlo samples with mismatch (tt_mm), seed fixed (setseed, mc_source per sample).
* Per sample the differential input ramps -20 -> +20 mV and back at 1 mV per clock period
* (100 MHz, 0.9 V common mode); the threshold is the mean of the input at the first "+"
* decision going up and at the first "-" decision going down (cancels the ramp direction /
* memory), so it resolves the offset to +/-0.5 mV. The ramp spans the row's limit (20 mV) on either
* side: a sample whose threshold lies beyond gives no figure (the +/-40 mV ramp this replaces took
* twice the time for the same grid of inputs).
.include comparator_harness.inc
.include corner_mm.spice
Vd d 0 pwl(0 -20m 0.4u 20m 0.8u -20m)
.control
setseed 1
* the short form (spec table, Benches: short mc_n=10) takes the first mc_n of the same samples:
* the same seed, so its samples are the full form's first ones
let n = 20
if $?mc_n
  let n = $mc_n
end
echo "COND mc_n $&n"
* ok counts samples whose up and down switch points were both found inside the ramp
let s1 = 0
let s2 = 0
let k = 0
let ok = 0
while k < n
  mc_source
  * maximum step 100 ps: the ramp is read only through its decisions (the sign each edge leaves
  * held), and ngspice's error control still refines every edge (50 ps here before: twice the time)
  tran 100p 0.8u
  let vod = v(outp) - v(outn)
  * impossible values first: a failed .meas then shows instead of leaving the last sample's
  let tup = -1
  let tdn = -1
  let vup = 1
  let vdn = 1
  meas tran tup when vod=0 rise=1 from=20n
  meas tran tdn when vod=0 fall=1 from=0.4u
  * the clock edge that made each decision, and the input it sampled
  let eup = 5n + floor((tup - 5n) / 10n) * 10n
  let edn = 5n + floor((tdn - 5n) / 10n) * 10n
  meas tran vup find v(d) at=$&eup
  meas tran vdn find v(d) at=$&edn
  let off = 1e3 * (vup + vdn) / 2
  let hyst = 1e3 * (vup - vdn)
  echo "sample $&k offset_mV $&off updown_mV $&hyst"
  let s1 = s1 + off
  let s2 = s2 + off * off
  if (abs(vup) lt 0.02) and (abs(vdn) lt 0.02)
    let ok = ok + 1
  end
  let k = k + 1
end
let m = s1 / n
let s = sqrt((s2 - n * m * m) / (n - 1))
let spec = abs(m) + 3 * s
echo "INFO comp.offset mean_mV $&m sigma_mV $&s samples $&ok"
if ok eq n
  echo "RESULT comp.offset $&spec"
end
.endc
.include comparator_conditions.inc
.end
