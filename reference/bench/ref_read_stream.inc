* ref_read_stream.inc -- the cross-check's read (tb_ref_*_xc): the bit stream at K*fs of
* modulator rd_mod, read another way than ref_read.inc: on a grid of one slice (Ts/K) instead of
* once per period, each sample taken from the path that decided last, half a slice after its
* decision. Into ms_s of a new plot (for flow/sndr_movsum.inc), K * (n + 1) samples from the
* period before the record (n0 - 1), as ref_read.inc.
* Input as ref_read.inc (rd_tran, rd_mod, rd_k, rd_tcomp, rd_early, rd_n0, rd_n, rd_ts, rd_bin).
* When: path p decides in period n at (p + 1 - early) * Ts/K + (n + 1) * Ts + tcomp; sample
* j = K * (n - n0 + 1) + p is read half a slice later:
*   t_s(j) = n0 * Ts + tcomp + (1.5 - early) * Ts/K + j * Ts/K
* and is the value of path (j mod K) there: the sum over p of (j mod K == p) * y_p(t_s(j)).
setplot const
let rd_tsl = rd_ts / rd_k
let rd_t0 = rd_n0 * rd_ts + rd_tcomp + (1.5 - rd_early) * rd_tsl
* a sentinel first: a failed let keeps the old vector (a run that made no plot would read the
* last record's time); 0 leaves the record at 2 samples, which gives no figure
let rd_tv = vector(1) * 0
let rd_tv = {$rd_tran}.time
let rd_tend = rd_tv[length(rd_tv) - 1]
let rd_m = floor((rd_tend - rd_t0) / rd_tsl + 1e-6) + 1
if rd_m gt rd_k * (rd_n + 1)
  let rd_m = rd_k * (rd_n + 1)
end
if rd_m lt 2
  let rd_m = 2
end
let ms_k = rd_k
let ms_n = rd_n
let ms_bin = rd_bin
setplot new
set rd_plot = $curplot
let rd_j = vector(rd_m)
let rd_t = rd_t0 + rd_j * rd_tsl
setscale rd_t
settype time rd_t
let rd_jp = rd_j - rd_k * floor(rd_j / rd_k)
let ms_s = rd_j * 0
let rd_bad = 0
let rd_i = 0
while rd_i lt rd_k
  set rd_ki = "$&rd_i"
  * a path that is missing must not vanish from the sum: a sentinel, then its length checked
  let rd_yp = vector(1) * 0.5
  let rd_yp = interpolate({$rd_tran}.{$rd_mod}y{$rd_ki})
  if length(rd_yp) ne length(rd_j)
    let rd_bad = 1
  else
    let ms_s = ms_s + (rd_jp eq rd_i) * rd_yp
  end
  let rd_i = rd_i + 1
end
* a missing path leaves the stream at 1 sample: no figure
if rd_bad eq 1
  let ms_s = vector(1) * 0.5
end
