* kd1s_integrator -- the shared integrator of the behavioural KD1S, ideal: a 0 V source holds the
* virtual ground vg at 0 V (infinite gain, infinite bandwidth) and a current-controlled current
* source moves the charge the paths hand it onto cf. A VCVS op-amp with switched capacitors made
* ngspice abort (toolchain notes); this does not.
*   vg    virtual ground (the paths' bottom plates in their integrating phase)
*   vint  output: vint grows by cs/cf * (vin - vdac) for each path's charge
.subckt kd1s_integrator vg vint cf=2p
Vvg vg 0 0
Fint vint 0 Vvg 1
Cf vint 0 {cf}
* a DC path for the operating point (1 ms against the 10 us of a run)
Rdc vint 0 1e9
.ends
