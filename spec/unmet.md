# The unmet list

Binding figures not yet met. CI prints this list; no release is cut while it holds a row, and a
row that now passes must leave it (the spec checker fails otherwise). One line per
row x corner x view (`*` for every corner or view of the row), each with its reason.

| row | corner | view | reason |
|-----|--------|------|--------|
| mod.sndr | * | * | block not built: the transistor-level modulator needs its op-amp, clock generator, path network, switch and bias (issues 9 to 12) |
| mod.idd | * | * | block not built: the transistor-level modulator |
| mod.ripple | * | * | block not built: the transistor-level modulator (and the bias cell that sets its references, issue 12) |
| mod.area | * | * | block not built: the layout of the whole modulator |
| opamp.gain | * | * | block not built: the integrator op-amp with CMFB (issue 9) |
