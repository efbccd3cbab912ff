# A spec table written for the tests: rows of every kind the limit-edge test must cover that the
# real table does not have yet (op >=, a negative limit, a zero limit, a stretch row, a
# cross-check of a >= row, one of a zero-limit row, one with an absolute floor at an rcref corner,
# a behavioural block's row with a dB cross-check of tolerance 0 plus a floor).
# flow/check_spec.tcl reads it like spec/spec_table.md. Neither block is built (folder -).

| block | kind | folder | what |
|-------|------|--------|------|
| amp | cell | - | test block |
| model | behav | - | test block: behavioural |

| id | block | bench | quantity | kind | op | limit | unit | corners | views | specified | reason |
|----|-------|-------|----------|------|----|-------|------|---------|-------|-------|--------|
| amp.gain | amp | tb_amp_ac | DC gain | binding | >= | 40 | dB | tt ss ff ss_hot | sch rcx | 40 | test row: op >= |
| amp.pm | amp | tb_amp_ac | phase margin above 60 degrees | binding | >= | 0 | deg | tt | sch | - | test row: zero limit |
| amp.spur | amp | tb_amp_tran | spur at fs | stretch | <= | -50 | dBFS | tt | sch | -50 | test row: negative limit, stretch |
| amp.idd | amp | tb_amp_tran | supply current | binding | <= | 0.9 | mA | tt ss_rcnom | rcx | - | test row: op <= with an rcref corner |
| model.snr | model | tb_model_snr | SNR of a behavioural model | binding | >= | 56.5 | dB | behav | behav | 56.5 | test row: a behav view |

| corner | device | rc | temp | vdd | views | role | tier | reason |
|--------|--------|----|------|-----|-------|------|------|--------|
| tt | tt | nom | 27 | 1.8 | sch rcx | signoff | ci | test |
| ss | ss | hrhc | 27 | 1.8 | sch rcx | signoff | ci | test |
| ff | ff | lrlc | 27 | 1.8 | sch rcx | signoff | ci | test |
| ss_hot | ss | hrhc | 125 | 1.71 | sch rcx | stretch | full | test |
| ss_rcnom | ss | nom | 27 | 1.8 | rcx | rcref | full | test |
| behav | - | - | 27 | 1.8 | behav | signoff | ci | test: a behavioural corner |

| bench | tclk | thigh | cload | vcm | rsrc | csrc | unit | short | note |
|-------|------|-------|-------|-----|------|------|------|-------|------|
| tb_amp_ac | - | - | 1000 | 0.9 | - | - | ns ns fF V ohm fF | - | test |
| tb_amp_tran | 10 | 1.25 | 1000 | 0.85 0.9 0.95 | 1000 | 500 | ns ns fF V ohm fF | - | test: a vcm list and a source impedance |
| tb_amp_ac_xc | - | - | 1000 | 0.9 | - | - | ns ns fF V ohm fF | - | test |
| tb_amp_pm_xc | - | - | 1000 | - | - | - | ns ns fF V ohm fF | - | test: no input |
| tb_amp_tran_xc | 10 | 1.25 | 1000 | 0.9 | 1000 | 500 | ns ns fF V ohm fF | - | test |
| tb_model_snr | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | test |
| tb_model_snr_xc | 10 | 5 | - | - | - | - | ns ns fF V ohm fF | - | test |

| row | xbench | corners | views | tol | catches |
|-----|--------|---------|-------|-----|---------|
| amp.gain | tb_amp_ac_xc | tt | sch rcx | 0.05 | test |
| amp.pm | tb_amp_pm_xc | tt | sch | 0.25 | test: cross-check of a zero-limit row (at the limit the first value is 0) |
| amp.idd | tb_amp_tran_xc | tt ss_rcnom | rcx | 0.1 + 0.02 mA | test: relative tolerance plus an absolute floor |
| model.snr | tb_model_snr_xc | behav | behav | 0 + 1 dB | test: a dB figure, tolerance 0 plus a 1 dB floor |
