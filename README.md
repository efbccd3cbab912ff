# umkd1s

A K-Delta-1-Sigma (KD1S) modulator on SKY130 for an IF digitizer that shares its tile and supply
with digital logic: K = 8 time-interleaved 1-bit paths, one shared fully-differential integrator
op-amp, first-order NTF 2 sin(2 pi f / (K fs)), 1.8 V, fs = 100 MHz per path (800 MHz effective),
OSR x K = 64, 6.25 MHz band. The specification is `../shared/specification.md`; the papers it
starts from are in `../shared/seeds/` (`INDEX.md` names them). Documents are cited by title and
section: V. Saxena, K. Li, G. Zheng and R. J. Baker, "A K-Delta-1-Sigma Modulator for Wideband
Analog to Digital Conversion", cited as "Saxena et al., KD1S modulator, Sec. IV.D" and so on.

Every block is drawn here from the kit's own devices (sky130_fd_pr nfet_01v8, pfet_01v8, ...
from `$PDK_ROOT`), signed off with DRC (Magic and KLayout), LVS (Magic + netgen, finger by
finger) and its spec rows measured on the schematic and on the R+C-extracted layout at tt, ss
and ff, each device corner with its own RC extraction corner (tt with nominal, ss with high-R
high-C, ff with low-R low-C), plus PVT stretch lines (ss at 125 C and 1.71 V, ff at -40 C and
1.89 V, ss and fs at -40 C and 1.71 V, ss at 125 C and 1.89 V for the supply current) that are
printed with their margins and gate nothing. The behavioural reference (`reference/`: ideal parts,
which live only there and in benches) proves use case 1 and the SNDR procedure every modulator
bench uses.

## Set-up and use (fresh machine with the kit in `$PDK_ROOT`)

    make          # main job: the full sign-off of every block (every corner of the spec table,
                  # each bench in its full form and, at the ci corners, its short form too),
                  # prints the spec table and writes the report spec/signoff.md; fails on a miss
    make test     # the tests, CI's job: the sign-off of tier ci (tt, ss, ff and the behavioural
                  # corner, each bench in its short form), the report checked current and equal
                  # to CI's figures, conditions, SNDR procedure, limit edges (all lines, and each
                  # line alone among passing ones), DRC rule edges, planted faults, the coverage
                  # of the specification and the unmet list; ends with the CPU seconds per run
    make release  # release notes; refuses (non-zero, the list printed) while the unmet list
                  # holds anything but binding figures shown out of reach

Both end non-zero on a miss; `make test` ends with a plain line `N passed, N failed`. One cell,
one step: `make CELL=comparator drc` (also `netlist layout lvs rcx sim check signoff views
datasheet`; `make CELL=reference sim check` for the behavioural reference, which has no layout);
`TIER=ci` gives a step CI's runs (`make TIER=ci signoff`: CI's sign-off alone). A missing or
unknown kit stops every step with a message starting `nokit`.

Two tiers (spec table, Conditions `tier`; Benches `short`). CI runs the corners of tier `ci`:
every signoff corner (tt, ss and ff on the schematic and the R+C view, each with its own RC
extraction, and the behavioural corner), each bench in its short form (the offset's Monte Carlo
on the first 10 of its 20 samples, the same seed; the reference's delay sweep on the two delays its
row takes). `make` runs everything: the stretch PVT and RC-reference corners, the full forms, and
the short forms beside them, and writes `spec/signoff.md` (committed): the printed spec table,
every figure of every run with the digest of its deck, the short forms against the full forms, the
CPU time per block and tier and the wall time on how many cores, and the md5 of every input (the
Makefile, `flow/`, the spec table and unmet list, every built block's schematics, symbols, layout
scripts, benches and models, the kit's model and tech files, the tools' versions). CI fails when
an input changed since the report (naming each file) or when a figure it measures differs from the
report's: to the last printed digit where its deck is the same, within the row's cross-check
tolerance where it is not (an R+C netlist Magic extracted apart). Run `make` after changing an
input, and commit the report it writes.

