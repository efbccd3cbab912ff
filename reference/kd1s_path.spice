* kd1s_path -- one path of the behavioural KD1S reference: delta block, comparator, DAC and the
* path's phases. Ideal parts (S switches, XSPICE digital, a B-source DAC) live only here, in the
* behavioural reference, never in a signed-off block.
*   in    input (the differential-mode voltage, about 0 V)
*   vint  the shared integrator's output, which this path's comparator samples
*   vg    the integrator's virtual ground
*   y     the path's held decision as a logic level (0 / 1, the DAC's input): the benches read it
* Phases, all with period ts (Ts = 1/fs), slice tsl = ts/kk, path k = 0 .. kk-1, 20 ps edges and a
* 20 ps non-overlap gap at each end, swinging 0 .. vck:
*   p1   sampling, slice k: top plate on `in`, bottom plate on ground
*   p2   integrating, from slice k+1 for ts/2 (kk/2 slices): top plate on the DAC, bottom plate on
*        the virtual ground, so the capacitor hands cs*(vin - vdac) to the integrator; a decision
*        that arrives late in p2 still moves its charge, but after the next comparators sampled
*   ck   comparator clock (50 % duty): its rising edge's 50 % point at the start of p2 (nominal,
*        early=0) or one slice earlier (early=1, use case 3), from the second period on
* Comparator: samples sign(v(vint)) at the clock's 50 % point (adc_bridge -> d_dff) and holds it
* (a latch with a hold stage, as the transistor comparator); the DAC output passes its 50 % point
* tcomp after the clock's (the d_dff's clk_delay is tcomp less the bridges' fixed 12 ps: 1 ps
* adc_bridge, 1 ps d_dff rise/fall, 10 ps = half the dac_bridge's 20 ps edge), so tcomp >= 13 ps.
* Every XSPICE delay is set here: their defaults (about 1 ns) would make the comparator slow.
* The DAC drives +vref for a 1 and -vref for a 0 (vref: the differential reference, full scale).
* Non-ideal parts for the budget sweeps of the hand analysis (spec/hand_analysis.md), present only
* when ni = 1 (ni = 0 keeps the ideal path, element for element): the comparator's offset vos
* (it decides 1 when v(vint) > vos) and hysteresis hys (its threshold moves by hys against a change
* of its held decision: hys > 0 sticks, hys < 0 flips), kT/C noise vn (the rms of the noise the
* path samples with its input: a trrandom source (gaussian, held; setseed makes it repeatable,
* which trnoise is not in ngspice 45) in series with the input, new values every half
* slice, so the value at the end of p1 is one draw, independent between periods and paths), and
* ripple vrip at frip on the DAC reference (the references are the rails, so the DAC drives
* +/-(vref + ripple)). dt delays all three phases of the path (a clock skew of the path).
.subckt kd1s_path in vint vg y k=0 kk=8 ts=10n tcomp=30p early=0 vref=1.8 vck=1.8 cs=1p ni=0 vos=0 hys=0 vn=0 vrip=0 frip=1e6 dt=0 gate=0 mem=0
.param tsl={ts/kk} gap=20p tr=20p
Vp1 p1 0 pulse(0 {vck} {k*tsl + gap + dt} {tr} {tr} {tsl - 2*gap - tr} {ts})
Vp2 p2 0 pulse(0 {vck} {(k+1)*tsl + gap + dt} {tr} {tr} {ts/2 - 2*gap - tr} {ts})
Vck ck 0 pulse(0 {vck} {(k+1-early)*tsl + ts - tr/2 + dt} {tr} {tr} {ts/2 - tr} {ts})
.if (ni == 1)
Vn in inn trrandom(2 {tsl/2} 0 {vn} 0)
S1 inn top p1 0 swph
.else
S1 in top p1 0 swph
.endif
S2 bot 0 p1 0 swph
.if (gate == 1)
* the DAC gated by the decision (gate = 1, the design the hand analysis takes): the top plate
* meets the DAC only once the comparator has decided, through a second switch on val, a copy of
* the comparator clock delayed by tcomp; before it the top plate floats and no charge moves, so
* the integrator never starts on the previous period's decision
Vval val 0 pulse(0 {vck} {(k+1-early)*tsl + ts - tr/2 + tcomp + dt} {tr} {tr} {ts/2 - tr} {ts})
S3 dac topg p2 0 swph
S3g topg top val 0 swph
Cpg topg 0 1f
.else
S3 dac top p2 0 swph
.endif
S4 bot vg p2 0 swph
C1 top bot {cs}
* 1 fF from each plate to ground: with both plates floating between phases, the capacitor alone
* is a singular pair that only Roff held (ngspice aborted with five modulators in one deck);
* both plates are driven by sources or the virtual ground (0 V) whenever charge moves, so these
* carry none of the integrated charge
Cpt top 0 1f
Cpb bot 0 1f
.if (ni == 1)
.if (mem == 0)
Bcmp vc 0 V = v(vint) - {vos} + {hys} * (2 * v(y) - 1)
.else
* input memory mem (a comparator whose internal nodes keep part of its earlier input): it acts
* on (1 - mem) v(vint) + mem v(vint one slice earlier), the value before the last step; the
* earlier value through a matched lossless line of delay Ts/K (half amplitude, doubled back)
Bmb mb 0 V = v(vint)
Rms mb mt 50
Tmem mt 0 mo 0 Z0=50 TD={tsl}
Rml mo 0 50
Bcmp vc 0 V = v(vint) + {mem} * (2 * v(mo) - v(vint)) - {vos} + {hys} * (2 * v(y) - 1)
.endif
Acv [vc] [dv] adcv
.else
Acv [vint] [dv] adcv
.endif
Acc [ck] [dck] adcc
Aff dv dck null null q qn dff
Ady [q] [y] dacb
.if (ni == 1)
Bdac dac 0 V = ({vref} + {vrip} * sin(2 * pi * {frip} * time)) * (2 * v(y) - 1)
.else
Bdac dac 0 V = {vref}*(2*v(y) - 1)
.endif
* Ron 10 Ohm with cs 1 pF: 10 ps, settled to < 1e-9 within a slice; Roff keeps the floating
* plates' nodes non-singular (1 ms against the 10 ns they float)
.model swph sw vt={vck/2} vh={vck/10} ron=10 roff=1e9
.model adcv adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model adcc adc_bridge(in_low={vck/2} in_high={vck/2} rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay={tcomp - 12p} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p input_load=1e-15)
.ends
