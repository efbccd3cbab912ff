* comparator_source.inc -- the integrator stand-in for the kickback benches: comparator_core.inc
* (DUT X1, supply, clock, loads) driven from a source with the integrator's output impedance.
* The op-amp does not exist yet, so each side is an ideal source (the common mode Vcm 0.9 V plus
* or minus half the differential source node d, which the bench drives) through 1 kOhm, with
* 0.5 pF from the comparator's input to ground, and the same network without a comparator
* (repp / repn) beside it. Vpin_p / Vpin_n (0 V) carry the comparator's
* input pin currents from the network's nodes srcnp / srcnn into inp / inn (one node each, so
* v(inp) is the network's node voltage).
* X2 is a reference copy of the DUT on an ideal source (no impedance) around the same common
* mode, driven by the differential node dref (which the bench drives), with its own 10 fF loads:
* the threshold shift the impedance causes is X1's threshold minus X2's.
* The bench reports the network it ran with (COND rsrc_* in ohm, csrc_* in F, read from the
* elements below) before it includes comparator_conditions.inc.
.include comparator_core.inc
Vcm cm 0 0.9
Esrcp srcp cm d 0 0.5
Esrcn srcn cm d 0 -0.5
.param rsrc=1k csrc=0.5p
Rsrcp srcp srcnp {rsrc}
Rsrcn srcn srcnn {rsrc}
Csrcp srcnp 0 {csrc}
Csrcn srcnn 0 {csrc}
Vpin_p srcnp inp 0
Vpin_n srcnn inn 0
* a replica of the network without a comparator: what the source alone puts on the nodes, the
* reference the kickback is measured against (so a step of the source is not counted as kickback)
Rrepp srcp repp {rsrc}
Rrepn srcn repn {rsrc}
Crepp repp 0 {csrc}
Crepn repn 0 {csrc}
* the reference on the ideal source
Erefp inp2 cm dref 0 0.5
Erefn inn2 cm dref 0 -0.5
X2 inp2 inn2 clk outp2 outn2 vdd vss comparator
Cp2 outp2 0 10f
Cn2 outn2 0 10f
