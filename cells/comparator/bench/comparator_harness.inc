* comparator_harness.inc -- comparator_core.inc (DUT, supply, clock, loads) with an ideal input
* source: inp and inn built from the differential source node d around the common mode Vcm
* (0.9 V: the integrator's output common mode, set by the op-amp's vcm, not by VDD; a bench
* measuring over the common-mode window alters Vcm). The bench drives node d and holds the
* .control block, and ends with comparator_conditions.inc, which reports the conditions the run
* really used.
.include comparator_core.inc
Vcm cm 0 0.9
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
