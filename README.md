# umkd1s

A K-Delta-1-Sigma (KD1S) modulator on SKY130 for an IF digitizer that shares its tile and supply
with digital logic: K = 8 time-interleaved 1-bit paths, one shared fully-differential integrator
op-amp, first-order NTF 2 sin(2 pi f / (K fs)), 1.8 V, fs = 100 MHz per path (800 MHz effective),
OSR x K = 64, 6.25 MHz band. The brief is `../shared/mission.md`; the papers are in
`../shared/seeds/`.

Every block is drawn here from the kit's own devices (sky130_fd_pr nfet_01v8, pfet_01v8, ...
from `$PDK_ROOT`), signed off with DRC (Magic and KLayout), LVS (Magic + netgen) and its spec
rows measured on the schematic and on the R+C-extracted layout at tt, ss and ff.

## Set-up and use (fresh machine with the kit in `$PDK_ROOT`)

    make          # main job: sign-off of every cell, prints the spec table; fails on any miss
    make test     # the tests: sign-off, benches at 3 corners x 2 views, checker, planted faults

Both end non-zero on a miss. `.ci/run` runs exactly `make test`. One cell, one step:
`make CELL=comparator drc` (also `netlist layout lvs rcx sim check signoff views datasheet`).
A missing or unknown kit stops every step with a message starting `nokit`.

Tools (all from the machine, nothing installed by the project): xschem 3.4, Magic 8.3, netgen
1.5, KLayout 0.30 (`sky130A_mr.drc`), ngspice 45, tclsh 8.6, GNU make, bash.

## What is here

| path | what |
|---|---|
| `spec/spec_table.md` | the one spec table: every limit, its corners and views, the reason beside it |
| `spec/unmet.md` | the unmet list: binding figures not yet met (CI prints it; it only shrinks) |
| `cells/<cell>/` | one folder per cell: `xschem/` schematic and symbol, `layout/<cell>.tcl` (Magic script that draws it), `mag/` (the generated layout, committed as a small view), `bench/` (ngspice benches), `datasheet.md` |
| `flow/cell.mk` | the one Makefile pattern every cell uses (included by `Makefile` with `CELL=`) |
| `flow/layout_lib.tcl` | layout procs shared by cells: kit-generator placement, risers, met2 channel, guard ring, taps |
| `flow/magic_steps.tcl`, `magic.sh` | Magic batch steps: layout, DRC + GDS, LVS extraction, R+C extraction |
| `flow/drc.sh`, `lvs.sh`, `netlist.sh`, `sim.sh`, `kit.sh` | the gates, the xschem netlister, one ngspice run, the kit check |
| `flow/check_spec.tcl` | the spec checker: `| row | corner | view | value | limit | margin | status |`, then the gate verdicts |
| `flow/rcx_gate.tcl` | the rcx gate: the R+C netlist has the schematic's pins in order, every device's W, resistors, and capacitance on every signal net |
| `flow/datasheet.tcl` | writes a datasheet's figures block from a run (`make CELL=<cell> datasheet`); `make test` checks it is current |
| `tests/run_tests.sh` | `make test`; `tests/cases/` holds the inputs the project wrote for it (planted faults) |

Generated files go to `runs/<cell>/<step>/` and `runs/<cell>/<bench>-<corner>-<view>/` (one
folder per run, one ngspice thread per run, runs in parallel under `make -j`); GDS, waveforms,
extraction output and logs are never committed.

## Cells

| cell | status | datasheet |
|---|---|---|
| `comparator` | signed off: DRC 0 (Magic, KLayout), LVS unique match, R+C netlist complete, 13 spec lines pass | [cells/comparator/datasheet.md](cells/comparator/datasheet.md) |

The other blocks of the brief (8-phase clock generator, integrator op-amp with CMFB, path network
with delta blocks, bootstrapped switch, bias cell) and the modulator-level rows (SNDR, supply
current, ripple rejection, area) come with their own issues; their rows join the spec table with
the blocks that measure them.

## Conventions

- A spec limit changes once, at most by a factor of 2, with the reason written next to it; the
  brief's figure stays in the `brief` column and is printed beside the limit.
- R+C extraction is flat (`extresist` on hierarchy is unreliable). Supply nets keep their
  capacitance but get no resistor network: Magic models the substrate under the devices as a
  chain of well resistors from device to device, blind to the tap strips 0.5 um away; on the
  comparator's input pair that artefact alone made a 4 mV systematic offset.
- Monte Carlo uses the kit's `*_mm` sections with `setseed` and `mc_source` before every sample.
