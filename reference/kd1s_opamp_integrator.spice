* kd1s_opamp_integrator -- the shared integrator of the behavioural KD1S with a finite op-amp, for
* the budget sweeps of the hand analysis (spec/hand_analysis.md) and the timing rows; an ideal
* macromodel (B-source, ideal R and C), so it lives only here. A single-stage transconductor (the
* class of the integrator op-amp the analysis plans) with cf in feedback from vg to vint:
*   DC gain a0 = gm * ro (the integrator's leak), closed-loop settling time constant tau of the
*   output for a step of charge with K/2 paths on vg (beta = cf / (cf + K/2 cs + cp),
*   gm = (cl + (1 - beta) cf) / (beta tau)), slew rate sr (V/s, 0: none): the output current is
*   limited to sr times the output's capacitance by a tanh, which is gm for a small input.
*   vg    virtual ground (the paths' bottom plates in their integrating phase)
*   vint  output: moves by -(cs/cf)(vin - vdac) for each path's charge, as kd1s_integrator
* cl: the output's load besides cf (eight comparator inputs and wiring, as the analysis takes it);
* cp: the op-amp's input capacitance on vg.
.subckt kd1s_opamp_integrator vg vint cf=2p cs=1p kk=8 a0=100 tau=100p sr=0 cl=0.2p cp=0.1p
.param beta={cf / (cf + kk / 2 * cs + cp)} ceff={cl + (1 - beta) * cf}
.param gm={ceff / (beta * tau)} imax={sr > 0 ? sr * ceff : 1e3}
Cf vg vint {cf}
Cp vg 0 {cp}
Cl vint 0 {cl}
* inverting: vg above 0 pulls vint down; gm for a small input, imax at most
Bota vint 0 I = {imax} * tanh({gm / imax} * v(vg))
Ro vint 0 {a0 / gm}
.ends
