* kd1s_k16 -- the behavioural KD1S with K=16 paths: one shared ideal integrator (kd1s_integrator)
* and 16 paths (kd1s_path) in slice order. Pins: in (differential-mode input), vint (integrator
* output), y0 .. y15 (each path's held decision, logic 0 / 1). Parameters: ts (1/fs), tcomp
* (comparator delay, >= 13 ps), early (0 nominal, 1 one phase early), vref (DAC level, full
* scale), vck (phase swing), cs / cf (integrator gain cs/cf).
* kd1s_k4, kd1s_k8 and kd1s_k16 differ only in the path count.
.subckt kd1s_k16 in vint y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 ts=10n tcomp=30p early=0 vref=1.8 vck=1.8 cs=1p cf=2p
Xint vg vint kd1s_integrator cf={cf}
X0 in vint vg y0 kd1s_path k=0 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X1 in vint vg y1 kd1s_path k=1 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X2 in vint vg y2 kd1s_path k=2 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X3 in vint vg y3 kd1s_path k=3 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X4 in vint vg y4 kd1s_path k=4 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X5 in vint vg y5 kd1s_path k=5 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X6 in vint vg y6 kd1s_path k=6 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X7 in vint vg y7 kd1s_path k=7 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X8 in vint vg y8 kd1s_path k=8 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X9 in vint vg y9 kd1s_path k=9 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X10 in vint vg y10 kd1s_path k=10 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X11 in vint vg y11 kd1s_path k=11 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X12 in vint vg y12 kd1s_path k=12 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X13 in vint vg y13 kd1s_path k=13 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X14 in vint vg y14 kd1s_path k=14 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
X15 in vint vg y15 kd1s_path k=15 kk=16 ts={ts} tcomp={tcomp} early={early} vref={vref} vck={vck} cs={cs}
.ends
