* ref_read.inc -- included in a reference bench's .control block after its tran, once per
* modulator and record: reads each path's held decision once per period into sd_y0 .. sd_y<K-1>
* of a new plot, the input of the SNDR procedure (flow/sndr.inc).
* Input (vectors in the plot const, variables): rd_tran (variable: the tran plot), rd_mod
* (variable: the modulator's node prefix, its path outputs are <rd_mod>y0 ..), rd_k (K),
* rd_tcomp (its comparator delay), rd_early (0 / 1), rd_n0 (first period of the record), rd_n
* (record length), rd_ts (1/fs), rd_bin (the tone's bin).
* When: path k's clock (50 %) is at (k + 1 - early) * Ts/K + (n + 1) * Ts in period n (the model
* starts its comparator clocks one period in) and its decision at the DAC's 50 % point tcomp
* later; every path of period n has decided by (n + 2) * Ts - early * Ts/K + tcomp, and path 0
* decides again Ts/K later, so the read is half a slice after the last decision:
*   t_read(n) = (n + 2) * Ts + tcomp + (0.5 - early) * Ts/K,  n = n0 - 1 .. n0 + N - 1
* (the first value is the period before the record: the sinc^2 filter reaches one period back).
* Only read times the run reached are read, so an aborted run leaves the record short and the
* procedure prints no figure.
setplot const
let rd_tsl = rd_ts / rd_k
let rd_t0 = (rd_n0 + 1) * rd_ts + rd_tcomp + (0.5 - rd_early) * rd_tsl
* a sentinel first: a failed let keeps the old vector (a run that made no plot would read the
* last record's time); 0 leaves the record at 2 samples, which gives no figure
let rd_tv = vector(1) * 0
let rd_tv = {$rd_tran}.time
let rd_tend = rd_tv[length(rd_tv) - 1]
let rd_m = floor((rd_tend - rd_t0) / rd_ts + 1e-6) + 1
if rd_m gt rd_n + 1
  let rd_m = rd_n + 1
end
if rd_m lt 2
  let rd_m = 2
end
let sd_k = rd_k
let sd_n = rd_n
let sd_bin = rd_bin
setplot new
set rd_plot = $curplot
let rd_t = rd_t0 + vector(rd_m) * rd_ts
setscale rd_t
settype time rd_t
let rd_i = 0
while rd_i lt rd_k
  set rd_ki = "$&rd_i"
  let sd_y{$rd_ki} = interpolate({$rd_tran}.{$rd_mod}y{$rd_ki})
  let rd_i = rd_i + 1
end