`.ci/run` is the CI entry: it runs `apt-get update` and `apt-get install -y` of the Debian
packages the flow and tests call (`bash make tcl tcl8.6 gawk sed grep diffutils patch
coreutils findutils git`) and stops with exit 1 before the tests when either step exits non-zero
or prints an error line (`E:`), or when dpkg does not list every one of them as installed
afterwards; it prints apt's errors and last lines and names the packages not installed (a green
run never rests on whatever the machine happened to have). It then checks that the EDA tools and the kit that
come with the machine are there (xschem, magic, netgen, klayout with its stream tools strm2txt
and strmclip, ngspice, `$PDK_ROOT/sky130A`; it stops with a message naming a missing one, it
never installs them), then runs exactly `make test`. It passes with `HOME` set to an empty
folder: the flow needs nothing from it (xschem creates its `~/.xschem` there).

Tools (from the machine): xschem 3.4, Magic 8.3, netgen 1.5, KLayout 0.30 (`sky130A_mr.drc`),
ngspice 45, tclsh 8.6, GNU make, bash.

## What is here

| path | what |
|---|---|
| `spec/spec_table.md` | the one spec table: every block of the specification (where it lives, or `-` while not built); every limit with its reason and the specification's figure (`specified`: a limit equals it or is tighter, never eased), every row of the specification among them; the conditions of every corner (device section, RC extraction corner, temperature, VDD, role; `behav` for the behavioural reference) and bench (clock, load); the cross-check of every reported figure with its tolerance |
| `spec/coverage.md` | one line per item of the specification (block, row, use case and its acceptance, hand-over view, fault, CI duty, milestone, phase-2 item): its section, where it is built (or `-`) and what proves it (`row:` a spec row's verdict, `test:` a test of `make test`) |
| `spec/unmet.md` | the unmet list: binding figures not yet met (each with its reason, and `out of reach` with an analysis, three attempts and the best figure where that is shown), the planted faults no gate catches (each with its reason; their tests print as listed misses) and every item of the specification not built; CI prints it; it only shrinks |
| `spec/hand_analysis.md` | the first milestone's hand analysis: signal and reference levels, capacitors, the integrator op-amp, the comparator (its delay regime and input timing in the modulator), clock generator, bootstrapped switch, bias cell, every block's current and area budget, the corners, the budget sweeps of the reference, the reference's delay rows off their ties, and the verdict (confirmed or tightened) on every row the specification gives; `flow/check_hand_analysis.tcl` holds it and the spec table to each other, and `flow/budget_tables.tcl` prints its sweep tables from the full-form runs (`check` against them after `make`, `report` against the committed report in `make test`) |
| `reference/` | the behavioural KD1S of use case 1 (model files `kd1s_*.spice`, `bench/` with the reference benches and their cross-checks, `faults.md`, `worst.md`, `datasheet.md`): ideal parts live only here |
| `flow/sndr.inc`, `flow/sndr_movsum.inc` | the one SNDR procedure every modulator bench includes (path bits -> sinc^2 resampled at fs -> 1024-point spectrum -> SNR, SNDR, dBFS; no figure from a short or broken record) and its independent second computation (the K fs stream, a moving K-sum, a K x 1024-point spectrum) |
| `cells/<cell>/` | one folder per cell: `xschem/` schematic and symbol, `layout/<cell>.tcl` (Magic script that draws it), `mag/` (the generated layout, committed as a small view), `bench/` (ngspice benches and their cross-checks), `faults.md` (the cell's planted faults: fault, gate, expected verdict), `worst.md` (the cases of unequal inputs for each worst value its benches take), `datasheet.md` |
| `flow/cell.mk` | the one Makefile pattern every block uses (included by `Makefile` with `CELL=`; a behavioural block has no layout steps) |
| `flow/layout_lib.tcl` | layout procs shared by cells: two rows of kit-generated devices facing one met2 channel (placement, straps, risers and their clearance check, tracks, shared slots, shields, guard ring, taps) |
| `flow/magic_steps.tcl`, `magic.sh` | Magic batch steps: layout, DRC + GDS, LVS extraction, R+C extraction per RC corner |
| `flow/drc.sh`, `gds_cells.sh`, `klayout_report.sh`, `klayout_rules.md`, `lvs.sh`, `netlist.sh`, `sim.sh`, `kit.sh` | the gates (the DRC gate's GDS held against the cells Magic read, KLayout's report against the rule categories of the deck's front-end, back-end and off-grid sections), the xschem netlister, one ngspice run at a corner of the spec table, the kit check |
| `flow/lvs_fingers.tcl`, `lvs_setup.tcl` | LVS finger by finger with exact W and L (the kit's netgen setup merges fingers, ignores nf and allows 1 %) |
| `flow/check_spec.tcl` | the spec checker: `| row | corner | view | value | limit | margin | status |`, the RC-corner shift, the cross-checks, a verdict per row (its worst gating line; FAIL when any one line or cross-check fails), the unmet list, then the gate verdicts |
| `flow/check_coverage.tcl` | the coverage check: every item of `spec/coverage.md` proven by a passing row or test of this run, or in the unmet list; a listed item that is proven fails |
| `flow/release.tcl` | `make release`: refuses while the unmet list holds an item or a figure not shown out of reach, or the sign-off fails; else writes `runs/release/release_notes.md` from the spec table |
| `flow/mutate_layout.sh` | a copy of a generated layout with one planted fault (two pin labels swapped, a short or an open painted in Magic, in one box or several) for the LVS and DRC gates' tests |
| `flow/md_table.tcl` | the one reader of the markdown tables (spec table, unmet list, fault lists, rule-edge cases) |
| `flow/check_conditions.tcl` | every run against the spec table's conditions: device section, RC extraction, temperature ngspice ran at, VDD, clock, load |
| `flow/rcx_gate.tcl` | the rcx gate: the R+C netlist has the schematic's pins in order, every device's W, resistors, capacitance on every signal net, each net's capacitance within 1 % of the capacitance-only netlist of the same extraction, and was extracted in its RC corner's style |
| `flow/datasheet.tcl` | writes a datasheet's figures block from a run (`make CELL=<cell> datasheet`); `make test` checks it against the report |
| `spec/signoff.md`, `flow/signoff_report.tcl` | the full sign-off's report, written by `make` (`write`) and checked by `make test` (`check`: its digest against the current inputs, CI's figures against its figures) |
| `tests/run_tests.sh` | `make test`; `tests/cases/` holds the inputs the project wrote for it (planted faults as patches, DRC rule edges, a spec table with `>=` rows, the SNDR procedure's known-answer and no-figure decks) |
| `tests/plant_fault.sh` | one planted fault: its patch (a unified diff, first lines saying it is a deliberate test bug) applied with no fuzz to a fresh copy of the netlist the flow generates now; a patch that does not apply has gone stale and fails |
| `tests/worst_items.tcl` | a bench's worst value judged against the items it takes it over (read from the bench's own lines): the worst item must be the one a case of `worst.md` makes worst, 2 % worse than every other, and the RESULT must equal it within 0.1 % |
| `tests/limit_edges.tcl` | generated limit tests: every spec line and cross-check one step past its limit must FAIL, one step inside and exactly at it must PASS; with `-single`, each line of every several-line row alone one step past (the rest one step inside) must FAIL its row and the sign-off, and each cross-check alone past its tolerance likewise, each with its passing twin |

Generated files go to `runs/<cell>/<step>/` and `runs/<cell>/<bench>-<corner>-<view>/` (a short
form's under `runs/<cell>/short/`; one folder per run, one ngspice thread per run, the blocks' runs
side by side under `make -j`, progress lines counting them); GDS, waveforms, extraction output and
logs are never committed. A run is redone when its bench, netlist, parts or conditions change,
never for an edit of the spec table's prose (`runs/<cell>/stamps/`).

## Blocks

| block | status | datasheet |
|---|---|---|
| `comparator` | DRC 0 (Magic, KLayout), LVS unique match finger by finger, R+C netlists of 3 RC corners complete, each net's capacitance counted once (within 1 % of Magic's capacitance-only extraction); two-row floorplan mirror-symmetric about the latch core, 36.2 x 19.8 um. Its benches apply the modulator's input timing of the hand analysis (spec/hand_analysis.md, Sec. 4.4: the last step, 0.9 V from the opposite side, 0.625 ns before the edge; the path's own charge, 0.9 V against the decision, 0.625 ns after it). Every node of the latch, the drain nodes dn/dp among them, is reset to VDD while the clock is low, so the last step leaves at most 0.70 mV of memory and no decision is lost at tt, ss and ff on either view. Delay 0.322 / 0.398 / 0.266 ns on sch at tt / ss / ff (limit 0.625), 0.562 / 0.805 / 0.435 ns on rcx: it misses at ss rcx, which stands in the unmet list. Passing: supply current 24.5 uA on sch, 38.5 / 42.0 / 37.3 uA on rcx at tt / ss / ff (limit 50), kickback 2.5-2.8 mV (limit 10), threshold shift on the integrator stand-in 0-0.05 mV (limit 0.5), offset 9.8 / 14.3 mV (sch / rcx, limit 20); every figure cross-checked. One planted fault (the hold latch's NMOS overwrite devices alone cut) is not caught and stands in the unmet list | [cells/comparator/datasheet.md](cells/comparator/datasheet.md) |
| `reference` | behavioural KD1S of use case 1, K = 4, 8, 16, comparator delay and phase assignment as parameters, and the non-ideal parameters of the hand analysis's budget sweeps (finite op-amp: gain, settling, slew; the DAC gated by the decision; comparator offsets, hysteresis and input memory; capacitor mismatch, clock skew, kT/C noise, reference ripple); the SNDR procedure and its independent second computation. At -1 dBFS, means of the bins 17, 19, 23: K=8 SNR 57.15 dB (window 56.5-60.5, 0.65 dB margin), K=8 minus K=4 8.64 dB (7-11); with the hand analysis's op-amp and off the timing ties, SNR falls 18.96 dB from tcomp Ts/2K to 4.9 ns (limit 12) and early loses to nominal by 0.80 dB SNDR at 0.95 Ts/K (limit +3: unmet); K=16 66.9 dB (stretch 65.6); the eleven budget sweeps each within 1 dB at their budget and every budget at once 55.44 dB (limit 50); every figure cross-checked by the second computation | [reference/datasheet.md](reference/datasheet.md) |

Every row of the specification is in the spec table, and every item of it (78: the design's
parameters, blocks, rows, use cases and their acceptance, hand-over views, faults, CI duties,
out-of-scope rules, the first milestone, phase 2) is in `spec/coverage.md` with where it is built
and what proves it: 36 are built and proven by this run's rows and tests (the first milestone's
hand analysis among them), 42 are not built and stand in the unmet list. The rows of the specification's tables are held to its own words there
(op, figure, kind), besides the `specified` column. The blocks not built yet (the transistor-level
modulator with its 8-phase clock generator, path network and bias cell; the integrator op-amp with
CMFB; the bootstrapped switch) stand in its Blocks table with folder `-`: their binding rows (the
specification's SNDR, analog supply current, ripple rejection, area, early against nominal on SNDR
and op-amp DC gain, and the rows the hand analysis sets for each block: the op-amp's phase margin,
settling, slew, swing, CMFB, noise, PSRR, offset, current and area; the clock generator's width,
gap, skew, edges, order, start-up, current and area; the switch's Ron, oxide stress, current and
area; the path network's capacitor matching, current and area; the bias cell's accuracy, vcm,
start-up, PSRR, current and area) print as UNMET and stand in `spec/unmet.md` with the reason "block not built", their stretch rows
print as `not built`, and nothing runs for them; every item not built stands in the list's last
table, and every planted fault that no gate catches in the table before it (planted faults not
caught; its test stays in `make test` and prints `MISS`, not counted as a failure). CI prints the list; `make
release` refuses while it holds anything but figures shown out of reach. The list only shrinks: a
listed line, item or fault that passes fails CI.

## Conventions

- A spec limit is never eased: the specification's figure stays in the `specified` column and is
  printed beside the limit where they differ; the limit equals it or is tighter (the checker stops
  on an eased one). The first milestone's hand analysis may confirm or tighten a limit, with its
  reason in the table.
- Every check over several corners, views, ports, clocks or layers has a case where a single item
  fails one step past its limit while the rest pass, and its passing twin one step inside: spec
  lines and cross-checks (`tests/limit_edges.tcl -single`), the conditions of one run (VDD,
  temperature, load), one RC corner's netlist missing one net's capacitance or with it 1.1 % off
  the capacitance-only extraction either way (0.9 % passes), one pin swapped in
  the layout, one device's W or L on either side of LVS for each device model, one rule of a
  second layer (li1, met2) cut beside a clean met1 pair, one front-end rule (poly, diffusion and
  nwell spacing and width: the deck's front-end section) one step under and exactly at, and one
  rule category of each of KLayout's three sections missing from its report.
- A gate counts only what it has read. Every Magic step reads the whole hierarchy before it works
  (`flow/magic_steps.tcl`, `open_top`) and stops when Magic prints anything while reading but that
  a cell was read from the folders it was given (a format error, a file it could not read, an
  unknown layer or technology, a cell found elsewhere), when a cell of the hierarchy was not read,
  or when a cell holds neither paint nor a subcell. The DRC gate then holds the GDS it hands
  KLayout against the cells Magic read (`flow/gds_cells.sh`, reading it back with KLayout's
  `strm2txt`: every cell, its subcells, shapes wherever Magic has paint) and KLayout's report
  against the top cell and against every rule category of the three sections of sky130A_mr.drc
  it runs (front end, back end, off grid: `flow/klayout_report.sh`, `flow/klayout_rules.md`), so
  "0 errors" is never the count of an empty or unread layout, nor of a run that skipped a section
  (called without `-rd feol=true`, KLayout lists none of the 83 front-end rules and its report
  holds no error for two poly shapes 0.205 um apart). Tested on
  an empty, garbled, binary, cut-short, header-only, wrong-kit (`nokit`) and unknown-layer top
  cell, a garbled, empty, missing or misplaced subcell, and on a changed GDS or cell list
  (`drc_read_*`, `gds_cells_*`), on a copy of KLayout's report or of the rule list with one
  category of a section missing or one more, a section's categories all missing, an item of a
  category not listed, a garbled rule list (`klayout_report_*`), and on the gate run with one
  section's option dropped (`drc_section_*`, patches to a fresh copy of `flow/drc.sh`); the cases
  filed beside the specification (`../shared/cases/c-drc-garbled/run.sh`,
  `../shared/cases/c-drc-feol/run.sh`) run in `make test` too.
- LVS holds the top cell's ports in order. netgen pairs pins by name and never compares their
  order, while every instance of a cell (the benches, the R+C view) connects to it by position:
  with `inn inp` in place of `inp inn` the comparator's sense inverts wherever it is placed. So
  `flow/lvs.sh` also fails when the ports of the `.subckt` line of the schematic's netlist and of
  the extracted layout's (the order of the layout's port numbers, `lay::pin`) differ at any
  position, naming each position, and when either netlist has no such line. Tested for every
  laid-out cell on copies of the sign-off's netlists: the first two and the last two ports
  swapped on either side, the last one dropped, the line written over continuation lines (twin,
  and with a swap), in capitals (twin), or renamed (`lvs_ports_*`); the case filed beside the
  specification (`../shared/cases/c-lvs-portswap/run.sh`) runs in `make test`. The datasheet's
  "Pins (subckt order)" table is held to the same order (`flow/datasheet.tcl check`,
  `datasheet_pins_*`).
- LVS compares W and L within 0.01 % (`flow/lvs_setup.tcl`; the kit's own setup allows 1 %, a
  grid step on any device wider than 0.5 um). The tests hold that figure themselves rather than
  read it from the setup, so a setup loosened or tightened fails them: for every laid-out cell, on
  each side (the schematic's LVS netlist and the extracted layout's) and for each device model,
  the first card alone with its W, or its L, times 1 + 1.01 x 0.01 % or 1 - 1.01 x 0.01 % must
  fail LVS on property errors, and times 1 +- 0.99 x 0.01 % must pass (`lvs_size_*`; where
  Magic's subcircuit for the device is shared by several instances, one instance is pointed at a
  changed copy, so one device changes). netgen's edge lies between 0.00999 % and 0.01001 % (W 6 um times
  1.0001001 fails, times 1.0000999 passes). netgen 1.5.321 compares with the tolerance set on its
  first circuit, the layout: a tolerance set on the schematic's side alone changes no verdict.
  The schematic's fingers are written with 12 significant digits of W (`flow/lvs_fingers.tcl`);
  with 6, a 3.000303 um finger became 3.0003 and a W 0.0101 % off passed. The case filed beside
  the specification (`../shared/cases/c-lvs-tolerance/run.sh`: 0.02 % off fails, 0.005 % passes)
  runs in `make test`.
