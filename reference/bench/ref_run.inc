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
reset
tran 1n $&rd_tstop $&rd_tstart 1n
set rd_tran = $curplot
set rd_mod = "m"
* the conditions the run saw (COND lines, checked against the spec table by
* flow/check_conditions.tcl): path 0's DAC reference (vdd: the model takes vref = vsup), its
* comparator clock's swing (vclk), period and high time at 50 %, from half a period into the
* saved data (with the early assignment, path 0's clock rises just as the saving starts)
* (each first set to 0: a failed meas keeps the last record's value, which must not pass for this one)
let cond_vdd = 0
let cond_vclk = 0
let cond_r1 = 0
let cond_f1 = 0
let cond_r2 = 0
meas tran cond_vdd max v(xm.x0.dac)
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
