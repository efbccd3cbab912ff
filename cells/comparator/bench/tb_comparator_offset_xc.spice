* tb_comparator_offset_xc -- cross-check of row comp.offset (tb_comparator_offset measures it
* with a ramp): the same quantity, |mean| + 3 sigma of the input-referred offset over 20 Monte
* Carlo samples (corner_mm.spice = the corner's mismatch section; setseed 1, mc_source before
* every sample), found here by bisection on a DC-held input instead of a ramp.
* Per trial the differential input d is held at a DC value x (Vx, altered between trials) for a
* short transient of 3.5 clock periods (rising edges at 5, 15, 25 ns); the decision held at the
* end (outp - outn at 34.9 ns, made by the 25 ns edge) says whether x is above the threshold.
* Memory: every trial starts from a defined previous decision. Vpre adds a preset of -100 mV or
* +100 mV during the first slice only (d = x -/+ 100 mV, beyond the +/-20 mV range, so the 5 ns
* edge always decides "-" or "+"; checked at 14.9 ns), then steps to 0 at 9 ns while the latch
* resets, so the 15 ns and 25 ns edges see x. Each sample is bisected twice: after a "-"
* decision (threshold approached from below, as the ramp going up) and after a "+" decision (from
* above, as the ramp going down); the offset is the mean of the two, and their difference
* (updown_mV) is the memory / hysteresis. A 15 ns decision that differs from the 25 ns one is
* counted as a flip (memory at a held input).
* Bisection: 9 halvings of [-20, +20] mV (the row's limit on either side) leave a bracket of
* 40/512 = 0.078 mV; the threshold is its midpoint, so each switch point and the offset are
* resolved to +/-0.04 mV (< 0.1 mV). (10 halvings of [-40, +40] mV before: the same grid.)
* A bisection converged only if it saw both decisions (bracket inside the range) and its preset
* decision was right; RESULT is printed only when every bisection of every sample converged.
.include comparator_harness.inc
.include corner_mm.spice
Vpre d1 0 pwl(0 -100m 9n -100m 9.05n 0)
Vx d d1 dc 0
.control
setseed 1
* the short form (spec table, Benches: short mc_n=10) takes the first mc_n of the same samples:
* the same seed, so its samples are the full form's first ones
let n = 20
if $?mc_n
  let n = $mc_n
end
echo "COND mc_n $&n"
let nbis = 9
* everything that lives across trials is made here, before the first analysis (plot const):
* each trial destroys the plots of the trials before it
let s1 = 0
let s2 = 0
let k = 0
let ok = 0
let nflip = 0
let nbad = 0
let conv = 0
let dir = 0
let i = 0
let lo = 0
let hi = 0
let x = 0
let thup = 0
let thdn = 0
let th = 0
let off = 0
let hyst = 0
while k < n
  mc_source
  let conv = 1
  let dir = 0
  while dir < 2
    if dir eq 0
      alter @vpre[pwl] = [ 0 -100m 9n -100m 9.05n 0 ]
    else
      alter @vpre[pwl] = [ 0 100m 9n 100m 9.05n 0 ]
    end
    let lo = -20m
    let hi = 20m
    let i = 0
    while i < nbis
      let x = (lo + hi) / 2
      alter vx dc = $&x
      destroy all
      tran 50p 35n
      let vod = v(outp) - v(outn)
      * impossible values first: a failed .meas then shows as no decision
      let dpre = 0
      let dmid = 0
      let dend = 0
      meas tran dpre find vod at=14.9n
      meas tran dmid find vod at=24.9n
      meas tran dend find vod at=34.9n
      * preset decision must be "-" for dir 0, "+" for dir 1
      if ((dir eq 0) and (dpre ge 0)) or ((dir eq 1) and (dpre le 0)) or (dend eq 0)
        let conv = 0
      end
      if dmid * dend le 0
        let nflip = nflip + 1
      end
      if dend gt 0
        let hi = x
      else
        let lo = x
      end
      let i = i + 1
    end
    * both decisions seen: the bracket left both ends of the range
    if (lo lt -0.01999) or (hi gt 0.01999)
      let conv = 0
    end
    let th = (lo + hi) / 2
    if dir eq 0
      let thup = th
    else
      let thdn = th
    end
    let dir = dir + 1
  end
  let off = 1e3 * (thup + thdn) / 2
  let hyst = 1e3 * (thup - thdn)
  echo "sample $&k offset_mV $&off updown_mV $&hyst converged $&conv"
  let s1 = s1 + off
  let s2 = s2 + off * off
  let ok = ok + conv
  if conv eq 0
    let nbad = nbad + 1
  end
  let k = k + 1
end
let m = s1 / n
let s = sqrt((s2 - n * m * m) / (n - 1))
let spec = abs(m) + 3 * s
echo "INFO comp.offset mean_mV $&m sigma_mV $&s samples $&ok"
echo "INFO comp.offset_xc memory_flips $&nflip bisections_per_sample 2 halvings $&nbis"
if ok eq n
  echo "RESULT comp.offset $&spec"
end
.endc
.include comparator_conditions.inc
.end
