#!/usr/bin/env bash
# run_tests.sh -- `make test`: the sign-off of every cell (gates, benches at tt/ss/ff on schematic
# and R+C extraction, spec checker) and the tests that prove each gate can fail: planted faults
# in tests/cases/ (project-written inputs) or planted at run time on a copy of a generated file
# (R+C netlist, results), a missing or unknown kit, bad input; and that the committed views and
# datasheet figures are the ones this run produced.
# Ends with a plain line "N passed, N failed"; exits non-zero if any test failed.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
CASES=$ROOT/tests/cases
T=$ROOT/runs/tests                # every test writes below here, never into a source folder
rm -rf "$T"; mkdir -p "$T"
pass=0; fail=0; failed=()

# run NAME CMD...: a test passes when CMD exits 0; its output goes to $T/NAME.log
run() {
    local name=$1; shift
    if "$@" > "$T/$name.log" 2>&1; then
        pass=$((pass+1)); echo "PASS  $name"
    else
        fail=$((fail+1)); failed+=("$name"); echo "FAIL  $name   (log: runs/tests/$name.log)"
        tail -n 15 "$T/$name.log" | sed 's/^/      | /'
    fi
}
# expect_fail CODE PATTERN CMD...: CMD must exit with CODE (or any non-zero for "nz") and print PATTERN
expect_fail() {
    local code=$1 pat=$2; shift 2
    local out rc
    out=$("$@" 2>&1); rc=$?
    echo "$out"; echo "exit $rc"
    if [ "$code" = nz ]; then [ $rc -ne 0 ] || { echo "expected a non-zero exit"; return 1; }
    else [ $rc -eq "$code" ] || { echo "expected exit $code"; return 1; }; fi
    grep -qE -- "$pat" <<< "$out" || { echo "expected output matching: $pat"; return 1; }
}
# a planted-fault fixture must differ from the design's own current netlist in exactly the
# planted lines; otherwise it has gone stale and would test an old circuit
fresh() {
    local fixture=$1 netlist=$2 nlines=$3
    local d
    d=$(diff <(grep -v '^\*' "$netlist") <(grep -v '^\*' "$fixture"))
    echo "$d"
    [ "$(grep -c '^>' <<< "$d")" -eq "$nlines" ] && [ "$(grep -c '^<' <<< "$d")" -eq "$nlines" ] \
        || { echo "fixture $fixture is stale: it must differ from $netlist in exactly $nlines planted line(s)"; return 1; }
}

echo "== kit and bad input"
run nokit_missing_root  expect_fail nz '^nokit: ' env PDK_ROOT=/nonexistent/pdk make --no-print-directory CELL=comparator netlist
run nokit_unknown_kit   expect_fail nz '^nokit: unknown kit' env PDK=gf180mcuD bash flow/kit.sh
run nokit_in_sim        expect_fail 3 '^nokit: ' env PDK_ROOT= bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice tt sch x.spice "$T/x"
run bad_corner          expect_fail 2 "unknown corner 'xx'" bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice xx sch x.spice "$T/x"
run bad_bench_file      expect_fail 2 'bench not found: .*no_such_bench' bash flow/sim.sh no_such_bench.spice tt sch x.spice "$T/x"
run bad_cell            expect_fail nz 'CELL=no_such_cell: no schematic' make --no-print-directory CELL=no_such_cell drc
run bad_spec_table      expect_fail 2 "op '=<' not <= or >=" bash -c "sed 's/| binding | <= | 1.25 |/| binding | =< | 1.25 |/' spec/spec_table.md > '$T/bad_spec.md' && tclsh flow/check_spec.tcl -spec '$T/bad_spec.md'"

echo "== sign-off of every cell (gates + benches + spec table)"
for c in comparator; do
    run "signoff_$c" make --no-print-directory CELL=$c signoff
    sed -n '/^| row |/,/^check_spec:/p' "$T/signoff_$c.log"
done

echo "== planted faults: each gate must reject its fault"
N=runs/comparator/netlist
# DRC: a met1 spacing cut (0.10 um < 0.14 um) beside the comparator; both decks must count it
run drc_rejects_spacing_cut expect_fail 1 'magic FAIL .*met1\.2.*klayout FAIL .*m1\.2' \
    bash flow/drc.sh "$CASES/comparator_drc_spacing_cut.mag" "$T/drc_fault" runs/comparator/layout
