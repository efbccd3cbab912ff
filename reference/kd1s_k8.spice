* kd1s_k8 -- the behavioural KD1S with K=8 paths: one shared integrator and 8 paths (kd1s_path) in
* slice order. Pins: in (differential-mode input), vint (integrator output), y0 .. y7 (each path's
* held decision, logic 0 / 1). Parameters: ts (1/fs), tcomp (comparator delay, >= 13 ps), early (0
* nominal, 1 one phase early), vref (DAC level, full scale), vck (phase swing), cs / cf
* (integrator gain cs/cf).
* kd1s_k4, kd1s_k8 and kd1s_k16 differ only in the path count, and in that this one alone takes the
* non-ideal parameters of the hand analysis's budget sweeps (spec/hand_analysis.md):
*   integ     0: the ideal integrator (kd1s_integrator); 1: the finite op-amp, with the paths'
*             DAC switches gated by their decisions (kd1s_path gate = 1)
*             (kd1s_opamp_integrator) with DC gain a0, settling time constant tau, slew rate sr,
*             output load cl and input capacitance cp
*   ni        1: the paths' non-ideal parts (kd1s_path): comparator offsets vos0 .. vos7,
*             hysteresis hys and input memory mem, kT/C noise vn, reference ripple vrip at frip
*   dcs0..7   each path's sampling capacitor's relative error (cs (1 + dcs<k>))
*   dt0..7    each path's clock skew (all three of its phases delayed)
.subckt kd1s_k8 in vint y0 y1 y2 y3 y4 y5 y6 y7 ts=10n tcomp=30p early=0 vref=1.8 vck=1.8 cs=1p cf=2p
+ integ=0 a0=100 tau=100p sr=0 cl=0.2p cp=0.1p
+ ni=0 hys=0 mem=0 vn=0 vrip=0 frip=1e6
+ vos0=0 vos1=0 vos2=0 vos3=0 vos4=0 vos5=0 vos6=0 vos7=0
+ dcs0=0 dcs1=0 dcs2=0 dcs3=0 dcs4=0 dcs5=0 dcs6=0 dcs7=0
+ dt0=0 dt1=0 dt2=0 dt3=0 dt4=0 dt5=0 dt6=0 dt7=0
.if (integ == 1)
Xint vg vint kd1s_opamp_integrator cf={cf} cs={cs} kk=8 a0={a0} tau={tau} sr={sr} cl={cl} cp={cp}
.else
Xint vg vint kd1s_integrator cf={cf}
.endif
X0 in vint vg y0 kd1s_path k=0 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs0)} ni={ni} vos={vos0} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt0} gate={integ} mem={mem}
X1 in vint vg y1 kd1s_path k=1 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs1)} ni={ni} vos={vos1} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt1} gate={integ} mem={mem}
X2 in vint vg y2 kd1s_path k=2 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs2)} ni={ni} vos={vos2} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt2} gate={integ} mem={mem}
X3 in vint vg y3 kd1s_path k=3 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs3)} ni={ni} vos={vos3} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt3} gate={integ} mem={mem}
X4 in vint vg y4 kd1s_path k=4 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs4)} ni={ni} vos={vos4} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt4} gate={integ} mem={mem}
X5 in vint vg y5 kd1s_path k=5 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs5)} ni={ni} vos={vos5} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt5} gate={integ} mem={mem}
X6 in vint vg y6 kd1s_path k=6 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs6)} ni={ni} vos={vos6} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt6} gate={integ} mem={mem}
X7 in vint vg y7 kd1s_path k=7 kk=8 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs*(1+dcs7)} ni={ni} vos={vos7} hys={hys} vn={vn} vrip={vrip} frip={frip} dt={dt7} gate={integ} mem={mem}
.ends
