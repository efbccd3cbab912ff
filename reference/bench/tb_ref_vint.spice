* tb_ref_vint -- the integrator output the comparators and the op-amp see, at the hand analysis's
* design point D (spec/hand_analysis.md, Sec. 4.4): K=8, nominal assignment, comparator delay
* Ts/2K (0.625 ns), the finite op-amp (integ = 1: tau = T1/10 = 125 ps, a0 = 1e5, the DAC gated
* by the decision) and the design's integrator gain cs/cf = 1/4 (cf = 4 pF against cs = 1 pF), a
* -1 dBFS tone on bin 19, one 1024-point record. Row ref.vint_swing: the largest |v(vint)| over
* the record (the differential swing the op-amp must reach, Sec. 3.1). INFO lines: the per-slice
* step at the comparators' sampling instants (its largest, mean, rms and the fractions over 0.1,
* 0.25, 0.5 and 0.75 V), how much v(vint) still moves in the last 100 ps before an edge (the
* settling tail) and between an edge and the path's own decision (600 ps after it).
* Sampling instants: path k's comparator clock (50 %) at (k + 1) T1 + (n + 1) Ts, i.e. every
* slice boundary of the record; each sample is read 1 ps before it.
* The cross-check (tb_ref_vint_xc, ref_xc set) reads the same record another way: the largest
* |v(vint)| at the sampling instants and half a slice after them, instead of the waveform's.
.include dut.spice
.include corner.spice
.include ref_modulator.inc
.save v(mvint)
.control
setplot const
alterparam integ = 1
alterparam cf = 4p
alterparam tau = 125p
alterparam a0 = 1e5
let rd_k = 8
let rd_tcomp = 0.625n
let rd_early = 0
let rd_bin = 19
.include ref_run.inc
setplot const
let vi_t1 = rd_ts / rd_k
* sampling instants from period n0 + 1 on (the record's first period lets the start settle)
let vi_n = rd_k * (rd_n - 2)
let vi_e0 = (rd_n0 + 1) * rd_ts
* a sentinel first: a failed let keeps the old vector
let vi_w = vector(1) * 0
let vi_w = {$rd_tran}.v(mvint)
if length(vi_w) lt 2
  echo "tb_ref_vint: the run saved no v(mvint): no result"
else
  let vi_wmax = vecmax(abs(vi_w))
  setplot new
  set vi_p1 = $curplot
  let tb = vi_e0 + vector(vi_n) * vi_t1 - 1p
  setscale tb
  settype time tb
  let s = interpolate({$rd_tran}.v(mvint))
  setplot new
  set vi_p2 = $curplot
  let ta = vi_e0 + vector(vi_n) * vi_t1 - 100p
  setscale ta
  settype time ta
  let s = interpolate({$rd_tran}.v(mvint))
  setplot new
  set vi_p3 = $curplot
  let tc = vi_e0 + vector(vi_n) * vi_t1 + 600p
  setscale tc
  settype time tc
  let s = interpolate({$rd_tran}.v(mvint))
  setplot new
  set vi_p4 = $curplot
  let tm = vi_e0 + vector(vi_n) * vi_t1 + vi_t1 / 2
  setscale tm
  settype time tm
  let s = interpolate({$rd_tran}.v(mvint))
  setplot const
  let vi_s = {$vi_p1}.s
  let vi_d = vi_s[1, vi_n - 1] - vi_s[0, vi_n - 2]
  let vi_ad = abs(vi_d)
  let vi_smax = vecmax(vi_ad)
  let vi_smean = mean(vi_ad)
  let vi_srms = sqrt(mean(vi_d * vi_d))
  let vi_f1 = mean(vi_ad gt 0.1)
  let vi_f2 = mean(vi_ad gt 0.25)
  let vi_f3 = mean(vi_ad gt 0.5)
  let vi_f4 = mean(vi_ad gt 0.75)
  let vi_late = abs(vi_s - {$vi_p2}.s)
  let vi_lmax = vecmax(vi_late)
  let vi_lmean = mean(vi_late)
  let vi_aft = abs({$vi_p3}.s - vi_s)
  let vi_amax = vecmax(vi_aft)
  let vi_amean = mean(vi_aft)
  let vi_sampmax = vecmax(abs(vi_s))
  let vi_midmax = vecmax(abs({$vi_p4}.s))
  let vi_xmax = vi_sampmax
  if vi_midmax gt vi_xmax
    let vi_xmax = vi_midmax
  end
  echo "INFO ref.vint step at the sampling instants: largest $&vi_smax V, mean $&vi_smean V, rms $&vi_srms V; fraction over 0.1 V $&vi_f1, over 0.25 V $&vi_f2, over 0.5 V $&vi_f3, over 0.75 V $&vi_f4 ($&vi_n instants)"
  echo "INFO ref.vint still moving in the last 100 ps before an edge: largest $&vi_lmax V, mean $&vi_lmean V"
  echo "INFO ref.vint moving between an edge and 600 ps after it (before the path's own decision): largest $&vi_amax V, mean $&vi_amean V"
  echo "INFO ref.vint largest |v(vint)|: waveform $&vi_wmax V, at the sampling instants $&vi_sampmax V, half a slice after them $&vi_midmax V"
  if $?ref_xc
    echo "RESULT ref.vint_swing $&vi_xmax"
  else
    echo "RESULT ref.vint_swing $&vi_wmax"
  end
end
.endc
.end