- A failed install fails CI. `.ci/run` reads the exit of `apt-get update` and of `apt-get install
  -y`, fails a step that printed an error line even where it exited 0, and holds every package
  against dpkg's list afterwards. Tested with a stand-in `apt-get`, `dpkg-query` and `make` first
  on PATH (`ci_install_*`): update or install exiting 100, install exiting 1, apt-get not found
  (127), install exiting 0 with an `E:` line, install exiting 0 with one package not listed
  installed or with dpkg-query broken, each of which must stop before `make` is called; twins:
  every step exiting 0, and update printing a `W:` warning. The case filed beside the
  specification (`../shared/cases/c-ci-aptfail/run.sh`) runs in `make test`.
- R+C extraction is flat (`extresist` on hierarchy is unreliable). Supply nets keep their
  capacitance but get no resistor network: Magic models the substrate under the devices as a
  chain of well resistors from device to device, blind to the tap strips 0.5 um away; on the
  comparator's input pair that artefact alone made a 4 mV systematic offset.
- A net's resistor network carries its capacitance once. Magic 8.3.629's `extresist` gives the
  sub-nodes of a net it splits the net's coupling capacitance, moved to the substrate, while
  `ext2spice` still writes the coupling capacitors and the net's substrate capacitance: every
  signal net carried its coupling twice (tail 32.0 against 18.7 fF, 225 against 132 fF in all at
  nom), which made the R+C view slow and power-hungry and its kickback low. The R+C step
  (`flow/magic_steps.tcl`, `rcx_caps_once`) gives the sub-nodes the net's substrate capacitance
  instead, in the shares `extresist` gave them, and stops when their sum is not the net's coupling
  (then Magic did something the step does not undo); it extracts without `extract do
  resistance`, which wrote substrate capacitances up to 5 % above the capacitance-only
  extraction's. The rcx gate holds each net's capacitance in the R+C netlist within 1 % of the
  capacitance-only netlist of the same extraction (`<cell>_conly.spice`), tested at 1.1 % either
  way on one net of one RC corner (its twins at 0.9 % pass), with the double count planted as a fault, and the case
  filed beside the specification (`../shared/cases/c-rcx-capsum/run.sh`: Magic's
  capacitance-only extraction run apart, within 10 %) runs in `make test`.
