* comparator_core.inc -- what every comparator bench shares, whatever drives its inputs: the DUT,
* the supply (.param vsup and .temp come from the corner file flow/sim.sh writes from the spec
* table's conditions), the path's clock (100 MHz, swinging 0..vsup, high for one time slice
* Ts/K = 1.25 ns at 50 %, 50 ps edges) and 10 fF on each output (the path network's load until it
* exists). The comparator's inputs are the nodes inp and inn: comparator_harness.inc drives them
* from an ideal source; a bench with a source impedance drives them itself.
.include dut.spice
Vdd vdd 0 {vsup}
Vss vss 0 0
Vclk clk 0 pulse(0 {vsup} 5n 50p 50p 1.2n 10n)
X1 inp inn clk outp outn vdd vss comparator
Cp outp 0 10f
Cn outn 0 10f
