* sndr_no_figure -- a record that is short, misses a path or holds a value off the logic levels
* gives no figure at all: the SNDR procedure (flow/sndr.inc), its cross-check
* (flow/sndr_movsum.inc) and the reference's read (reference/bench/ref_read.inc,
* ref_read_stream.inc through ref_measure.inc) on a run that stopped early, a run whose plot is
* gone and a read of a path the run does not have. tests/run_tests.sh expects a "no figure" line
* and "NOFIG <case> ok 0" for every bad case, and "NOFIG full ok 1" (with a figure) for the same
* run carried to its end, so the check is not one that always refuses.
* The "modulator" here is 8 pulse sources standing for the path outputs my0 .. my7 (node prefix m,
* as in the reference benches), logic 0 / 1, each flipping once per period with its 20 ps edge
* centred on the decision time the reads assume, (p + 1) * Ts/K + tcomp (tcomp 30 ps); path 0 flips
* every 27 periods instead, which puts a tone and noise in the band (bin 19 is 1.86 MHz).
V0 my0 0 pulse(0 1 1.27n 20p 20p 269.96n 540n)
V1 my1 0 pulse(0 1 2.52n 20p 20p 9.96n 20n)
V2 my2 0 pulse(0 1 3.77n 20p 20p 9.96n 20n)
V3 my3 0 pulse(0 1 5.02n 20p 20p 9.96n 20n)
V4 my4 0 pulse(0 1 6.27n 20p 20p 9.96n 20n)
V5 my5 0 pulse(0 1 7.52n 20p 20p 9.96n 20n)
V6 my6 0 pulse(0 1 8.77n 20p 20p 9.96n 20n)
V7 my7 0 pulse(0 1 10.02n 20p 20p 9.96n 20n)
R0 my0 0 1k
.control
setplot const
let sd_k = 8
let sd_n = 1024
let sd_bin = 19
let ms_k = 8
let ms_n = 1024
let ms_bin = 19
* ---- (a) one path one sample short, (b) one value half-way between the levels
setplot new
set p1 = $curplot
let nv = vector(1025)
let sc = nv * 10n
setscale sc
settype time sc
let k = 0
while k lt 8
  set ki = "$&k"
  let sd_y{$ki} = nv - 2 * floor(nv / 2)
  let k = k + 1
end
let sd_y3 = sd_y3[0, 1023]
set sd_tag = "short"
.include sndr.inc
echo "NOFIG short ok $&sd_ok"
setplot {$p1}
let sd_y3 = sd_y2
let sd_y5[100] = 0.5
set sd_tag = "midlevel"
.include sndr.inc
echo "NOFIG midlevel ok $&sd_ok"
* ---- (g) a path missing altogether (a failed let must not leave the last path standing in)
setplot {$p1}
let sd_y5 = sd_y4
unlet sd_y7
set sd_tag = "path_missing"
.include sndr.inc
echo "NOFIG path_missing ok $&sd_ok"
* ---- (c) the cross-check's stream one sample short, (d) a value off the levels
setplot {$p1}
let ms_s = vector(8 * 1025 - 1) * 0
set ms_tag = "stream_short"
.include sndr_movsum.inc
echo "NOFIG stream_short ok $&ms_ok"
setplot {$p1}
let ms_s = vector(8 * 1025) * 0
let ms_s[4000] = 0.3
set ms_tag = "stream_midlevel"
.include sndr_movsum.inc
echo "NOFIG stream_midlevel ok $&ms_ok"
* ---- (h) no stream at all
setplot {$p1}
unlet ms_s
set ms_tag = "stream_missing"
.include sndr_movsum.inc
echo "NOFIG stream_missing ok $&ms_ok"
* ---- (e) a run that stopped half-way through the record: the reference's read takes only the
* read times the run reached, so both computations see a short record
setplot const
let rd_k = 8
let rd_tcomp = 30p
let rd_early = 0
let rd_n0 = 16
let rd_n = 1024
let rd_ts = 10n
let rd_bin = 19
tran 1n 5.3u 160n 1n
set rd_tran = $curplot
set rd_mod = "m"
setplot const
set sd_tag = "run_half"
.include ref_measure.inc
echo "NOFIG run_half ok $&sd_ok"
set ref_xc
set sd_tag = "run_half_xc"
.include ref_measure.inc
echo "NOFIG run_half_xc ok $&sd_ok"
unset ref_xc
destroy {$rd_tran}
* ---- (j) the run's plot gone (a run that made none): no time, no paths
setplot const
set sd_tag = "run_gone"
.include ref_measure.inc
echo "NOFIG run_gone ok $&sd_ok"
set ref_xc
set sd_tag = "run_gone_xc"
.include ref_measure.inc
echo "NOFIG run_gone_xc ok $&sd_ok"
unset ref_xc
* ---- (f) the same run carried to the end of the record
tran 1n 10.43u 160n 1n
set rd_tran = $curplot
* (i) first a read that asks for a ninth path the run does not have
setplot const
let rd_k = 9
set sd_tag = "path9"
.include ref_measure.inc
echo "NOFIG path9 ok $&sd_ok"
set ref_xc
set sd_tag = "path9_xc"
.include ref_measure.inc
echo "NOFIG path9_xc ok $&sd_ok"
unset ref_xc
let rd_k = 8
* then the record as it is: both give a figure
setplot const
set sd_tag = "full"
.include ref_measure.inc
echo "NOFIG full ok $&sd_ok"
set ref_xc
set sd_tag = "full_xc"
.include ref_measure.inc
echo "NOFIG full_xc ok $&sd_ok"
.endc
.end