- Monte Carlo uses the kit's `*_mm` sections with `setseed` and `mc_source` before every sample.
- Corners come from the spec table's Conditions: `flow/sim.sh` writes each run's `corner.spice`
  (`.lib` section, `.temp`, `.param vsup`) from it, benches take VDD from `vsup` and report
  the conditions they ran at (`COND` lines), and `flow/check_conditions.tcl` holds those, the
  temperature ngspice announces and the netlist each run used against the table.
- A planted fault is a patch, never a switch in the design: each netlist fault a block's
  `faults.md` names is a unified diff in `tests/cases/` whose first lines say that it is a
  deliberate test bug, applied by `tests/plant_fault.sh` (GNU patch, no fuzz) to a fresh copy of
  the netlist generated in the same run; it fails when the patch is missing, unmarked, a whole
  netlist, or no longer applies, or when a hunk holds an absolute path (xschem writes the
  checkout's path on a netlist's first line: a patch with it as context would apply only in the
  checkout that wrote it), and the copy must differ from the netlist in exactly the lines
  `planted` gives. Layout faults are `flow/mutate_layout.sh` changes to a fresh copy of the
  generated layout. The design holds no switch for a fault (`no_fault_switch` in
  `tests/run_tests.sh`): no schematic, layout or model file speaks of a fault, and every subckt
  parameter a condition reads (`.if`, `?:`) is set from a bench; the behavioural path's
  comparator clock follows its index alone. The case filed beside the specification
  (`../shared/cases/c-fault-patches/run.sh`) runs in `make test`. What the parameter rule cannot
  see: a parameter that nothing sets and that only arithmetic reads (a delay of 0 that a fault
  would make 1 ns) passes it, unless its name or comment speaks of a fault.
