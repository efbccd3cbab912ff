* ref_run.inc -- included in a reference bench's .control block, once per record: sets the
* modulator (rd_k paths, comparator delay rd_tcomp, phase assignment rd_early) and the tone (bin
* rd_bin), re-reads the deck and runs the transient over the record. The record is the periods
* n0 = 16 .. n0 + 1023 (16 periods let the loop forget its start-up), plus the period before it
* for the sinc^2 filter; the run saves from period n0 (memory) and stops 3 periods after the
* record (room for the latest read, tcomp <= Ts/2). Maximum step 1 ns: between switch and clock
* edges (every one a breakpoint) the ideal circuit only settles its 10 ps RC, so a smaller one
* only costs time (a record then differs by the few decisions taken within the tolerance of
* zero, as with any change of time step). Leaves the tran plot's name in rd_tran, prints the
* conditions the run saw and ends in the plot const.
* A cross-check that measures the same deck a second way (a tb_ref_*_xc bench, which includes its
* bench) reads its bench's records instead of simulating them again: flow/sim.sh sets records_to
* in the bench's run (each record is then written to rec-k<K>-bin<bin>-tc<tcomp in ps>-ea<early>.raw
* in its folder, with -c<case> before .raw where the bench's cases alter the model's parameters
* (ref_cases.inc, rd_case): the vectors the deck saves) and records_from, in the cross-check's, to that
* folder when that run is the same deck (netlist, corner files, bench, parts and short form alike;
* the records are removed once read). A record it lacks stops the measurement there (no figure),
* never a silent re-run; where the bench's run is not the same deck, the cross-check simulates.
setplot const
let rd_n0 = 16
let rd_n = 1024
let rd_ts = 10n
let rd_tstart = rd_n0 * rd_ts
let rd_tstop = (rd_n0 + rd_n + 3) * rd_ts
alterparam bin = $&rd_bin
alterparam kk = $&rd_k
alterparam tcomp = $&rd_tcomp
alterparam early = $&rd_early
let rd_tcps = rd_tcomp * 1e12
set rd_rec = rec-k{$&rd_k}-bin{$&rd_bin}-tc{$&rd_tcps}-ea{$&rd_early}.raw
if $?rd_case
  set rd_rec = rec-k{$&rd_k}-bin{$&rd_bin}-tc{$&rd_tcps}-ea{$&rd_early}-c{$rd_case}.raw
end
if $?records_from
  * batch ngspice counts a run with no analysis as failed: a 2 ns transient of the deck first
  tran 1n 2n
  load $records_from/$rd_rec
else
  reset
  tran 1n $&rd_tstop $&rd_tstart 1n
  if $?records_to
    write $rd_rec
  end
end
set rd_tran = $curplot
set rd_mod = "m"
* the conditions the run saw (COND lines, checked against the spec table by
* flow/check_conditions.tcl): path 0's DAC reference (vdd: the model takes vref = vsup: |v(dac)|
* once per period where it is settled, half a slice before path 0's next decision (ref_read.inc's
* read times), averaged over the record's periods the run reached, so that a ripple on the
* reference coherent with the record (ref_modulator.inc's vrip, frip) leaves its mean), its
* comparator clock's swing (vclk), period and high time at 50 %, from half a period into the
* saved data (with the early assignment, path 0's clock rises just as the saving starts)
* (each first set to 0: a failed meas keeps the last record's value, which must not pass for this one)
let cond_vdd = 0
let cond_vclk = 0
let cond_r1 = 0
let cond_f1 = 0
let cond_r2 = 0
let cond_t0 = (rd_n0 + 2) * rd_ts + rd_tcomp + (0.5 - rd_early) * rd_ts / rd_k
let cond_tv = vector(1) * 0
let cond_tv = {$rd_tran}.time
let cond_m = floor((cond_tv[length(cond_tv) - 1] - cond_t0) / rd_ts + 1e-6) + 1
if cond_m gt rd_n
  let cond_m = rd_n
end
if cond_m ge 2
  setplot new
  set cond_plot = $curplot
  let cond_t = {$rd_tran}.cond_t0 + vector({$rd_tran}.cond_m) * rd_ts
  setscale cond_t
  settype time cond_t
  let cond_d = abs(interpolate({$rd_tran}.v(xm.x0.dac)))
  let cond_dm = mean(cond_d)
  setplot {$rd_tran}
  let cond_vdd = {$cond_plot}.cond_dm
  destroy {$cond_plot}
end
meas tran cond_vclk max v(xm.x0.ck)
let cond_half = cond_vclk / 2
let cond_from = rd_tstart + rd_ts / 2
meas tran cond_r1 when v(xm.x0.ck)=$&cond_half rise=1 from=$&cond_from
meas tran cond_f1 when v(xm.x0.ck)=$&cond_half fall=1 from=$&cond_r1
let cond_from = cond_r1 + 1p
meas tran cond_r2 when v(xm.x0.ck)=$&cond_half rise=1 from=$&cond_from
let cond_tclk = cond_r2 - cond_r1
let cond_thigh = cond_f1 - cond_r1
echo "COND vdd $&cond_vdd"
echo "COND vclk $&cond_vclk"
echo "COND tclk $&cond_tclk"
echo "COND thigh $&cond_thigh"
setplot const
