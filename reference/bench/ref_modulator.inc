* ref_modulator.inc -- what every reference bench simulates: the behavioural KD1S (dut.spice: the
* reference's model, kd1s_k4 / kd1s_k8 / kd1s_k16) driven by a coherent tone of bin `bin` (whole
* cycles in npts periods of ts) at -1 dBFS against full scale (the DAC level vref = vsup, the
* differential reference), about 0 V (the model is the differential mode). One modulator, Xm
* (node prefix m: its path outputs my0 ..), whose path count kk (4, 8, 16), comparator delay
* tcomp and phase assignment early (0 nominal, 1 one phase early) the bench alters between its
* records (ref_run.inc: alterparam, then reset re-reads the deck and its .if).
* Why one modulator at a time: side by side, the union of all their breakpoints sets every
* modulator's time step, and five K=8 modulators together ran slower than the same five records
* one after the other.
* The K=8 modulator also takes the non-ideal parameters of the hand analysis's budget sweeps and
* timing rows (kd1s_k8: integ, a0, tau, sr, cl, cp, ni, hys, mem, vn, vrip, frip, vos0..7, dcs0..7,
* dt0..7, and cs, cf), at their ideal values unless a bench alters them: integ = 0 and ni = 0 are
* the ideal model, element for element.
.param ts=10n npts=1024 bin=19 dbfs=-1 kk=8 tcomp=30p early=0
.param cs=1p cf=2p integ=0 a0=100 tau=100p sr=0 cl=0.2p cp=0.1p ni=0 hys=0 mem=0 vn=0 vrip=0 frip=1e6
.param vos0=0 vos1=0 vos2=0 vos3=0 vos4=0 vos5=0 vos6=0 vos7=0
.param dcs0=0 dcs1=0 dcs2=0 dcs3=0 dcs4=0 dcs5=0 dcs6=0 dcs7=0
.param dt0=0 dt1=0 dt2=0 dt3=0 dt4=0 dt5=0 dt6=0 dt7=0
Vin in 0 sin(0 {vsup * pwr(10, dbfs/20)} {bin / (npts * ts)})
.if (kk == 4)
Xm in mvint my0 my1 my2 my3 kd1s_k4 ts={ts} tcomp={tcomp} early={early} vref={vsup} vck={vsup}
.save v(my0) v(my1) v(my2) v(my3)
.elseif (kk == 16)
Xm in mvint my0 my1 my2 my3 my4 my5 my6 my7 my8 my9 my10 my11 my12 my13 my14 my15 kd1s_k16 ts={ts} tcomp={tcomp} early={early} vref={vsup} vck={vsup}
.save v(my0) v(my1) v(my2) v(my3) v(my4) v(my5) v(my6) v(my7) v(my8) v(my9) v(my10) v(my11) v(my12) v(my13) v(my14) v(my15)
.else
Xm in mvint my0 my1 my2 my3 my4 my5 my6 my7 kd1s_k8 ts={ts} tcomp={tcomp} early={early} vref={vsup} vck={vsup} cs={cs} cf={cf}
+ integ={integ} a0={a0} tau={tau} sr={sr} cl={cl} cp={cp} ni={ni} hys={hys} mem={mem} vn={vn} vrip={vrip} frip={frip}
+ vos0={vos0} vos1={vos1} vos2={vos2} vos3={vos3} vos4={vos4} vos5={vos5} vos6={vos6} vos7={vos7}
+ dcs0={dcs0} dcs1={dcs1} dcs2={dcs2} dcs3={dcs3} dcs4={dcs4} dcs5={dcs5} dcs6={dcs6} dcs7={dcs7}
+ dt0={dt0} dt1={dt1} dt2={dt2} dt3={dt3} dt4={dt4} dt5={dt5} dt6={dt6} dt7={dt7}
.save v(my0) v(my1) v(my2) v(my3) v(my4) v(my5) v(my6) v(my7)
.endif
* path 0's comparator clock and DAC: the conditions the run reports (ref_run.inc)
.save v(xm.x0.ck) v(xm.x0.dac)
