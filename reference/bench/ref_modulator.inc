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
.param ts=10n npts=1024 bin=19 dbfs=-1 kk=8 tcomp=30p early=0
Vin in 0 sin(0 {vsup * pwr(10, dbfs/20)} {bin / (npts * ts)})
.if (kk == 4)
Xm in mvint my0 my1 my2 my3 kd1s_k4 ts={ts} tcomp={tcomp} early={early} vref={vsup} vck={vsup}
.save v(my0) v(my1) v(my2) v(my3)
.elseif (kk == 16)
Xm in mvint my0 my1 my2 my3 my4 my5 my6 my7 my8 my9 my10 my11 my12 my13 my14 my15 kd1s_k16 ts={ts} tcomp={tcomp} early={early} vref={vsup} vck={vsup}
.save v(my0) v(my1) v(my2) v(my3) v(my4) v(my5) v(my6) v(my7) v(my8) v(my9) v(my10) v(my11) v(my12) v(my13) v(my14) v(my15)
.else
Xm in mvint my0 my1 my2 my3 my4 my5 my6 my7 kd1s_k8 ts={ts} tcomp={tcomp} early={early} vref={vsup} vck={vsup}
.save v(my0) v(my1) v(my2) v(my3) v(my4) v(my5) v(my6) v(my7)
.endif
* path 0's comparator clock and DAC: the conditions the run reports (ref_run.inc)
.save v(xm.x0.ck) v(xm.x0.dac)