- A planted fault proves its gate only beside its twin: every `spec` fault (a bench run on a
  planted netlist, whose row must fail) runs with the same bench, corner and view on the design's
  own netlist, whose line must pass; where the design itself misses the row, the fault is not
  caught, whatever its own line reads (`spec_fault_verdict` in `tests/run_tests.sh`, itself tested
  with the two swapped, a twin missing, garbled, or one step past the row's limit). The case
  filed beside the specification that runs every such twin by its own procedure
  (`../shared/cases/c-fault-twin/run.sh`) runs in `make test` too.
- Every reported figure has a second bench that measures it another way (`<bench>_xc`); the
  checker fails a line when the two disagree by more than the tolerance in the spec table
  (a fraction of the first figure, plus an absolute floor in the row's unit, `0.1 + 0.1 mV`,
  where a figure is zero by design on some view and a fraction of it means nothing; a figure in dB
  is held to a difference in dB alone, `0 + 1 dB`).
- A worst value a bench takes is run on unequal inputs in both orders. Each block's `worst.md`
  names, for every worst the bench takes over items it prints, two cases or more that make one item
  the worst: the comparator's worse decision of the kick and the larger sign of its kickback (1 fF
  from one latch node to the opposite input: the "-" decision kicks more, and positive; its mirror:
  the "+" decision, negative), worse polarity of the delay (10 fF on one of the latch's inverter
  outputs, and its mirror), worst common mode (the bench as it is, and a copy that visits the
  common modes in reverse), the delay cross-check's later output (the design, whose rising output
  is last, and a copy with the falling output's pull-downs cut), each in the bench and in its
  cross-check; the reference's larger reading of the integrator swing in the cross-check of
  ref.vint_swing (a 0.3 V pulse on the measured node at one reading's times, then at the other's).
  `make test` runs each case's bench at tt on the schematic (the reference at behav) on a fresh
  copy of the netlist or of the bench folder with the case's patch, and `tests/worst_items.tcl`
  holds the RESULT to the worst item (the greatest for a `<=` row, the least for `>=`) within
  0.1 %, the item the case names and 2 % worse than every other; the cases of one worst value must put
  it at different places in the bench's order (`<block>_worstNN`, `<block>_worstNN_orders`), and
  every row of a built block whose quantity takes a worst or the worse of several has two cases at
  least for its bench and for each cross-check bench (`worst_cases_cover_*`). The judge is tested
  on made-up logs in both orders, with the best reported for the worst, one step either side of its
  0.1 % window, items 1.9 % and 2.1 % apart, and a missing, garbled or short log (`worst_judge_*`,
  `worst_orders_*`). The SNDR procedure's largest spur (SFDR) is held to known answers with the
  largest spur near the band's end and near its start, and fails both with the least taken for it
  (`sndr_known_answer*`). The case filed beside the specification
  (`../shared/cases/c-kick-worse/run.sh`) runs in `make test`. The benches print every item a
  figure takes its worst over, and no least or greatest they do not test: the kick benches print
  each decision's largest kickback of either sign over the next path's slice and over the other
  paths' slices (the larger of the latter two is the decision's figure), and the lost benches print
  each decision's held swing instead of their least. Not mended: a greatest over the time points of
  one waveform, which ngspice takes (`meas max`, `min` and `vecmax`: the kickback within one
  window, ref.vint_swing's greatest |v(vint)| over the record in its bench): no case of unequal
  inputs in both orders holds them, only the cross-check of each such figure, which reads it
  another way.
- SNDR, the project's convention, computed once (`flow/sndr.inc`) and included by every modulator
  bench: the K path bits in path order form the K fs bit stream; the path sum is applied twice
  (sinc^2) and resampled at fs; a 1024-point FFT with a rectangular window on a coherent tone on a
  prime bin; band bins 1..64 (6.25 MHz); SNR excludes harmonics 2..5, SNDR nothing; each SNDR row
  names its bin, amplitude and processing. A short or broken record gives no figure. Its
  cross-check (`flow/sndr_movsum.inc`) reads the K fs stream with a moving K-sum and a K x 1024-point
  spectrum. A 1-bit first-order loop is tonal: one record scatters by about 1 dB with bin and
  phase, so the reference's binding rows are means over three prime bins (17, 19, 23; the K=16
  stretch row is one record).
