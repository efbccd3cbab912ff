* comparator_harness.inc -- what every comparator bench shares: the supply (.param vsup and .temp
* come from the corner file flow/sim.sh writes from the spec table's conditions), the path's clock
* (100 MHz, swinging 0..vsup, high for one time slice Ts/K = 1.25 ns at 50 %, 50 ps edges), the
* input built from the differential source node d around a 0.9 V common mode (the integrator's
* output common mode, set by the op-amp's vcm, not by VDD), and 10 fF on each output (the path
* network's load until it exists). The bench drives node d and holds the .control block, and
* ends with comparator_conditions.inc, which reports the conditions the run really used.
.include dut.spice
Vdd vdd 0 {vsup}
Vss vss 0 0
Vclk clk 0 pulse(0 {vsup} 5n 50p 50p 1.2n 10n)
Vcm cm 0 0.9
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
X1 inp inn clk outp outn vdd vss comparator
Cp outp 0 10f
Cn outn 0 10f
