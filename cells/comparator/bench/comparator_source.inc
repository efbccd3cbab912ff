* comparator_source.inc -- the integrator stand-in for the kickback benches: comparator_core.inc
* (DUT X1, supply, clock, loads) driven from a source with the integrator's output impedance.
* The op-amp does not exist yet, so each side is an ideal source (the common mode Vcm 0.9 V plus
* or minus half the differential source node d, which the bench drives) through 1 kOhm, with
* 0.5 pF from the comparator's input to ground. Vpin_p / Vpin_n (0 V) carry the comparator's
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
Rsrcp srcp srcnp 1k
Rsrcn srcn srcnn 1k
Csrcp srcnp 0 0.5p
Csrcn srcnn 0 0.5p
Vpin_p srcnp inp 0
Vpin_n srcnn inn 0
* the reference on the ideal source
Erefp inp2 cm dref 0 0.5
Erefn inn2 cm dref 0 -0.5
X2 inp2 inn2 clk outp2 outn2 vdd vss comparator
Cp2 outp2 0 10f
Cn2 outn2 0 10f