# LVS: clock and an input swapped on two devices
run lvs_fixture_swap_fresh fresh "$CASES/comparator_swap_clk_inp.spice" $N/comparator.spice 2
run lvs_rejects_swapped_nets expect_fail 1 'lvs comparator: FAIL' \
    bash flow/lvs.sh runs/comparator/lvs/comparator.spice "$CASES/comparator_swap_clk_inp.spice" comparator "$T/lvs_swap"
# LVS: an input device narrowed (W 8 -> 6): a property error
run lvs_fixture_w_fresh fresh "$CASES/comparator_w_changed.spice" $N/comparator.spice 1
run lvs_rejects_changed_w expect_fail 1 'lvs comparator: FAIL.*property errors' \
    bash flow/lvs.sh runs/comparator/lvs/comparator.spice "$CASES/comparator_w_changed.spice" comparator "$T/lvs_w"
# R+C: the rcx view must be the extracted circuit with its parasitics; a netlist that lost them,
# or lost a device, must not stand in for the layout (planted on a copy of this run's netlist)
RCX=runs/comparator/rcx/comparator_rcx.spice
run rcx_rejects_missing_parasitics expect_fail 1 'rcx comparator: FAIL no parasitic resistor; no capacitance on' bash -c "
    grep -vE '^[RC]' $RCX > '$T/rcx_bare.spice' &&
    tclsh flow/rcx_gate.tcl '$T/rcx_bare.spice' $N/comparator.spice comparator '$T/rcx_bare'"
run rcx_rejects_lost_device expect_fail 1 'rcx comparator: FAIL sky130_fd_pr__.*total W' bash -c "
    sed '0,/^X/{/^X/d}' $RCX > '$T/rcx_lost.spice' &&
    tclsh flow/rcx_gate.tcl '$T/rcx_lost.spice' $N/comparator.spice comparator '$T/rcx_lost'"
# spec: a starved tail makes the comparator too slow; the checker must turn comp.tres to FAIL
run slow_fixture_fresh fresh "$CASES/comparator_slow_tail.spice" $N/comparator_sim.spice 2
run spec_rejects_slow_comparator bash -c "
    bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice tt sch '$CASES/comparator_slow_tail.spice' '$T/runs/comparator/tb_comparator_tres-tt-sch' &&
    out=\$(tclsh flow/check_spec.tcl -runs '$T/runs' -rows comp.tres -corners tt -views sch); rc=\$?; echo \"\$out\";
    [ \$rc -eq 1 ] && grep -qE '^\| comp\.tres \| tt \| sch \| .*\| FAIL \|$' <<< \"\$out\""
# unmet list only shrinks: a listed row that now passes is an error
run unmet_list_must_shrink expect_fail 1 'unmet list: comp.idd tt sch now passes' bash -c "
    { cat spec/unmet.md; echo '| comp.idd | tt | sch | planted by the test |'; } > '$T/unmet_planted.md' &&
    tclsh flow/check_spec.tcl -unmet '$T/unmet_planted.md' -rows comp.idd -corners tt -views sch"

echo "== committed views and datasheets"
# the .mag files under cells/<cell>/mag are the generated layout, not a hand-edited copy
for c in comparator; do
    run "views_current_$c" bash -c "
        cd cells/$c/mag && for f in *.mag; do
            cmp -s <(grep -v '^timestamp' \$f) <(grep -v '^timestamp' '$ROOT/runs/$c/layout/'\$f) || { echo \"stale view: cells/$c/mag/\$f (run make CELL=$c views)\"; exit 1; }
        done
        [ \$(ls | wc -l) -eq \$(ls '$ROOT/runs/$c/layout/'*.mag | wc -l) ] || { echo 'view count differs'; exit 1; }"
    # the datasheet's figures are this run's (within 1 %); a changed figure must be caught
    run "datasheet_current_$c" tclsh flow/datasheet.tcl check $c
done
run datasheet_rejects_stale_figure expect_fail 1 'datasheet comparator: STALE' bash -c "
    mkdir -p '$T/stale' && cp -r runs/comparator '$T/stale/' &&
    sed -i 's/^comp.tres \([0-9.]*\)/comp.tres 1\1/' '$T/stale/comparator/tb_comparator_tres-tt-sch/results.txt' &&
    tclsh flow/datasheet.tcl check comparator '$T/stale'"

echo "== the sign-off verdict counts only the cells' own runs (planted faults above stay out)"
run signoff_verdict_after_faults tclsh flow/check_spec.tcl -gates

echo
[ $fail -eq 0 ] || echo "failed: ${failed[*]}"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
