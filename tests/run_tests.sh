#!/usr/bin/env bash
# run_tests.sh -- `make test`, CI's job: the sign-off of tier ci of every built block of the spec
# table (gates; benches at the corners of tier ci, tt, ss, ff on sch and rcx and the behavioural
# corner, each in its short form; spec checker), the full sign-off's report (spec/signoff.md)
# checked current and equal to this run's figures, and the tests that prove each gate can fail,
# each with one case just past its limit and its twin just inside, and for every check over several
# items one case where a single item fails among passing ones. Tests that simulate start in the
# background beside the sign-off's runs (the cores are never idle while one test simulates); their
# verdicts come before the coverage check. At the end, the CPU seconds of every ngspice run.
#   - kit and bad input: a missing or unknown kit ("nokit"), unknown corner or tier, missing files;
#   - tiers: CI's runs are the ci corners alone, each bench in its short form, and make's every
#     corner in both forms; CI's tier holds tt, ss and ff as signoff corners on both views;
#   - the report: its digest matches the current inputs, every figure CI measured is its figure
#     (planted: an input changed or added since, one figure just past the same deck's last digit or
#     another deck's cross-check tolerance on either side, with twins just inside; a figure missing);
#   - conditions: every run measured at the spec table's VDD, temperature, clock, load, device
#     section and RC extraction (flow/check_conditions.tcl), planted mismatches caught, and one
#     run's VDD, temperature or load one step off among the block's runs;
#   - limits: every spec line and cross-check fed a value one step past its limit must FAIL and
#     one step inside must PASS (tests/limit_edges.tcl, generated from the table); each line of a
#     several-line row and each cross-check alone past its limit must fail its row and the
#     sign-off (-single); broken copies of the checker must be caught by those tests; no limit
#     eases the specification's figure; `make release` refuses while the unmet list holds items;
#   - DRC rule edges: one grid step under a rule fails both decks on that rule alone, exactly at
#     it passes both, on front-end layers (poly, diffusion, nwell), on met1 and on a second layer
#     beside a clean met1 pair (tests/cases/drc_edges/edges.md); KLayout's count is taken only
#     from a report that lists every rule of the deck's front-end, back-end and off-grid sections
#     (a report or rule list with one category missing or extra fails, as does the gate run with
#     one section left out);
#   - the SNDR procedure: known answers within 0.01 dB (and planted procedure bugs caught), no
#     figure from a short, aborted or mid-transition record;
#   - planted faults every block declares in its folder's faults.md (DRC, LVS on the schematic
#     side and in the layout: a pin swap, a short, an open; rcx, spec), each spec fault beside its
#     twin (the same bench on the design's own netlist, whose line must pass); a fault that no gate
#     catches stays in as a listed miss (spec/unmet.md, planted faults not caught: printed MISS,
#     not counted as a failure; listed yet caught, it fails);
#   - RC corners: the extractions are ordered (hrhc > nom > lrlc in total R and C), and one
#     corner's netlist missing one net's capacitance, or with it 1.1 % off the capacitance-only
#     extraction either way, fails the sign-off alone (0.9 % passes); the R+C step stops on
#     sub-node capacitance it does not undo;
#   - the committed views are the ones this run produced, the datasheets' figures the report's;
#   - the repository: only the field's languages, only the specification's devices and no ideal
#     element in a signed-off cell, one cell per file, test inputs in place, nothing generated
#     committed;
#   - coverage: every item of the specification (spec/coverage.md) proven by a passing row or test
#     of this run, or in the unmet list, which is printed.
# Everything is written below runs/tests/. Ends with a plain line "N passed, N failed"; exits
# non-zero if any test failed.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
CASES=$ROOT/tests/cases
T=$ROOT/runs/tests                # every test writes below here, never into a source folder
rm -rf "$T"; mkdir -p "$T"
LEDGER0=$(cat runs/cpu_ledger.txt 2>/dev/null | wc -l)   # the runs before this make test
pass=0; fail=0; failed=(); miss=0; misses=()
# the built blocks of the spec table's Blocks table: all of them (CELLS), those with a layout
# (LAYCELLS, kind cell), and each one's folder
declare -A FOLDER
CELLS=""; LAYCELLS=""
while read -r b k f; do
    [ "$f" = - ] && continue
    FOLDER[$b]=$f; CELLS="$CELLS $b"
    [ "$k" = cell ] && LAYCELLS="$LAYCELLS $b"
done < <(tclsh flow/check_spec.tcl -info blocks)
[ -n "$CELLS" ] || { echo "run_tests: the spec table's Blocks table names no built block"; exit 2; }

# run NAME CMD...: a test passes when CMD exits 0; its output goes to $T/NAME.log; the line it
# prints gives its wall time (where CI's minutes go)
run() {
    local name=$1 t0=$SECONDS; shift
    if "$@" > "$T/$name.log" 2>&1; then verdict "$name" 0 "$((SECONDS - t0)) s"; else verdict "$name" 1 "$((SECONDS - t0)) s"; fi
}
verdict() {    # NAME RC TIME: count and print a test's verdict
    local name=$1 rc=$2 secs=$3
    # a planted fault listed as not caught (spec/unmet.md, planted faults not caught) that fails is a listed miss:
    # printed and recorded (MISS), not counted as a failure; listed yet passing, it fails: the list
    # only shrinks
    if [ -n "${LISTED_MISS[$name]+x}" ]; then
        SEEN_MISS[$name]=1
        if [ "$rc" -ne 0 ]; then
            miss=$((miss+1)); misses+=("$name")
            echo "MISS  $name   ($secs; listed in spec/unmet.md as not caught; log: runs/tests/$name.log)"
            echo "MISS $name" >> "$T/test_results.txt"
            return
        fi
        echo "$name: listed in spec/unmet.md (planted faults not caught), yet it passes: remove its line there" | tee -a "$T/$name.log"
        rc=1
    fi
    if [ "$rc" -eq 0 ]; then
        pass=$((pass+1)); echo "PASS  $name   ($secs)"; echo "PASS $name" >> "$T/test_results.txt"
    else
        fail=$((fail+1)); failed+=("$name"); echo "FAIL  $name   ($secs; log: runs/tests/$name.log)"
        echo "FAIL $name" >> "$T/test_results.txt"
        # the log's error lines above its tail first: a make that fails one step among many (make -k)
        # prints that step's error far from its end
        awk -v n="$(( $(wc -l < "$T/$name.log") - 15 ))" 'FNR <= n && (/\*\*\* / || /: step [a-z]+ failed/ || /^magic \(/ || /[Ee]rror/) && k++ < 8 { print "      ! " $0 }' "$T/$name.log"
        tail -n 15 "$T/$name.log" | sed 's/^/      | /'
    fi
}
# bg_start NAME CMD...: a test that keeps one core busy for long (a simulation, a DRC or LVS run)
# and whose inputs no later test changes runs in the background (those that need only the
# netlists from the start, beside the sign-off's runs), so that the cores are never idle while a
# single test runs; bg_collect NAME waits for it and prints its verdict (all of them before the
# CI-time and coverage checks, which read every verdict)
declare -A BGPID
BGORDER=()
bg_start() {
    local name=$1; shift
    BGORDER+=("$name")
    ( t0=$SECONDS; if "$@" > "$T/$name.log" 2>&1; then rc=0; else rc=1; fi; echo "$rc $((SECONDS - t0))" > "$T/$name.bg" ) &
    BGPID[$name]=$!
}
bg_collect() {
    local name=$1 rc secs
    [ -n "${BGPID[$name]:-}" ] || { run "$name" bash -c "echo 'test $name was never started'; exit 1"; return; }
    wait "${BGPID[$name]}"
    read -r rc secs < "$T/$name.bg" || { rc=1; secs=0; }
    verdict "$name" "$rc" "$secs s, in the background"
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
# expect_pass PATTERN CMD...: CMD must exit 0 and print PATTERN
expect_pass() {
    local pat=$1; shift
    local out rc
    out=$("$@" 2>&1); rc=$?
    echo "$out"; echo "exit $rc"
    [ $rc -eq 0 ] || { echo "expected exit 0"; return 1; }
    grep -qE -- "$pat" <<< "$out" || { echo "expected output matching: $pat"; return 1; }
}
# fresh COPY NETLIST "-R +A": a planted fault's copy of the design's current netlist must differ
# from it in exactly the planted lines (R removed, A added; comment lines aside), so that the
# patch plants what faults.md says and nothing more
fresh() {
    local copy=$1 netlist=$2 planted=$3
    local d nr na
    read -r nr na <<< "$(tr -d '+-' <<< "$planted")"
    d=$(diff <(grep -v '^\*' "$netlist") <(grep -v '^\*' "$copy"))
    echo "$d"
    [ "$(grep -c '^<' <<< "$d")" -eq "$nr" ] && [ "$(grep -c '^>' <<< "$d")" -eq "$na" ] \
        || { echo "the planted copy $copy differs from $netlist in other lines than the planted $planted"; return 1; }
}
# planted_fresh PATCH NETLIST COPY "-R +A": the fault's patch applied to a fresh copy of NETLIST
# (tests/plant_fault.sh: a patch that no longer applies has gone stale), which must then differ
# from it in exactly the planted lines
planted_fresh() { bash tests/plant_fault.sh "$1" "$2" "$3" && fresh "$3" "$2" "$4"; }
# no_fault_switch NETLIST BENCHDIR SRC...: the design holds no switch for planting a fault. No
# design file SRC (schematic, layout, model) speaks of a fault, a planted one or a test bug; and
# every parameter of a subckt of NETLIST (the block's generated netlist) that a condition reads
# (.if, .elseif, a ?: expression) is set from a bench in BENCHDIR, through any chain of instances:
# a parameter that chooses what the design does and that nothing sets serves only a fault, as the
# path model's comparator-clock slot once did
no_fault_switch() {
    local net=$1 bdir=$2; shift 2
    [ -s "$net" ] || { echo "no netlist $net"; return 1; }
    ls "$bdir"/* > /dev/null 2>&1 || { echo "no bench files in $bdir"; return 1; }
    [ $# -gt 0 ] || { echo "no source file of the design given"; return 1; }
    local f; for f in "$@"; do [ -s "$f" ] || { echo "no source file $f"; return 1; }; done
    local words; words=$(grep -nHIiwE 'faults?|planted|deliberate|test bugs?' "$@") && { echo "design files speak of a fault (a switch for one?):"; echo "$words"; return 1; }
    local join='/^\+/ { buf = buf " " substr($0, 2); next } { if (buf != "") print buf; buf = $0 } END { if (buf != "") print buf }'
    { awk "$join" "$net" | sed 's/^/N /'; for f in "$bdir"/*; do awk "$join" "$f" | sed 's/^/B /'; done; } > "$T/no_fault_switch.txt" || return 1
    awk '
    function word(p, s) { return s ~ ("(^|[^a-z0-9_])" p "([^a-z0-9_]|$)") }
    { $0 = tolower($0); src = $1; $1 = ""; $0 = substr($0, 2) }
    $1 == ".subckt" { cur = $2; if (src == "n") { nsub++; for (i = 3; i <= NF; i++) if (split($i, a, "=") == 2) { np++; par[cur, a[1]] = 1; pl[cur] = pl[cur] " " a[1] } }; next }
    $1 == ".ends" { cur = ""; next }
    /^x/ { for (i = 2; i <= NF && index($i, "=") == 0; i++) sb = $i
           for (; i <= NF; i++) if ((e = index($i, "=")) > 1) { na++; asub[na] = sb; apar[na] = substr($i, 1, e - 1); acur[na] = cur; aval[na] = substr($i, e + 1) } }
    src == "n" && cur != "" {
        n = split(pl[cur], ps, " ")
        if ($1 == ".if" || $1 == ".elseif") { for (j = 1; j <= n; j++) if (word(ps[j], $0)) cond[cur, ps[j]] = $0 }
        s = $0
        while (match(s, /\{[^}]*\?[^}]*\}/)) { e = substr(s, RSTART, RLENGTH); for (j = 1; j <= n; j++) if (word(ps[j], e)) cond[cur, ps[j]] = $0; s = substr(s, RSTART + RLENGTH) }
    }
    END {
        if (nsub == 0) { print "no .subckt in the netlist"; exit 1 }
        # a parameter is set when an instance gives it a value at the top of a bench, or inside a
        # subckt a value other than one of that subckt'\''s own parameters that nothing sets
        do { ch = 0
            for (i = 1; i <= na; i++) {
                if ((asub[i], apar[i]) in set) continue
                v = aval[i]; gsub(/[{}'\'' ]/, "", v)
                if (acur[i] == "" || !((acur[i], v) in par) || ((acur[i], v) in set)) { set[asub[i], apar[i]] = 1; ch = 1 }
            } } while (ch)
        for (k in cond) { split(k, kk, SUBSEP); if (!(k in set)) { bad++; printf "subckt %s: parameter %s chooses what the design does (%s), yet no bench sets it, through any instance: a switch that only a fault would throw\n", kk[1], kk[2], cond[k] } }
        if (bad) exit 1
        printf "%d subckts, %d parameters: each one a condition reads is set from a bench\n", nsub, np
    }' "$T/no_fault_switch.txt"
}
# md FILE HEADER NCOL: the rows of a markdown table, tab-separated
md() { tclsh flow/md_table.tcl "$@"; }
# the planted faults no gate catches (the unmet list's table of them: test name, reason); an empty
# table is an empty list, an unreadable or malformed one stops the tests
declare -A LISTED_MISS SEEN_MISS SPECF
lm=$(md spec/unmet.md "| fault test |" 2 2> "$T/unmet_faults.err"); lmrc=$?
if [ $lmrc -ne 0 ] && ! grep -q "has no rows" "$T/unmet_faults.err"; then cat "$T/unmet_faults.err"; echo "run_tests: spec/unmet.md: the table of planted faults not caught cannot be read"; exit 2; fi
while IFS=$'\t' read -r lt lwhy; do [ -n "$lt" ] && LISTED_MISS[$lt]=$lwhy; done <<< "$lm"
# spec_fault_verdict ROW CORNER VIEW EXPECT FAULTRUNS TWINRUNS [UNMET]: a planted spec fault is
# caught when the checker's line (row, corner, view) on the fault's runs reads EXPECT and fails,
# and the same line on the runs of the unchanged design (its twin: the same bench, corner, view and
# unmet list) reads PASS; where the twin does not pass, the row cannot tell the fault from the
# design and the fault is not caught, whatever its own line reads
spec_fault_verdict() {
    local row=$1 corner=$2 view=$3 expect=$4 fr=$5 tr=$6 unmet=${7:-} fres tres frc trc fl tl
    local uo=(); [ -z "$unmet" ] || uo=(-unmet "$unmet")
    fres=$(tclsh flow/check_spec.tcl -runs "$fr" "${uo[@]}" -rows "$row" -corners "$corner" -views "$view" 2>&1); frc=$?
    tres=$(tclsh flow/check_spec.tcl -runs "$tr" "${uo[@]}" -rows "$row" -corners "$corner" -views "$view" 2>&1); trc=$?
    fl=$(grep -E "^\| ${row//./\\.} \| $corner \| $view \| " <<< "$fres" | head -1)
    tl=$(grep -E "^\| ${row//./\\.} \| $corner \| $view \| " <<< "$tres" | head -1)
    echo "fault ($fr): ${fl:-no line} (checker exit $frc)"
    echo "twin  ($tr): ${tl:-no line} (checker exit $trc)"
    [[ $tl == *"| PASS |" ]] || { echo "NOT CAUGHT: the unchanged design's line does not pass, so the row cannot tell the fault from the design"; return 1; }
    [ $frc -eq 1 ] && grep -qE -- "^\| .*\| $expect \|\$" <<< "$fl" || { echo "NOT CAUGHT: the fault's line does not read $expect with the checker failing"; return 1; }
    echo "caught: the fault's line fails, its twin's passes"
}

echo "== kit and bad input"
run nokit_missing_root  expect_fail nz '^nokit: ' env PDK_ROOT=/nonexistent/pdk make --no-print-directory CELL=comparator netlist
run nokit_unknown_kit   expect_fail nz '^nokit: unknown kit' env PDK=nokit bash flow/kit.sh
run nokit_in_sim        expect_fail 3 '^nokit: ' env PDK_ROOT= bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice tt sch x.spice "$T/x"
run bad_corner          expect_fail 2 "unknown corner 'xx'" bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice xx sch x.spice "$T/x"
run bad_bench_file      expect_fail 2 'bench not found: .*no_such_bench' bash flow/sim.sh no_such_bench.spice tt sch x.spice "$T/x"
run bad_cell            expect_fail nz 'CELL=no_such_cell: no such block' make --no-print-directory CELL=no_such_cell drc
run unbuilt_block       expect_fail nz 'CELL=opamp: block not built' make --no-print-directory CELL=opamp sim
run behav_view_at_device_corner expect_fail 2 "view 'behav' at corner 'tt'" bash flow/sim.sh reference/bench/tb_ref_k16.spice tt behav x.spice "$T/x"
run sch_view_at_behav_corner    expect_fail 2 "view 'sch' at corner 'behav'" bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice behav sch x.spice "$T/x"
run bad_rc_corner       expect_fail 2 "unknown RC corner 'xx'" tclsh flow/rcx_gate.tcl x.spice y.spice comparator "$T/x" xx
run bad_spec_table      expect_fail 2 "op '=<' not <= or >=" bash -c "sed '/^| comp.tres |/s/| binding | <= | \\([0-9.]*\\) |/| binding | =< | \\1 |/' spec/spec_table.md > '$T/bad_spec.md' && grep -q '^| comp.tres | .*| binding | =< | [0-9.]* |' '$T/bad_spec.md' && tclsh flow/check_spec.tcl -spec '$T/bad_spec.md'"
run bad_spec_corner     expect_fail 2 "corner 'tx' is not in the Conditions table" bash -c "sed 's/| tt ss ff ss_125C_1v71/| tx ss ff ss_125C_1v71/' spec/spec_table.md > '$T/bad_corner.md' && tclsh flow/check_spec.tcl -spec '$T/bad_corner.md'"
run bad_xc_floor_unit   expect_fail 2 "absolute floor in 'uA', not the row's unit 'mV'" bash -c "sed 's/| 0.1 + 0.1 mV |/| 0.1 + 0.1 uA |/' spec/spec_table.md > '$T/bad_floor.md' && tclsh flow/check_spec.tcl -spec '$T/bad_floor.md'"
run bad_spec_block      expect_fail 2 "row 'ref.snr_k16': block 'refx' is not in the Blocks table" bash -c "sed 's/| ref.snr_k16 | reference |/| ref.snr_k16 | refx |/' spec/spec_table.md > '$T/bad_block.md' && tclsh flow/check_spec.tcl -spec '$T/bad_block.md'"
run bad_spec_behav_view expect_fail 2 "row 'ref.snr_k16': view 'sch' is not a view of a behav block" bash -c "sed '/^| ref.snr_k16 |/s/| behav | behav | - |/| behav | sch | - |/' spec/spec_table.md > '$T/bad_bview.md' && tclsh flow/check_spec.tcl -spec '$T/bad_bview.md'"
run bad_block_folder    expect_fail 2 "block 'opamp': folder 'cells/opamp' does not exist" bash -c "sed 's/| opamp | cell | - |/| opamp | cell | cells\\/opamp |/' spec/spec_table.md > '$T/bad_folder.md' && tclsh flow/check_spec.tcl -spec '$T/bad_folder.md'"
run bad_xc_zero_tol     expect_fail 2 "tol '0' not a fraction in \\(0, 1\\), nor 0 with an absolute floor" bash -c "sed '/^| ref.snr_k16 | tb_ref_k16_xc/s/| 0 + 1 dB |/| 0 |/' spec/spec_table.md > '$T/bad_tol.md' && tclsh flow/check_spec.tcl -spec '$T/bad_tol.md'"
run bad_tier            expect_fail 2 "corner 'tt': tier 'nightly' not ci or full" bash -c "sed '/^| tt | tt | nom |/s/| signoff | ci |/| signoff | nightly |/' spec/spec_table.md > '$T/bad_tier.md' && tclsh flow/check_spec.tcl -spec '$T/bad_tier.md'"
run signoff_corner_not_in_ci expect_fail 2 "corner 'ss': a signoff corner runs in CI: tier 'full', not ci" bash -c "sed '/^| ss | ss | hrhc |/s/| signoff | ci |/| signoff | full |/' spec/spec_table.md > '$T/bad_tier_ss.md' && tclsh flow/check_spec.tcl -spec '$T/bad_tier_ss.md'"
run bad_short_form      expect_fail 2 "bench 'tb_comparator_offset': short 'mc_n=five': give - or name=value pairs" bash -c "sed '/^| tb_comparator_offset |/s/| mc_n=10 |/| mc_n=five |/' spec/spec_table.md > '$T/bad_short.md' && tclsh flow/check_spec.tcl -spec '$T/bad_short.md'"
run bad_tier_option     expect_fail 2 "-tier 'nightly' not ci or full" tclsh flow/check_spec.tcl -tier nightly
run bad_form            expect_fail 2 "unknown form 'quick'" bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice tt sch x.spice "$T/x" quick
run no_short_form       expect_fail 2 'bench tb_comparator_tres has no short form' bash flow/sim.sh cells/comparator/bench/tb_comparator_tres.spice tt sch runs/comparator/netlist/comparator_sim.spice "$T/x" short
# the tiers split the runs: CI runs the ci corners alone, a bench with a short form in it alone;
# make runs every corner, and the short form beside the full one at the ci corners
tiers_split_runs() {
    local ci full; ci=$(tclsh flow/check_spec.tcl -tier ci -runlist comparator) full=$(tclsh flow/check_spec.tcl -tier full -runlist comparator) || return 1
    echo "ci: $(wc -l <<< "$ci") runs; full: $(wc -l <<< "$full") runs"
    ! grep -vE ' (tt|ss|ff) (sch|rcx) ' <<< "$ci" || { echo "a corner other than tt, ss, ff in tier ci"; return 1; }
    grep -qx 'tb_comparator_offset tt rcx nom short' <<< "$ci" && ! grep -q 'tb_comparator_offset tt rcx nom full' <<< "$ci" || { echo "tier ci: offset not in its short form alone"; return 1; }
    grep -qx 'tb_comparator_offset tt rcx nom short' <<< "$full" && grep -qx 'tb_comparator_offset tt rcx nom full' <<< "$full" || { echo "tier full: offset not in both forms"; return 1; }
    grep -qx 'tb_comparator_tres ss_n40C_1v71 rcx hrhc full' <<< "$full" && grep -qx 'tb_comparator_idd ff_rcnom rcx nom full' <<< "$full" || { echo "tier full lacks a stretch or rcref corner"; return 1; }
    for c in tt ss ff; do for v in sch rcx; do grep -q "^tb_comparator_tres $c $v " <<< "$ci" || { echo "tier ci lacks tres $c $v"; return 1; }; done; done
}
run tiers_split_runs tiers_split_runs
# a flow never overwrites a committed source: every step writes below runs/
run sources_untouched_before bash -c "git status --porcelain -- cells reference spec flow tests > '$T/status_before.txt'; echo ok"

echo "== tests that simulate, started in the background beside the sign-off's runs (their verdicts under"
echo "   'tests run in the background' below): they need the netlists alone"
for c in $CELLS; do run "netlist_$c" make --no-print-directory CELL=$c netlist; done
# the conditions plants on the schematic view (see "conditions" below)
P=$T/cond_plant/runs/comparator
mkdir -p "$P" "$T/cond_plant/bench"
ln -s "$ROOT/runs/comparator/netlist" "$P/netlist"
cp cells/comparator/bench/*.inc cells/comparator/bench/tb_comparator_idd.spice "$T/cond_plant/bench/"
bg_start conditions_rejects_bench_temp expect_fail 1 '\| tb_comparator_idd-ss_125C_1v71-sch \| temp \| FAIL \| ngspice ran at TEMP 27 C' bash -c "
    mkdir -p '$T/cond_plant/temp' && cp '$T/cond_plant/bench/'* '$T/cond_plant/temp/' &&
    sed -i 's/^\.include corner\.spice\$/.include corner.spice\n.temp 27/' '$T/cond_plant/temp/tb_comparator_idd.spice' &&
    grep -q '^.temp 27' '$T/cond_plant/temp/tb_comparator_idd.spice' &&
    bash flow/sim.sh '$T/cond_plant/temp/tb_comparator_idd.spice' ss_125C_1v71 sch runs/comparator/netlist/comparator_sim.spice '$P/tb_comparator_idd-ss_125C_1v71-sch' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant/runs' -block comparator -run tb_comparator_idd-ss_125C_1v71-sch"
bg_start conditions_rejects_doubled_load expect_fail 1 '\| tb_comparator_idd-tt-sch \| load \| FAIL \| cload_outp 20 fF, not 10 fF' bash -c "
    mkdir -p '$T/cond_plant/load' && cp '$T/cond_plant/bench/'* '$T/cond_plant/load/' &&
    sed -i 's/^Cp outp 0 10f\$/Cp outp 0 20f/' '$T/cond_plant/load/comparator_core.inc' &&
    bash flow/sim.sh '$T/cond_plant/load/tb_comparator_idd.spice' tt sch runs/comparator/netlist/comparator_sim.spice '$P/tb_comparator_idd-tt-sch' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant/runs' -block comparator -run tb_comparator_idd-tt-sch"
# a reference bench whose run stops short prints no RESULT, so the checker finds the row missing
S=$T/sndr
mkdir -p "$S/short_run"
bg_start sndr_short_run_no_result bash -c "
    sed 's/^let rd_tstop = (rd_n0 + rd_n + 3) \* rd_ts\$/let rd_tstop = (rd_n0 + rd_n \/ 2) * rd_ts/' reference/bench/ref_run.inc > '$S/short_run/ref_run.inc'
    grep -q '^let rd_tstop = (rd_n0 + rd_n / 2) \* rd_ts$' '$S/short_run/ref_run.inc' || { echo 'the planted short run did not apply'; exit 1; }
    mkdir -p '$S/short_run/bench' && cp reference/bench/* '$S/short_run/bench/' && cp '$S/short_run/ref_run.inc' '$S/short_run/bench/'
    bash flow/sim.sh '$S/short_run/bench/tb_ref_k16.spice' behav behav runs/reference/netlist/reference_sim.spice '$S/short_run/runs/reference/tb_ref_k16-behav-behav'
    grep -E 'no figure|RESULT' '$S/short_run/runs/reference/tb_ref_k16-behav-behav/ngspice.log'
    grep -q '^SNDR k16: no figure: path [0-9]* has [0-9]* samples' '$S/short_run/runs/reference/tb_ref_k16-behav-behav/ngspice.log' || { echo 'the run did not end in a short record'; exit 1; }
    [ ! -s '$S/short_run/runs/reference/tb_ref_k16-behav-behav/results.txt' ] || { echo 'a short run gave a result'; exit 1; }
    res=\$(tclsh flow/check_spec.tcl -runs '$S/short_run/runs' -rows ref.snr_k16); echo \"\$res\"
    grep -qE '^\| ref.snr_k16 \| behav \| behav \| missing \|' <<< \"\$res\""
# every block's planted spec faults (faults.md, gate spec: a run of a bench on a fresh copy of the
# design's generated netlist with the fault's patch applied, tests/plant_fault.sh; its row must
# FAIL); that the patch plants exactly its lines is checked with the other faults below. Each
# fault runs beside its twin, the same bench, corner and view on the unchanged design's netlist,
# whose line must PASS (spec_fault_verdict): a row the design itself misses cannot catch a fault.
# Where the good netlist's own line (row, corner, view) stands in the unmet list, the checker
# would print UNMET for both: fault and twin are then checked against a copy of the unmet list without the
# row's lines (the fault's figure must read FAIL, the twin's PASS), and the log says why. A fault
# that is not caught stays in as a listed miss (spec/unmet.md, planted faults not caught)
for c in $CELLS; do
    [ -f "${FOLDER[$c]}/faults.md" ] || continue
    k=0
    while IFS=$'\t' read -r what gate fixture planted args expect; do
        k=$((k+1)); [ "$gate" = spec ] || continue
        name=$(printf '%s_fault%02d_%s' "$c" "$k" "$gate"); out=$T/faults/$c/$k
        set -- $args
        bench=$1 corner=$2 view=$3 row=$4
        unmet_opt=""; note=":"
        listed=$(md spec/unmet.md "| row |" 5 | awk -F'\t' -v r="$row" -v c="$corner" -v v="$view"  '$1 == r && ($2 == c || $2 == "*") && ($3 == v || $3 == "*") { printf "| %s | %s | %s | %s | %s |\n", $1, $2, $3, $4, $5 }')
        if [ -n "$listed" ]; then
            mkdir -p "$out"
            awk -v r="| $row |" 'index($0, r) != 1' spec/unmet.md > "$out/unmet.md"
            { echo "the good netlist's line $row $corner $view is listed unmet (spec/unmet.md):"; echo "$listed"
              echo "so the checker reads $out/unmet.md, the unmet list without the lines of $row: the fault's figure must read FAIL"; } > "$out/unmet_note.txt"
            unmet_opt="-unmet '$out/unmet.md'"; note="cat '$out/unmet_note.txt'"
        fi
        # the twin: the same bench, corner and view on the unchanged design's netlist (a fault's
        # patch applies to the schematic-side netlist, so the view is sch or behav)
        case $view in
            sch|behav) twin_net=runs/$c/netlist/${c}_sim.spice ;;
            *) twin_net="" ;;
        esac
        mkdir -p "$out"
        um=-; [ -z "$unmet_opt" ] || um=$out/unmet.md
        SPECF[$name]="$row $corner $view $out $um $expect"
        bg_start "$name" bash -c "
            $note
            [ -n '$twin_net' ] || { echo 'fault $name: view $view: a planted netlist fault runs on the sch or behav view'; exit 1; }
            bash tests/plant_fault.sh '$CASES/$fixture' '$twin_net' '$out/planted/${c}_sim.spice' || exit 1
            bash flow/sim.sh ${FOLDER[$c]}/bench/$bench.spice $corner $view '$out/planted/${c}_sim.spice' '$out/runs/$c/$bench-$corner-$view'
            bash flow/sim.sh ${FOLDER[$c]}/bench/$bench.spice $corner $view '$twin_net' '$out/twin/runs/$c/$bench-$corner-$view'
            $(declare -f spec_fault_verdict)
            spec_fault_verdict $row $corner $view '$expect' '$out/runs' '$out/twin/runs' ${unmet_opt:+'$out/unmet.md'}"
    done < <(md "${FOLDER[$c]}/faults.md" "| fault |" 6)
done
# the case filed beside the specification (shared/cases/c-fault-twin): every spec fault's bench on
# the unchanged netlist, by its own procedure, must read PASS; a missing case fails
bg_start fault_twin_case bash ../shared/cases/c-fault-twin/run.sh
# every block's worst values on unequal inputs (<block folder>/worst.md): each case runs its bench
# at its corner and view on the design as it is, or on a fresh copy of the netlist or of the bench
# folder with the case's patch applied (tests/plant_fault.sh; the copy must differ in exactly the
# planted lines), and tests/worst_items.tcl judges the run: the worst item is the one the case
# makes worst, 2 % worse than every other, and the bench's RESULT equals it. The cases of one
# worst value must put the worst item at different places (both orders: <first case>_orders,
# checked once the background runs are collected)
declare -A WORSTGRP WORSTFIRST
for c in $CELLS; do
    wt=${FOLDER[$c]}/worst.md
    [ -f "$wt" ] || continue
    k=0
    while IFS=$'\t' read -r what bench row runat order planted items worse; do
        k=$((k+1)); name=$(printf '%s_worst%02d' "$c" "$k"); out=$T/worst/$c/$k
        read -r corner view <<< "$runat"
        rm -rf "$out"; mkdir -p "$out"
        key="$c|$what|$bench|$row"
        [ -n "${WORSTGRP[$key]:-}" ] || WORSTFIRST[$name]=$key
        WORSTGRP[$key]+=" $name"
        printf '%s\n' "$items" > "$out/items.txt"; printf '%s\n' "$worse" > "$out/worse.txt"
        bg_start "$name" bash -c "
            $(declare -f fresh planted_fresh)
            net=runs/$c/netlist/${c}_sim.spice; bdir=${FOLDER[$c]}/bench
            [ -s \"\$net\" ] || { echo \"no netlist \$net\"; exit 1; }
            if [ '$order' != - ]; then
                tgt=\$(sed -n 's/^--- //p' '$CASES/$order' | head -1)
                if [ \"\$tgt\" = '${c}_sim.spice' ]; then
                    planted_fresh '$CASES/$order' \"\$net\" '$out/${c}_sim.spice' '$planted' || exit 1
                    net='$out/${c}_sim.spice'
                elif [ -n \"\$tgt\" ] && [ -f \"\$bdir/\$tgt\" ]; then
                    mkdir -p '$out/bench' && cp \"\$bdir\"/* '$out/bench/' || exit 1
                    planted_fresh '$CASES/$order' \"\$bdir/\$tgt\" \"$out/planted_\$tgt\" '$planted' || exit 1
                    cp \"$out/planted_\$tgt\" \"$out/bench/\$tgt\" || exit 1
                    bdir='$out/bench'
                else
                    echo \"$order names '\$tgt': neither the netlist ${c}_sim.spice nor a file of \$bdir\"; exit 1
                fi
            fi
            [ -f \"\$bdir/$bench.spice\" ] || { echo \"no bench \$bdir/$bench.spice\"; exit 1; }
            bash flow/sim.sh \"\$bdir/$bench.spice\" '$corner' '$view' \"\$net\" '$out/run' || exit 1
            tclsh tests/worst_items.tcl -log '$out/run/ngspice.log' -row '$row' -items \"\$(cat '$out/items.txt')\" -worse \"\$(cat '$out/worse.txt')\""
    done < <(md "$wt" "| worst value |" 8)
    [ $k -gt 0 ] || run "worst_listed_$c" bash -c "echo '$wt lists no case'; exit 1"
done
# the case filed beside the specification (shared/cases/c-kick-worse): the kick bench on the two
# mirror couplings reads the worse decision's figure in both orders
bg_start kick_worse_case bash ../shared/cases/c-kick-worse/run.sh
# the judge itself (tests/worst_items.tcl) on made-up runs of a "<=" row (comp.kick) and a ">="
# row (ref.snr_k8): items a and b unequal, in both orders; the best reported for the worst fails
# in both orders; the RESULT one step (0.01 % of the item) past the 0.1 % window on either side
# fails and one step inside passes; items 1.9 % apart cannot tell the worst (fail), 2.1 % can; a
# worst item the case does not name fails; a log without RESULT, with two, with one item, with a
# garbled figure, a missing log, a row not in the spec table, a pattern without two groups: exit 2
WU=$T/worst_unit; rm -rf "$WU"; mkdir -p "$WU"
# wu_log FILE ROW RESULT NAME=VALUE...: a made-up bench log
wu_log() { local f=$1 row=$2 res=$3 iv; shift 3; : > "$f"; for iv in "$@"; do echo "INFO unit item ${iv%%=*} figure ${iv#*=}" >> "$f"; done; [ "$res" = - ] || echo "RESULT $row $res" >> "$f"; }
wu() { tclsh tests/worst_items.tcl -log "$WU/$1.log" -row "$2" -items '^INFO unit item (\S+) figure (\S+)' -worse "$3"; }
wu_case() { local n=$1 row=$2 worse=$3 res=$4; shift 4; wu_log "$WU/$n.log" "$row" "$res" "$@"; wu "$n" "$row" "$worse"; }
run worst_judge_max_last   expect_pass "PASS reports 1.1, the worst of 2 items \('b', position 2 of 2" wu_case l comp.kick b 1.1 a=1.0 b=1.1
run worst_judge_max_first  expect_pass "PASS reports 1.1, the worst of 2 items \('b', position 1 of 2" wu_case f comp.kick b 1.1 b=1.1 a=1.0
run worst_judge_catches_best_last  expect_fail 1 "FAIL reports 1.0 \(item 'a'\), not the worst item 'b'" wu_case bl comp.kick b 1.0 a=1.0 b=1.1
run worst_judge_catches_best_first expect_fail 1 "FAIL reports 1.0 \(item 'a'\), not the worst item 'b'" wu_case bf comp.kick b 1.0 b=1.1 a=1.0
run worst_judge_min_last   expect_pass "PASS reports 50, the worst of 2 items \('a', position 2 of 2, op >=" wu_case ml ref.snr_k8 a 50 b=55 a=50
run worst_judge_min_first  expect_pass "PASS reports 50, the worst of 2 items \('a', position 1 of 2, op >=" wu_case mf ref.snr_k8 a 50 a=50 b=55
run worst_judge_catches_greatest_for_least expect_fail 1 "FAIL reports 55 \(item 'b'\), not the worst item 'a'" wu_case mg ref.snr_k8 a 55 a=50 b=55
run worst_judge_catches_greatest_for_least_other_order expect_fail 1 "FAIL reports 55 \(item 'b'\), not the worst item 'a'" wu_case mg2 ref.snr_k8 a 55 b=55 a=50
run worst_judge_result_past_above  expect_fail 1 "FAIL reports 1.10121 \(no item's figure\)" wu_case pa comp.kick b 1.10121 a=1.0 b=1.1
run worst_judge_result_inside_above expect_pass "PASS reports 1.10099" wu_case ia comp.kick b 1.10099 a=1.0 b=1.1
run worst_judge_result_past_below  expect_fail 1 "FAIL reports 1.09879 \(no item's figure\)" wu_case pb comp.kick b 1.09879 a=1.0 b=1.1
run worst_judge_result_inside_below expect_pass "PASS reports 1.09901" wu_case ib comp.kick b 1.09901 a=1.0 b=1.1
run worst_judge_catches_near_equal expect_fail 1 "item 'a' \(0.981\) is within 2 % of the worst 'b' \(1\)" wu_case ne comp.kick b 1 a=0.981 b=1
run worst_judge_unequal_enough expect_pass "PASS reports 1, the worst of 2 items" wu_case ue comp.kick b 1 a=0.979 b=1
run worst_judge_catches_unnamed_worst expect_fail 1 "the worst item is 'b', not one the case makes worst \('a'\)" wu_case un comp.kick a 1.1 a=1.0 b=1.1
run worst_judge_glob expect_pass "PASS reports 1.1, the worst of 3 items \('b2'" wu_case gl comp.kick 'b*' 1.1 a=1.0 b1=1.09 b2=1.1
run worst_judge_no_result   expect_fail 2 "0 RESULT lines of comp.kick" wu_case nr comp.kick b - a=1.0 b=1.1
run worst_judge_two_results expect_fail 2 "2 RESULT lines of comp.kick" bash -c "$(declare -f wu_log wu); WU='$WU'; wu_log '$WU/tr.log' comp.kick 1.1 a=1.0 b=1.1; echo 'RESULT comp.kick 1.0' >> '$WU/tr.log'; wu tr comp.kick b"
run worst_judge_one_item    expect_fail 2 "1 item\(s\) matched" wu_case oi comp.kick b 1.1 b=1.1
run worst_judge_garbled     expect_fail 2 "item 'a' has figure 'x1x', not a number" wu_case ga comp.kick b 1.1 a=x1x b=1.1
run worst_judge_no_log      expect_fail 2 "no log .*no_such.log" wu no_such comp.kick b
run worst_judge_unknown_row expect_fail 2 "row comp.nosuch: no line in the spec table" wu_case ur comp.nosuch b 1.1 a=1.0 b=1.1
run worst_judge_one_group   expect_fail 2 "has fewer than two groups" bash -c "$(declare -f wu_log); wu_log '$WU/og.log' comp.kick 1.1 a=1.0 b=1.1; tclsh tests/worst_items.tcl -log '$WU/og.log' -row comp.kick -items '^INFO unit item \S+ figure (\S+)' -worse b"
# worst_orders RESULTS NAME...: the cases of one worst value passed, two at least, and put the
# worst item at different places in their runs (their logs, $T/NAME.log)
worst_orders() {
    local res=$1 n p ps=""; shift
    [ $# -ge 2 ] || { echo "one case only ($*): a worst value needs both orders"; return 1; }
    for n in "$@"; do
        grep -qx "PASS $n" "$res" || { echo "case $n did not pass: its order cannot count"; return 1; }
        p=$(sed -n 's/^worst item .* at position \([0-9][0-9]*\) of [0-9][0-9]*$/\1/p' "$T/$n.log")
        [ -n "$p" ] || { echo "case $n: no worst item's place in its log"; return 1; }
        echo "$n: the worst item at position $p"; ps="$ps $p"
    done
    [ "$(tr ' ' '\n' <<< "$ps" | grep . | sort -u | wc -l)" -ge 2 ] || { echo "every case puts the worst item at position$ps: one order only"; return 1; }
}
# the orders check on made-up logs: two places pass; one place twice, one case alone, a case that
# failed, a log without the place: each fails
printf 'PASS worst_unit_o1\nPASS worst_unit_o2\nPASS worst_unit_o3\nFAIL worst_unit_o4\nPASS worst_unit_o5\n' > "$WU/results.txt"
echo "worst item b at position 2 of 2" > "$T/worst_unit_o1.log"
echo "worst item b at position 1 of 2" > "$T/worst_unit_o2.log"
echo "worst item b at position 2 of 2" > "$T/worst_unit_o3.log"
echo "worst item b at position 1 of 2" > "$T/worst_unit_o4.log"
echo "worst comp.kick: PASS" > "$T/worst_unit_o5.log"
run worst_orders_twin expect_pass "worst_unit_o2: the worst item at position 1" worst_orders "$WU/results.txt" worst_unit_o1 worst_unit_o2
run worst_orders_catches_one_place expect_fail 1 "every case puts the worst item at position 2 2: one order only" worst_orders "$WU/results.txt" worst_unit_o1 worst_unit_o3
run worst_orders_catches_one_case expect_fail 1 "one case only \(worst_unit_o1\)" worst_orders "$WU/results.txt" worst_unit_o1
run worst_orders_catches_failed_case expect_fail 1 "case worst_unit_o4 did not pass" worst_orders "$WU/results.txt" worst_unit_o1 worst_unit_o4
run worst_orders_catches_no_place expect_fail 1 "case worst_unit_o5: no worst item's place" worst_orders "$WU/results.txt" worst_unit_o1 worst_unit_o5
# every row of a built block whose quantity takes a worst or the worse of several ("worst over
# Vcm and polarity", "the worse decision") has cases on unequal inputs (two at least) in its
# block's worst.md, for its bench and for each cross-check bench of the row; a copy of the tables
# without the cases of one such bench fails, naming it
# worst_cover SPEC WORSTTABLE...
worst_cover() {
    local spec=$1 id blk bench q b n bad="" seen=0; shift
    local cases; cases=$(for f in "$@"; do md "$f" "| worst value |" 8 || exit 1; done) || { echo "a worst table cannot be read"; return 1; }
    while IFS=$'\t' read -r id blk bench q; do
        [[ " $CELLS " == *" $blk "* ]] || continue
        grep -qiwE 'worst|worse' <<< "$q" || continue
        for b in $bench $(md "$spec" "| row | xbench |" 6 | awk -F'\t' -v r="$id" '$1 == r { print $2 }'); do
            n=$(awk -F'\t' -v b="$b" -v r="$id" '$2 == b && $3 == r' <<< "$cases" | grep -c .)
            seen=$((seen+1)); echo "$id: $b: $n case(s)"
            [ "$n" -ge 2 ] || bad="$bad $id/$b ($n case(s));"
        done
    done < <(md "$spec" "| id |" 12 | cut -f1-4)
    [ $seen -gt 0 ] || { echo "no row of a built block takes a worst: nothing to cover (the spec table unread?)"; return 1; }
    [ -z "$bad" ] || { echo "a worst value with no cases on unequal inputs in both orders:$bad"; return 1; }
}
WT=(); for c in $CELLS; do [ -f "${FOLDER[$c]}/worst.md" ] && WT+=("${FOLDER[$c]}/worst.md"); done
run worst_cases_cover_rows worst_cover spec/spec_table.md "${WT[@]}"
if [ ${#WT[@]} -gt 0 ]; then
    wb=$(md "${WT[0]}" "| worst value |" 8 | awk -F'\t' 'NR == 1 { print $2 }')
    awk -F'|' -v b="$wb" '{ x = $3; gsub(/ /, "", x) } x != b' "${WT[0]}" > "$T/worst_cover_cut.md"
    run worst_cases_cover_catches_missing expect_fail 1 "a worst value with no cases .*/$wb \(0 case" worst_cover spec/spec_table.md "$T/worst_cover_cut.md" "${WT[@]:1}"
else
    run worst_cases_cover_catches_missing bash -c "echo 'no block has a worst.md: the cover check is not tested'; exit 1"
fi

echo "== CI's sign-off (tier ci: the corners of tier ci, each bench in its short form; every block at once)"
run signoff_runs make --no-print-directory TIER=ci runs
grep -E '^signoff: ' "$T/signoff_runs.log" | sed 's/^/      /'
for c in $CELLS; do
    run "signoff_$c" make --no-print-directory CELL=$c TIER=ci signoff
    sed -n '/^| row |/,/^check_spec:/p' "$T/signoff_$c.log"
done
echo "-- the whole spec table: every row of the specification, UNMET where its block is not built, the"
echo "   lines of tier full as not run here (the report holds them), the row verdicts and the unmet list"
run spec_table_all tclsh flow/check_spec.tcl -tier ci -gates
sed -n '/^| row |/,/^check_spec:/p' "$T/spec_table_all.log"
# use case 2 asks that the CI table print every row: every row id of the spec table has a line
# and a verdict in that printout
# every line of each row (corners x views) in the table of lines, and its verdict among the row verdicts
prints_every_row() {
    local log=$T/spec_table_all.log id c v e n=0 lines verdicts
    lines=$(sed -n '/^| row | corner | view |/,/^$/p' "$log"); verdicts=$(sed -n '/^| row | kind | lines |/,/^$/p' "$log")
    while read -r tok id c v rest; do
        [ "$tok" = spec ] || continue
        e=${id//./\\.}
        grep -qE "^\| $e \| $c \| $v \| " <<< "$lines" || { echo "row $id: no line for $c $v"; return 1; }
        n=$((n+1))
    done < <(tclsh flow/check_spec.tcl -lines '*')
    for id in $(tclsh flow/check_spec.tcl -info rows | awk '{ print $1 }'); do
        e=${id//./\\.}
        grep -qE "^\| $e \| (binding|stretch) \| [^|]+ \| [^|]+ \| [^|]+ \| (PASS|FAIL|UNMET|MISS|missing|not built) \|$" <<< "$verdicts" || { echo "row $id: no verdict printed"; return 1; }
    done
    [ $n -gt 0 ] || { echo "no line"; return 1; }
    echo "$n lines of $(tclsh flow/check_spec.tcl -info rows | wc -l) rows, each printed, each row with its verdict"
}
run spec_table_prints_every_row prints_every_row

echo "== conditions: every run at the spec table's VDD, temperature, clock, load, corner and RC extraction"
for c in $CELLS; do
    run "conditions_$c" tclsh flow/check_conditions.tcl -tier ci -block $c
    grep -c '| PASS |' "$T/conditions_$c.log" | sed "s/^/      $c: /; s/$/ checks pass/"
done
# planted mismatches: the nominal extraction handed over as the ss corner's (whose RC corner is
# hrhc): a copy of the real run with that netlist as its dut.spice; and, real runs started above
# in the background, a bench that sets its own temperature and a bench with doubled load
for d in rcx_nom rcx_hrhc rcx_lrlc; do [ -e runs/comparator/$d ] && ln -s "$ROOT/runs/comparator/$d" "$P/$d"; done
run conditions_rejects_wrong_rc_corner expect_fail 1 '\| tb_comparator_idd-ss-rcx \| netlist \| FAIL \| dut.spice is not rcx_hrhc/comparator_rcx.spice; it is rcx_nom' bash -c "
    cp -r runs/comparator/tb_comparator_idd-ss-rcx '$P/' && cp runs/comparator/rcx_nom/comparator_rcx.spice '$P/tb_comparator_idd-ss-rcx/dut.spice' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant/runs' -block comparator -run tb_comparator_idd-ss-rcx"
# the behavioural reference: a copy of a finished run whose corner file loads device models (a
# behavioural corner has none), and one whose comparator clock ran at half the period
R=$T/cond_plant_ref/runs/reference
mkdir -p "$R" && ln -s "$ROOT/runs/reference/netlist" "$R/netlist"
run conditions_rejects_lib_at_behav_corner expect_fail 1 '\| tb_ref_k16-behav-behav \| lib \| FAIL \| corner.spice loads .*at a behavioural corner' bash -c "
    cp -r runs/reference/tb_ref_k16-behav-behav '$R/' &&
    echo '.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt' >> '$R/tb_ref_k16-behav-behav/corner.spice' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant_ref/runs' -block reference -run tb_ref_k16-behav-behav"
run conditions_rejects_ref_clock expect_fail 1 '\| tb_ref_k16_xc-behav-behav \| clock \| FAIL \| tclk 5 ns, not 10 ns' bash -c "
    cp -r runs/reference/tb_ref_k16_xc-behav-behav '$R/' &&
    sed -i 's/^COND tclk .*/COND tclk 5e-09/' '$R/tb_ref_k16_xc-behav-behav/ngspice.log' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant_ref/runs' -block reference -run tb_ref_k16_xc-behav-behav"
# one run among all of the block's: the comparator's runs all linked into a tree, one of them
# (tres at ss on the R+C view) copied and its VDD, temperature or load moved one step past the
# check's tolerance (VDD 0.1 %: 1.8019 V; temperature to the 1e-6 C the log prints: 27.000001 C; load 0.1 %: 10.011 fF); the
# check over every run must FAIL on that run and that check alone, and its twin one step inside
# (1.8017 V; 27 C as ngspice printed it; 10.009 fF) must PASS
CR=tb_comparator_tres-ss-rcx
# link_runs TREE GLOB: every folder of runs/comparator/ linked into TREE but those matching GLOB
# (the ones a case copies to change)
link_runs() {
    local d; mkdir -p "$1"
    for d in runs/comparator/*/; do d=${d%/}; [[ $(basename "$d") == $2 ]] || ln -s "$ROOT/$d" "$1/"; done
}
cond_single() {
    local name=$1 sedx=$2 applied=$3 want=$4 tree=$T/cond_single/$1/runs/comparator
    link_runs "$tree" "$CR"
    cp -r "runs/comparator/$CR" "$tree/"
    [ -z "$sedx" ] || sed -i "$sedx" "$tree/$CR/ngspice.log"
    [ -z "$applied" ] || grep -qE -- "$applied" "$tree/$CR/ngspice.log" || { echo "the planted change did not apply"; return 1; }
    local out rc; out=$(tclsh flow/check_conditions.tcl -runs "$T/cond_single/$name/runs" -tier ci -block comparator -quiet 1); rc=$?
    echo "$out"; echo "exit $rc"
    if [ "$want" = PASS ]; then [ $rc -eq 0 ] && return 0; echo "expected exit 0"; return 1; fi
    [ $rc -eq 1 ] || { echo "expected exit 1"; return 1; }
    [ "$(grep -c '| FAIL |' <<< "$out")" -eq 1 ] || { echo "expected exactly one failing check"; return 1; }
    grep -qE -- "$want" <<< "$out" || { echo "expected: $want"; return 1; }
}
run conditions_single_run_vdd_past  cond_single vdd_past  's/^COND vdd .*/COND vdd 1.8019/' '^COND vdd 1.8019$' "\\| $CR \\| vdd \\| FAIL \\| vdd 1.8019 V, not 1.8 V"
run conditions_single_run_vdd_twin  cond_single vdd_twin  's/^COND vdd .*/COND vdd 1.8017/' '^COND vdd 1.8017$' PASS
run conditions_single_run_temp_past cond_single temp_past 's/TEMP = 27.000000/TEMP = 27.000001/' 'TEMP = 27.000001' "\\| $CR \\| temp \\| FAIL \\| ngspice ran at TEMP 27.000001 C"
run conditions_single_run_temp_twin cond_single temp_twin '' 'TEMP = 27.000000' PASS
run conditions_single_run_load_past cond_single load_past 's/^COND cload_outp .*/COND cload_outp 1.0011E-14/' '^COND cload_outp 1.0011E-14$' "\\| $CR \\| load \\| FAIL \\| cload_outp 10.01 fF, not 10 fF"
run conditions_single_run_load_twin cond_single load_twin 's/^COND cload_outp .*/COND cload_outp 1.0009E-14/' '^COND cload_outp 1.0009E-14$' PASS

# the short form: a short run's conditions must show the short form's variable as the bench ran it
# (COND mc_n 10), a full run's another value; planted among all of the block's runs (ci tier): the
# short offset run with its bench having ignored the variable (COND mc_n 20) or handed over as the
# full form; each must FAIL on that run's form check alone; the untouched copy passes
SR=short/tb_comparator_offset-tt-sch
form_single() {    # NAME SED FILE WANT
    local name=$1 sedx=$2 file=$3 want=$4 tree=$T/form_single/$1/runs/comparator d
    link_runs "$tree" short
    mkdir -p "$tree/short"
    for d in runs/comparator/short/*; do [ "short/$(basename "$d")" = "$SR" ] || ln -s "$ROOT/$d" "$tree/short/"; done
    cp -r "runs/comparator/$SR" "$tree/short/"
    if [ -n "$sedx" ]; then sed -i "$sedx" "$tree/$SR/$file"; cmp -s "runs/comparator/$SR/$file" "$tree/$SR/$file" && { echo "the planted change did not apply"; return 1; }; fi
    local out rc; out=$(tclsh flow/check_conditions.tcl -runs "$T/form_single/$name/runs" -tier ci -block comparator -quiet 1); rc=$?
    echo "$out"; echo "exit $rc"
    if [ "$want" = PASS ]; then [ $rc -eq 0 ] && return 0; echo "expected exit 0"; return 1; fi
    [ $rc -eq 1 ] || { echo "expected exit 1"; return 1; }
    [ "$(grep -c '| FAIL |' <<< "$out")" -eq 1 ] || { echo "expected exactly one failing check"; return 1; }
    grep -qE -- "$want" <<< "$out" || { echo "expected: $want"; return 1; }
}
run conditions_short_form_ignored  form_single ignored 's/^COND mc_n 10$/COND mc_n 20/' ngspice.log "\\| $SR \\| form \\| FAIL \\| mc_n 20, not the short form's 10"
run conditions_short_form_as_full  form_single as_full 's/^form short$/form full/' conditions.txt "\\| $SR \\| form \\| FAIL \\| run in form 'full', not 'short'"
run conditions_short_form_twin     form_single twin '' '' PASS
echo "== SNDR procedure: known answers, no figure from a bad record, the second computation"
# a run folder with the procedures and the reference's read, as flow/sim.sh would make it
S=$T/sndr; mkdir -p "$S"
cp flow/*.inc reference/bench/*.inc "$CASES/sndr_known_answer.spice" "$CASES/sndr_no_figure.spice" "$S/"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$S/.spiceinit"
# known_answer DIR: every KNOWN figure within 0.01 dB of its analytic value (0.3 dB would do;
# the computations agree to 1e-4 dB, and 0.01 dB lets a band off by one bin show), all fourteen present
known_answer() {
    (cd "$1" && ngspice -b sndr_known_answer.spice > known.log 2>&1)
    grep -E '^(KNOWN|SNDR|MOVSUM)' "$1/known.log"
    awk '$1 == "KNOWN" && $4 == "expected" { n++; d = $5 - $7; if (d < 0) d = -d; tol = 0.01;
            if (d > tol) { bad++; print "off by " d " dB (tol " tol "): " $0 } }
         END { if (n != 14) { print n + 0 " KNOWN figures, expected 14"; exit 1 } exit bad > 0 }' "$1/known.log"
}
run sndr_known_answer known_answer "$S"
# planted_known NAME FILE SED APPLIED MUSTFAIL [MUSTNOT]: the known answer run on a copy whose FILE
# is changed by SED (APPLIED proves the change is there) must fail with an "off by" line matching
# MUSTFAIL, and none matching MUSTNOT
planted_known() {
    local name=$1 file=$2 sedx=$3 applied=$4 mustfail=$5 mustnot=${6:-^$}
    mkdir -p "$S/$name" && cp "$S"/*.inc "$S"/*.spice "$S/.spiceinit" "$S/$name/"
    sed -i "$sedx" "$S/$name/$file"
    grep -q -- "$applied" "$S/$name/$file" || { echo "the planted change to $file did not apply"; return 1; }
    local out rc; out=$(known_answer "$S/$name"); rc=$?; echo "$out"
    [ $rc -ne 0 ] && grep -q -- "^off by .*$mustfail" <<< "$out" && ! grep -q -- "^off by .*$mustnot" <<< "$out"
}
# a wrong filter: the path sum applied once (sinc, resampled at fs, still scaled to K^2 at DC so
# that only the folded noise tells) must read a sinc2_snr off, its amplitude right
run sndr_known_answer_catches_sinc1 planted_known sinc1 sndr.inc \
    's/let sd_out = sd_out + (sd_k - sd_i) \* sd_b\[1, sd_n\] + sd_i \* sd_b\[0, sd_n - 1\]/let sd_out = sd_out + sd_k * sd_b[1, sd_n]/' \
    'let sd_out = sd_out + sd_k \* sd_b\[1, sd_n\]' 'KNOWN white sinc2_snr' 'dbfs'
# the second computation counting the harmonics as noise (its SNR would read its SNDR)
run sndr_known_answer_catches_harmonics planted_known noharm sndr_movsum.inc \
    's/let ms_harm = ms_harm + ms_p\[ms_h \* ms_bin\]/let ms_harm = ms_harm/' \
    '^ *let ms_harm = ms_harm$' 'KNOWN h3 movsum_snr'
# the largest spur taken as the least (the tone over the quietest other band bin): the SFDR of both
# spur cases must read off, the largest spur near the end of the band (h3) and near its start (lo)
for o in h3 lo; do
    run sndr_known_answer_catches_least_spur_$o planted_known least_spur_$o sndr.inc \
        's/if sd_p\[sd_i\] gt sd_ps$/if (sd_ps eq 0) or (sd_p[sd_i] lt sd_ps)/' \
        'if (sd_ps eq 0) or (sd_p\[sd_i\] lt sd_ps)' "KNOWN $o sinc2_sfdr"
done
# a short record, a value between the levels, a run that stopped half-way: no figure; the same
# run to its end: a figure from both computations
run sndr_no_figure bash -c "
    cd '$S' && ngspice -b sndr_no_figure.spice > nofig.log 2>&1; grep -E '^(NOFIG|SNDR|MOVSUM)' nofig.log
    for c in short midlevel path_missing stream_short stream_midlevel stream_missing run_half run_half_xc run_gone run_gone_xc path9 path9_xc; do
        grep -q \"^NOFIG \$c ok 0\$\" nofig.log || { echo \"case \$c: expected ok 0\"; exit 1; }
    done
    [ \$(grep -c ': no figure: ' nofig.log) -eq 12 ] || { echo 'expected 12 no-figure lines'; exit 1; }
    grep -q '^NOFIG full ok 1\$' nofig.log && grep -q '^NOFIG full_xc ok 1\$' nofig.log || { echo 'the full run gave no figure'; exit 1; }"

# the cross-check must catch a real read bug: the per-period read half a slice early, so the last
# path's bit is taken before it decided (a period stale); the K=16 record read that way against
# the second computation of the real run must fail the cross-check line (in the background: its
# verdict under "tests run in the background")
mkdir -p "$S/misread/bench"
bg_start xc_catches_misread bash -c "
    cp reference/bench/* '$S/misread/bench/'
    sed -i 's/^let rd_t0 = (rd_n0 + 1) \* rd_ts + rd_tcomp + (0.5 - rd_early) \* rd_tsl\$/let rd_t0 = (rd_n0 + 1) * rd_ts + rd_tcomp + (-0.5 - rd_early) * rd_tsl/' '$S/misread/bench/ref_read.inc'
    grep -q '(-0.5 - rd_early)' '$S/misread/bench/ref_read.inc' || { echo 'the planted read bug did not apply'; exit 1; }
    bash flow/sim.sh '$S/misread/bench/tb_ref_k16.spice' behav behav runs/reference/netlist/reference_sim.spice '$S/misread/runs/reference/tb_ref_k16-behav-behav'
    cp -r runs/reference/tb_ref_k16_xc-behav-behav '$S/misread/runs/reference/'
    res=\$(tclsh flow/check_spec.tcl -runs '$S/misread/runs' -rows ref.snr_k16); echo \"\$res\"
    grep -qE '^\| ref.snr_k16 \| behav \| behav \| [0-9.]+ dB \| [0-9.]+ dB \| .* FAIL \|\$' <<< \"\$res\""

# the early-gain cross-check must catch a swapped sense: a copy of tb_ref_early whose short form
# lists its cases nominal then early (cea 0 1; the bench still takes the first of a pair as early)
# reads early less nominal with its sign turned; the cross-check takes early and nominal from each
# record's own comparator clock (ref_cases.inc, rc_phase), so it keeps the true sign and its line
# must FAIL (the short form's records only; in the background: its verdict under "tests run in the
# background")
mkdir -p "$S/swapsense/bench"
bg_start ref_early_xc_catches_swapped_sense bash -c "
    cp reference/bench/* '$S/swapsense/bench/'
    sed -i 's/^  compose cea values 1 0\$/  compose cea values 0 1/' '$S/swapsense/bench/tb_ref_early.spice'
    grep -q '^  compose cea values 0 1\$' '$S/swapsense/bench/tb_ref_early.spice' || { echo 'the planted swap did not apply'; exit 1; }
    R='$S/swapsense/runs/reference/short'
    SIM_RECORDS=1 bash flow/sim.sh '$S/swapsense/bench/tb_ref_early.spice' behav behav runs/reference/netlist/reference_sim.spice \$R/tb_ref_early-behav-behav short
    bash flow/sim.sh '$S/swapsense/bench/tb_ref_early_xc.spice' behav behav runs/reference/netlist/reference_sim.spice \$R/tb_ref_early_xc-behav-behav short
    [ -s \$R/tb_ref_early_xc-behav-behav/records_from.txt ] || { echo 'the cross-check did not read the records of the swapped bench'; exit 1; }
    grep -E '^INFO ref.early tcomp' \$R/tb_ref_early-behav-behav/ngspice.log \$R/tb_ref_early_xc-behav-behav/ngspice.log
    a=\$(awk '\$1 == \"ref.early_gain\" { print \$2 }' \$R/tb_ref_early-behav-behav/results.txt)
    b=\$(awk '\$1 == \"ref.early_gain\" { print \$2 }' \$R/tb_ref_early_xc-behav-behav/results.txt)
    echo \"the swapped bench reads \$a dB, its cross-check \$b dB\"
    awk -v a=\"\$a\" -v b=\"\$b\" 'BEGIN { exit !(a != \"\" && b != \"\" && a * b < 0) }' || { echo 'expected the two figures of opposite signs'; exit 1; }
    res=\$(tclsh flow/check_spec.tcl -runs '$S/swapsense/runs' -tier ci -rows ref.early_gain); echo \"\$res\"
    grep -qE '^\| ref.early_gain \| behav \| behav \| [-0-9.]+ dB \| [-0-9.]+ dB \| .* FAIL \|\$' <<< \"\$res\""

echo "== limits: one step past every limit fails, one step inside passes (generated from the table)"
run limit_edges_spec_table tclsh tests/limit_edges.tcl "$T/limit_edges/spec_table"
# a table written for the test covers what the real one lacks: zero and negative limits, an rcref
# corner, a dB cross-check of a behavioural row
run limit_edges_both_sides tclsh tests/limit_edges.tcl -spec "$CASES/spec_ge_rows.md" -both "$T/limit_edges/ge_rows"
# the edge test itself must catch a checker that is wrong by a hair (a check that cannot fail is
# a defect): strict instead of inclusive limits, the op ignored, a cross-check tolerance doubled
mkdir -p "$T/broken_checker"
cp flow/md_table.tcl "$T/broken_checker/"     # the checker sources its table reader from its own folder
sed 's/set ok \[expr {\$m >= 0}\]/set ok [expr {$m > 0}]/' flow/check_spec.tcl > "$T/broken_checker/strict.tcl"
sed 's/set m \[expr {\$op eq "<=" ? \$limit - \$x : \$x - \$limit}\]/set m [expr {$limit - $x}]/' flow/check_spec.tcl > "$T/broken_checker/no_op.tcl"
sed 's/set ok \[expr {abs(\$d) <= \$lim}\]/set ok [expr {abs($d) <= 2 * $lim}]/' flow/check_spec.tcl > "$T/broken_checker/loose_xc.tcl"
for b in strict no_op loose_xc; do
    run "limit_edges_catch_${b}_checker" bash -c "
        ! cmp -s flow/check_spec.tcl '$T/broken_checker/$b.tcl' || { echo 'the planted checker bug did not apply'; exit 1; }
        tclsh tests/limit_edges.tcl -spec '$CASES/spec_ge_rows.md' -both -checker '$T/broken_checker/$b.tcl' '$T/limit_edges/$b'; rc=\$?
        [ \$rc -eq 1 ] || { echo \"limit_edges exit \$rc with a broken checker: expected 1\"; exit 1; }"
done
echo "-- one item fails while the rest pass: each line of every several-line row alone one step past its"
echo "   limit (its twin one step inside, the rest at their limits), each cross-check alone past its tolerance"
run limit_edges_single_spec_table tclsh tests/limit_edges.tcl -single "$T/limit_edges/single_spec_table"
grep -E '^(single_row|single_xc|single_listed|limit_edges)' "$T/limit_edges_single_spec_table.log" | sed 's/^/      /'
run limit_edges_single_both_sides tclsh tests/limit_edges.tcl -single -both -spec "$CASES/spec_ge_rows.md" "$T/limit_edges/single_ge_rows"
grep -E '^(single_row|single_xc|single_listed|limit_edges)' "$T/limit_edges_single_both_sides.log" | sed 's/^/      /'
# checkers that report a row by its best line: a row that passes when any one line passes, the
# best line reported as the worst, a row verdict blind to its cross-checks, a listed line that
# hides another failing line of its row (UNMET before FAIL); each must be caught
sed 's/if {\[lsearch -all -inline -regexp \$sts {^(FAIL|PASS-BUT-LISTED)\$}\] ne "" || \[llength \$xf\]}/if {[llength [lsearch -all -regexp $sts {^(FAIL|PASS-BUT-LISTED)$}]] == [llength $sts] || [llength $xf]}/' flow/check_spec.tcl > "$T/broken_checker/best_corner.tcl"
sed 's/if {\$m ne "" \&\& (\$wm eq "" || \$m < \$wm)}/if {$m ne "" \&\& ($wm eq "" || $m > $wm)}/' flow/check_spec.tcl > "$T/broken_checker/best_as_worst.tcl"
sed 's/        if {!\$ok} { lappend RXF(\$id) "\$c\/\$v" }/        if {0} { lappend RXF($id) "$c\/$v" }/' flow/check_spec.tcl > "$T/broken_checker/row_blind_to_xc.tcl"
sed 's/        if {\[lsearch -all -inline -regexp \$sts {^(FAIL|PASS-BUT-LISTED)\$}\] ne "" || \[llength \$xf\]} { set verdict FAIL }/        if {"UNMET" in $sts} { set verdict UNMET } elseif {[lsearch -all -inline -regexp $sts {^(FAIL|PASS-BUT-LISTED)$}] ne "" || [llength $xf]} { set verdict FAIL }/' flow/check_spec.tcl > "$T/broken_checker/unmet_hides_fail.tcl"
for b in best_corner best_as_worst row_blind_to_xc unmet_hides_fail; do
    run "limit_edges_single_catch_${b}_checker" bash -c "
        ! cmp -s flow/check_spec.tcl '$T/broken_checker/$b.tcl' || { echo 'the planted checker bug did not apply'; exit 1; }
        tclsh tests/limit_edges.tcl -single -both -spec '$CASES/spec_ge_rows.md' -checker '$T/broken_checker/$b.tcl' '$T/limit_edges/single_$b'; rc=\$?
        [ \$rc -eq 1 ] || { echo \"limit_edges -single exit \$rc with a broken checker: expected 1\"; exit 1; }"
done
# the unmet list only shrinks: a listed line that now passes is an error
run unmet_list_must_shrink expect_fail 1 'unmet list: comp.idd tt sch now passes' bash -c "
    sed '/^| mod.sndr | \\* | \\* |/a | comp.idd | tt | sch | planted by the test | - |' spec/unmet.md > '$T/unmet_planted.md' &&
    grep -q '^| comp.idd | tt | sch | planted' '$T/unmet_planted.md' &&
    tclsh flow/check_spec.tcl -unmet '$T/unmet_planted.md' -rows comp.idd -corners tt -views sch"

echo "== no limit eased against the specification's figure (specified column)"
# a limit one step looser than the specified figure stops the checker, on each side; the same
# limit one step tighter passes
limit_variant() { sed "/^| $1 |/s/| $2 | $3 | $4 | \\([^|]*\\) | \\([^|]*\\) | \\([^|]*\\) | $5 |/| $2 | $3 | $6 | \\1 | \\2 | \\3 | $5 |/" spec/spec_table.md > "$7"; grep -q "^| $1 | .*| $2 | $3 | $6 | " "$7" || { echo "the planted limit did not apply"; return 1; }; }
run limit_not_eased_le_past expect_fail 2 "row 'comp.tres': limit <= 1.26 eases the specified <= 1.25" bash -c "
    $(declare -f limit_variant); limit_variant comp.tres binding '<=' 0.625 1.25 1.26 '$T/eased_le.md' && tclsh flow/check_spec.tcl -spec '$T/eased_le.md' -info rows"
run limit_not_eased_le_twin expect_pass 'comp.tres' bash -c "
    $(declare -f limit_variant); limit_variant comp.tres binding '<=' 0.625 1.25 1.24 '$T/tight_le.md' && tclsh flow/check_spec.tcl -spec '$T/tight_le.md' -info rows"
run limit_not_eased_ge_past expect_fail 2 "row 'mod.sndr': limit >= 47.9 eases the specified >= 48" bash -c "
    $(declare -f limit_variant); limit_variant mod.sndr binding '>=' 48 48 47.9 '$T/eased_ge.md' && tclsh flow/check_spec.tcl -spec '$T/eased_ge.md' -info rows"
run limit_not_eased_ge_twin expect_pass 'mod.sndr' bash -c "
    $(declare -f limit_variant); limit_variant mod.sndr binding '>=' 48 48 48.1 '$T/tight_ge.md' && tclsh flow/check_spec.tcl -spec '$T/tight_ge.md' -info rows"
# every row whose specified cell is a number has a limit equal to it or tighter (the checker
# refuses the table otherwise; this lists them)
run limit_not_eased_every_row bash -c "
    tclsh flow/md_table.tcl spec/spec_table.md '| id |' 12 | awk -F'\t' '\$11 != \"-\" { n++; l = \$7 + 0; s = \$11 + 0;
        ok = (\$6 == \"<=\") ? (l <= s) : (l >= s); printf \"%s %s %s (specified %s) %s\n\", \$1, \$6, \$7, \$11, ok ? \"ok\" : \"EASED\"; if (!ok) bad++ }
        END { print n \" rows with a specified figure\"; exit (bad > 0 || n == 0) }'"


echo "== the first milestone's hand analysis: every row the specification gives confirmed or tightened, the cited sections there, the blocks' budgets inside the modulator's rows"
run hand_analysis_consistent expect_pass 'hand analysis: [0-9]+ rows confirmed, [0-9]+ tightened; budgets 2.85 of 3 mA, 0.098 of 0.25 mm2: ok' tclsh flow/check_hand_analysis.tcl
# ha_case NAME pass|fail PATTERN SEDSPEC SEDDOC: the checker on copies of the spec table and the
# document, each with its one planted change (an empty sed script: none), must fail with PATTERN
# (exit 1) or pass printing it
ha_plant() {
    sed "${2:-}" spec/spec_table.md > "$1.md" && sed "${3:-}" spec/hand_analysis.md > "$1.doc.md" &&
    if cmp -s "$1.md" spec/spec_table.md && cmp -s "$1.doc.md" spec/hand_analysis.md; then echo "the planted change did not apply"; return 1; fi
}
ha_case() {
    local name=$1 mode=$2 pat=$3 ss=$4 sd=$5
    local cmd="$(declare -f ha_plant); ha_plant '$T/$name' '$ss' '$sd' && tclsh flow/check_hand_analysis.tcl -spec '$T/$name.md' -doc '$T/$name.doc.md'"
    if [ "$mode" = pass ]; then run "$name" expect_pass "$pat" bash -c "$cmd"; else run "$name" expect_fail 1 "$pat" bash -c "$cmd"; fi
}
ha_case hand_analysis_unconfirmed_row fail "row 'mod.idd': the spec table's reason does not say 'Confirmed by the hand analysis'" \
    '/^| mod.idd | modulator/s/Confirmed by the hand analysis/Read by the hand analysis/' ''
ha_case hand_analysis_tightened_not_tighter fail "row 'opamp.ugf': tightened, but its limit >= 300 equals the specification's 300" \
    '/^| opamp.ugf | opamp/s/| >= | 600 | MHz |/| >= | 300 | MHz |/' '/^| opamp.ugf |/s/| >= 600 MHz |/| >= 300 MHz |/'
ha_case hand_analysis_row_left_out fail "row 'bsw.thd': the specification gives it \(-60\), but Sec. 12 of the hand analysis neither confirms nor tightens it" \
    '' '/^| bsw.thd | track-mode/d'
ha_case hand_analysis_limit_differs fail "row 'mod.ripple': limit '>= 41 dB' is not the spec table's '>= 40 dB'" \
    '' '/^| mod.ripple |/s/| >= 40 dB |/| >= 41 dB |/'
ha_case hand_analysis_section_missing fail "row 'opamp.pm': its reason cites Sec. 13.4 of the hand analysis, which has no such heading" \
    '/^| opamp.pm | opamp/s/hand_analysis.md), Sec. 3.4:/hand_analysis.md), Sec. 13.4:/' ''
# the current budget one step (0.01 mA) over the modulator's 3 mA fails; exactly at it passes
ha_case hand_analysis_budget_sum_past fail "the blocks' current budgets add up to 3.01, over mod.idd's limit 3" \
    '/^| opamp.idd | opamp/s/| <= | 1.3 | mA |/| <= | 1.46 | mA |/' '/^| integrator op-amp with CMFB |/s/| opamp.idd | 1.3 |/| opamp.idd | 1.46 |/; /^| sum |/s/| mod.idd | \*\*2.85\*\* |/| mod.idd | **3.01** |/'
ha_case hand_analysis_budget_sum_twin pass 'budgets 3 of 3 mA' \
    '/^| opamp.idd | opamp/s/| <= | 1.3 | mA |/| <= | 1.45 | mA |/' '/^| integrator op-amp with CMFB |/s/| opamp.idd | 1.3 |/| opamp.idd | 1.45 |/; /^| sum |/s/| mod.idd | \*\*2.85\*\* |/| mod.idd | **3** |/'
ha_case hand_analysis_area_sum_past fail "the blocks' area budgets add up to 0.251, over mod.area's limit 0.25" \
    '/^| bias.area | bias/s/| <= | 0.025 | mm2 |/| <= | 0.178 | mm2 |/' '/^| bias cell |/s/| bias.area | 0.025 |/| bias.area | 0.178 |/; /^| sum |/s/| mod.area | \*\*0.098\*\* |/| mod.area | **0.251** |/'
ha_case hand_analysis_budget_row_differs fail "budget 'clock generator': 0.65, but the spec table's clkgen.idd gives 0.75" \
    '/^| clkgen.idd | clkgen/s/| <= | 0.65 | mA |/| <= | 0.75 | mA |/' ''
ha_case hand_analysis_budget_row_unnamed fail "row 'bias.area': a block's current or area row that the budget table of Sec. 8 does not name" \
    '' '/^| bias cell |/s/| bias.area | 0.025 |/| - | 0.025 |/'
run hand_analysis_missing_doc expect_fail 2 "check_hand_analysis: error: -doc: cannot read" tclsh flow/check_hand_analysis.tcl -doc "$T/no_such_hand_analysis.md"
# the reference's tables in the analysis (Sec. 4.4, 10 and 11, pasted from tclsh flow/budget_tables.tcl)
# print every budget, stress and row figure as the full sign-off's report gives it, at the printed
# digits (no run needed); a figure changed by hand must fail
run hand_analysis_tables_as_report expect_pass 'budget_tables: [0-9]+ tables of .*: every row figure as the report' tclsh flow/budget_tables.tcl report spec/hand_analysis.md
run hand_analysis_tables_catch_changed_figure expect_fail 1 "table budget:tau in .*: ref.bud_tau 9.99 dB, but the report" bash -c "
    sed '/^Budget tau /s/: loss [-0-9.]* dB (ref.bud_tau:/: loss 9.99 dB (ref.bud_tau:/' spec/hand_analysis.md > '$T/ha_tables.md' &&
    grep -q 'loss 9.99 dB (ref.bud_tau:' '$T/ha_tables.md' || { echo 'the planted figure did not apply'; exit 1; }
    tclsh flow/budget_tables.tcl report '$T/ha_tables.md'"
# the early table of Sec. 11 (use case 3) states what the run shows, set of bins by set: a log
# written for the test (early_table_log) with early rising in one set and falling
# in the other, nominal falling in one and rising in the other (so a range printed max to min
# fails either way), every crossing named in both directions, nominal at or above mod.sndr's limit
# before and after a point below it (only the points up to the first one below count), a tie of
# 0 dB (not a win), wins by 2.99 dB (not counted at the row's 3 dB) and by exactly 3 dB (counted);
# its labels are the run's: a delay line without its bins, sets run at different delays, a row
# figure that is not its point's, a row at no point of the run give no table
early_table_log() {    # the log written for these tests (not a run of the model)
    cat <<'EOF'
* a log written for the test of flow/budget_tables.tcl's early table (not a run of the model): two
* sets of bins; in the first early rises, nominal falls to its least at the last point and crosses
* early three times, early wins by 2.99 dB (under the row's 3 dB) at 0.7 T1, nominal is at or
* above 48 dB at 0.6 and 0.8 T1 but not at 0.7; in the second early falls, nominal rises from its
* least at the first point, early wins by exactly 3 dB at 0.9 T1 and ties (0 dB) at 0.8 T1
INFO ref.early model: op-amp integrator (integ 1), a0 100000, tau 125 ps, cf 4 pF, cs 1 pF
INFO ref.early tcomp 0.75 ns (0.6 T1): SNDR early 46 dB, nominal 55 dB, early less nominal -9 dB; SNR early 53 dB, nominal 57 dB, less -4 dB (K=8, mean of bins 17 19 23)
INFO ref.early tcomp 0.875 ns (0.7 T1): SNDR early 46.2 dB, nominal 43.21 dB, early less nominal 2.99 dB; SNR early 53 dB, nominal 56 dB, less -3 dB (K=8, mean of bins 17 19 23)
INFO ref.early tcomp 1 ns (0.8 T1): SNDR early 46.4 dB, nominal 49 dB, early less nominal -2.6 dB; SNR early 53 dB, nominal 55 dB, less -2 dB (K=8, mean of bins 17 19 23)
INFO ref.early tcomp 1.125 ns (0.9 T1): SNDR early 46.6 dB, nominal 43 dB, early less nominal 3.6 dB; SNR early 53 dB, nominal 50 dB, less 3 dB (K=8, mean of bins 17 19 23)
INFO ref.early row: tcomp 1.125 ns (0.9 T1), bins 17 19 23: early less nominal 3.6 dB
INFO ref.early tcomp 0.75 ns (0.6 T1): SNDR early 53 dB, nominal 48.5 dB, early less nominal 4.5 dB; SNR early 53.5 dB, nominal 49 dB, less 4.5 dB (K=8, mean of bins 29 31 37)
INFO ref.early tcomp 0.875 ns (0.7 T1): SNDR early 52.8 dB, nominal 56 dB, early less nominal -3.2 dB; SNR early 53.5 dB, nominal 56.5 dB, less -3 dB (K=8, mean of bins 29 31 37)
INFO ref.early tcomp 1 ns (0.8 T1): SNDR early 52.6 dB, nominal 52.6 dB, early less nominal 0 dB; SNR early 53 dB, nominal 53 dB, less 0 dB (K=8, mean of bins 29 31 37)
INFO ref.early tcomp 1.125 ns (0.9 T1): SNDR early 52.4 dB, nominal 49.4 dB, early less nominal 3 dB; SNR early 53 dB, nominal 50 dB, less 3 dB (K=8, mean of bins 29 31 37)
RESULT ref.early_gain 3.6
EOF
}
early_table_case() {    # NAME SED WANT: WANT "pass" (the lines below must print) or an error text
    local name=$1 sed=$2 want=$3 d=$T/early_table/$1/reference/tb_ref_early-behav-behav
    mkdir -p "$d"; early_table_log > "$T/early_table/$1.orig"; sed "$sed" "$T/early_table/$1.orig" > "$d/ngspice.log"
    [ -z "$sed" ] || ! cmp -s "$T/early_table/$1.orig" "$d/ngspice.log" || { echo "the planted change did not apply"; return 1; }
    local out rc; out=$(tclsh flow/budget_tables.tcl -runs "$T/early_table/$1" print 2>&1); rc=$?
    echo "$out"; echo "exit $rc"
    if [ "$want" != pass ]; then
        [ $rc -eq 2 ] || { echo "expected exit 2"; return 1; }
        grep -qF -- "$want" <<< "$out" || { echo "expected: $want"; return 1; }; return 0
    fi
    [ $rc -eq 0 ] || { echo "expected exit 0"; return 1; }
    local l; while IFS= read -r l; do grep -qF -- "$l" <<< "$out" || { echo "expected: $l"; return 1; }; done <<'EOF'
each figure the mean of its set of bins (17, 19, 23; 29, 31, 37).
Bins 17 19 23: early wins (early less nominal > 0) at 2 of 4 points (0.7, 0.9 T1), by the row's 3 dB or more at 1 (0.9 T1); crossings of 0 (linear between points): early ahead from 0.675 T1, nominal ahead from 0.753 T1, early ahead from 0.842 T1.
SNDR early 46.00 to 46.60 dB, at or above mod.sndr's 48 dB at 0 of 4 points; nominal 43.00 to 55.00 dB, at or above 48 dB at every point up to 0.6 T1.
Bins 29 31 37: early wins (early less nominal > 0) at 2 of 4 points (0.6, 0.9 T1), by the row's 3 dB or more at 2 (0.6, 0.9 T1); crossings of 0 (linear between points): nominal ahead from 0.658 T1, early ahead from 0.800 T1.
SNDR early 52.40 to 53.00 dB, at or above mod.sndr's 48 dB at 4 of 4 points; nominal 48.50 to 56.00 dB, at or above 48 dB at every point up to 0.9 T1.
At 1.125 ns (0.9 T1), the row's point, bins 17 19 23: early less nominal SNDR 3.60 dB (ref.early_gain: limit >= 3 dB, margin 0.60 dB).
| 0.875 | 0.7 | 46.20 | 43.21 | 2.99 | -3.00 | 52.80 | 56.00 | -3.20 | -3.00 |
| 1 | 0.8 | 46.40 | 49.00 | -2.60 | -2.00 | 52.60 | 52.60 | 0.00 | 0.00 |
EOF
}
run early_table_every_set early_table_case early_table_every_set '' pass
run early_table_unlabelled_delay early_table_case early_table_unlabelled_delay '/^INFO ref.early tcomp 1 ns/s/ (K=8, mean of bins 29 31 37)$//' 'unparsed line (a delay'
run early_table_sets_differ early_table_case early_table_sets_differ '/mean of bins 29 31 37/s/^INFO ref.early tcomp 1 ns (0.8 T1)/INFO ref.early tcomp 1.0625 ns (0.85 T1)/' 'the bins 29 31 37 were run at the delays 0.75 0.875 1.0625 1.125'
run early_table_row_not_its_point early_table_case early_table_row_not_its_point 's/^RESULT ref.early_gain 3.6$/RESULT ref.early_gain 4/' 'RESULT ref.early_gain 4, the row'
run early_table_row_off_the_points early_table_case early_table_row_off_the_points 's/^INFO ref.early row: tcomp 1.125 ns (0.9 T1)/INFO ref.early row: tcomp 1.15 ns (0.92 T1)/' "the row's delay 1.15 ns is not a point of the bins 17 19 23"
# a bench's label of bins is the run's: ref_cases.inc writes rc_bins from the bins vector before any
# record (a deck with one case runs none), three bins and one; and no bench prints a literal list
run ref_bins_label_from_run bash -c "
    d='$T/bins_label'; mkdir -p \$d; cp reference/bench/*.inc flow/*.inc \$d/
    for b in '29 31 37' '19'; do
        printf '* bins label\n.control\nsetplot const\ncompose bins values %s\ncompose ck values 8\ncompose ctc values 30p\ncompose cea values 0\n.include ref_cases.inc\necho \"INFO label <\$rc_bins>\"\n.endc\n.end\n' \"\$b\" > \$d/deck.spice
        (cd \$d && ngspice -b deck.spice > deck.log 2>&1)
        grep -F \"INFO label <\$b>\" \$d/deck.log || { echo \"bins \$b: label not the run's\"; cat \$d/deck.log; exit 1; }
    done
    if grep -nE '^[^*].*mean of bins [0-9]' reference/bench/*.spice reference/bench/*.inc; then echo 'a bench prints a literal list of bins'; exit 1; fi"
# the delay table's label too: a delay line without its bins gives no table
run delay_table_unlabelled_delay expect_fail 2 'unparsed line \(a delay' bash -c "
    mkdir -p '$T/delay_table/reference/tb_ref_delay-behav-behav'
    printf '%s\n' 'INFO ref.delay model: m' 'INFO ref.delay tcomp 0.625 ns (0.5 T1): SNR 57 dB (K=8, nominal)' 'INFO ref.delay row: SNR 57 dB at 0.625 ns less 40 dB at 4.9 ns' 'RESULT ref.delay_drop 17' > '$T/delay_table/reference/tb_ref_delay-behav-behav/ngspice.log'
    tclsh flow/budget_tables.tcl -runs '$T/delay_table' print"

echo "== release: refused while the unmet list holds anything but rows out of reach"
release_today() {
    local out rc; out=$(make --no-print-directory release 2>&1); rc=$?
    echo "$out"; echo "exit $rc"
    [ $rc -ne 0 ] || { echo "make release went through"; return 1; }
    grep -qE '^release: refused: [0-9]+ entries block it' <<< "$out" || { echo "no refusal line"; return 1; }
    # the list printed: every item of the unmet list's last table, and its figures
    local it; for it in $(md spec/unmet.md "| item |" 2 | cut -f1); do
        grep -qF -- "- item $it: " <<< "$out" || { echo "item $it not printed"; return 1; }
    done
    grep -qE '^- figure mod\.sndr \* \*: ' <<< "$out" || { echo "figure mod.sndr not printed"; return 1; }
    # and every planted fault the list holds as not caught
    for it in "${!LISTED_MISS[@]}"; do
        grep -qF -- "- fault $it: not caught: " <<< "$out" || { echo "fault $it not printed"; return 1; }
    done
}
run release_refuses_today release_today
grep -E '^- (figure|item) ' "$T/release_refuses_today.log" | head -3 | sed 's/^/      /'
# on the test table's runs with every line inside but one (amp.gain ss rcx one step past): listed
# without a record, refused; listed with an analysis but two attempts, refused (the checker stops);
# listed with an analysis, three attempts and the best figure, the release goes through
REL=$T/limit_edges/single_ge_rows/single/amp.gain-ss-rcx-past
unmet_with() { printf '| row | corner | view | reason | out of reach |\n|---|---|---|---|---|\n| amp.gain | ss | rcx | planted by the test | %s |\n\n| fault test | reason |\n|---|---|\n%s\n| item | reason |\n|---|---|\n' "$1" "${REL_FAULT:-}" > "$2"; }
OOR3='analysis: test; attempt 1: a; attempt 2: b; attempt 3: c; best: 39.8 dB'
OOR2='analysis: test; attempt 1: a; attempt 2: b; best: 39.8 dB'
OOR3MEETS='analysis: test; attempt 1: a; attempt 2: b; attempt 3: c; best: 40.2 dB'
# the test table's own coverage (one item, built) and a test record that passed whole; beside
# them, a coverage table with an item not built, and a test record with a failure
printf '| item | section | words | where | proof |\n|---|---|---|---|---|\n| amp.built | test | a built item | here | test:x |\n' > "$T/rel_cov.md"
{ cat "$T/rel_cov.md"; echo '| amp.todo | test | an item not built | - | - |'; } > "$T/rel_drop_cov.md"
printf 'PASS x\n' > "$T/rel_tests.txt"
printf 'PASS x\nFAIL y\n' > "$T/rel_ft_tests.txt"
# release_case NAME OOR ITEM [OPTION VALUE ...]: release.tcl on the test table's runs with an unmet
# list holding amp.gain ss rcx with the out-of-reach record OOR (and the item ITEM unless -); the
# options given override the defaults (the test table's coverage and passing test record)
release_case() {
    local name=$1 oor=$2 item=$3; shift 3
    unmet_with "$oor" "$T/rel_$name.md"
    [ "$item" = - ] || echo "| $item | planted |" >> "$T/rel_$name.md"
    tclsh flow/release.tcl -coverage "$T/rel_cov.md" -tests "$T/rel_tests.txt" -spec "$CASES/spec_ge_rows.md" \
        -unmet "$T/rel_$name.md" -runs "$REL" -out "$T/rel_${name}_notes.md" "$@"
}
# a second line of the row (ff sch) failing beside the listed one
release_two_lines() {
    cp -r "$REL" "$T/rel_two_lines_runs" && sed -i 's/^amp.gain .*/amp.gain 39.8/' "$T/rel_two_lines_runs/amp/tb_amp_ac-ff-sch/results.txt" &&
    grep -qx 'amp.gain 39.8' "$T/rel_two_lines_runs/amp/tb_amp_ac-ff-sch/results.txt" || { echo "the planted line did not apply"; return 3; }
    release_case two_lines "$OOR3" - -runs "$T/rel_two_lines_runs"
}
release_out_of_reach() {
    release_case oor "$OOR3" - &&
    grep -q '^| amp.gain | >= 40 dB | 40 | binding | .* | ss/rcx | .* | UNMET |$' "$T/rel_oor_notes.md" && grep -q '^- amp.gain ss rcx: analysis: test' "$T/rel_oor_notes.md" && cat "$T/rel_oor_notes.md"
}
run release_refuses_row_without_record expect_fail 1 'figure amp.gain ss rcx: planted by the test \(not out of reach' release_case norecord - -
run release_refuses_two_attempts expect_fail 2 "out of reach .*three recorded attempts" release_case two "$OOR2" -
run release_refuses_best_that_meets expect_fail 2 'the best figure 40.2 dB meets the limit >= 40 dB' release_case meets "$OOR3MEETS" -
run release_refuses_unbuilt_item expect_fail 1 'item block.x: planted' release_case item "$OOR3" block.x
run release_refuses_second_failing_line expect_fail 1 'the sign-off fails' release_two_lines
# an item of the coverage table not built but dropped from the unmet list, and a last make test
# with a failure: each blocks the release
run release_refuses_item_dropped_from_list expect_fail 1 'item amp.todo: not built' release_case drop "$OOR3" - -coverage "$T/rel_drop_cov.md"
run release_refuses_failed_tests expect_fail 1 'the last make test did not pass .*FAIL y' release_case ft "$OOR3" - -tests "$T/rel_ft_tests.txt"
run release_allows_out_of_reach expect_pass 'release: notes written' release_out_of_reach
# a planted fault listed as not caught blocks the release as well
release_listed_fault() { local REL_FAULT=$'| comparator_fault99_spec | planted by the test |\n'; release_case fault "$OOR3" -; }
run release_refuses_listed_fault expect_fail 1 'fault comparator_fault99_spec: not caught: planted by the test' release_listed_fault


echo "== DRC rule edges (front end: poly, diffusion, nwell; back end: met1, li1, met2): one 5 nm grid step under a rule fails Magic and KLayout, exactly at it passes"
# drc_only MRE KRE CMD...: the DRC run must fail both decks on the rule named and on nothing else:
# every reason Magic lists matches MRE and every KLayout category KRE (the li1 and met2 cases
# carry a met1 pair exactly at its rule beside them, which must stay clean)
drc_only() {
    local mre=$1 kre=$2; shift 2
    local out rc dir; out=$("$@" 2>&1); rc=$?; dir=${*: -1}
    echo "$out"; echo "exit $rc"
    [ $rc -eq 1 ] || { echo "expected exit 1"; return 1; }
    grep -qE "magic FAIL [0-9]+ errors .*; klayout FAIL [0-9]+ errors" <<< "$out" || { echo "expected both decks to fail"; return 1; }
    local reasons cats; reasons=$(sed 1d "$dir/magic_drc.txt")
    cats=$(sed -n '/<items>/,$p' "$dir/klayout.lyrdb" | grep -o "<category>[^<]*" | sed "s/<category>//; s/'//g" | sort -u)
    echo "magic reasons: $reasons"; echo "klayout categories: $cats"
    [ -n "$reasons" ] && ! grep -vE -- "$mre" <<< "$reasons" || { echo "a Magic reason other than $mre"; return 1; }
    [ -n "$cats" ] && ! grep -vE -- "$kre" <<< "$cats" || { echo "a KLayout category other than $kre"; return 1; }
}
while IFS=$'\t' read -r case rule value expect mre kre; do
    mag=$CASES/drc_edges/$case.mag
    if [ "$expect" = PASS ]; then
        bg_start "drc_edge_$case" expect_pass "magic PASS 0 errors; klayout PASS 0 errors" bash flow/drc.sh "$mag" "$T/drc_edges/$case"
    else
        bg_start "drc_edge_$case" drc_only "$mre" "$kre" bash flow/drc.sh "$mag" "$T/drc_edges/$case"
    fi
done < <(md "$CASES/drc_edges/edges.md" "| case |" 6)

echo "== a layout not read whole, or with nothing in it, is never checked: DRC, LVS and R+C extraction fail on it"
# damaged_layout KIND CELL DST: the cell's generated layout folder copied to DST by
# flow/mutate_layout.sh (none: the copy the DRC planted faults start from, so the twin here is
# theirs too), its top cell's .mag (or, for sub*, that of the first subcell the top cell places)
# damaged as KIND names
damaged_layout() {
    local kind=$1 c=$2 dst=$3 src=runs/$2/layout top sub
    rm -rf "$dst"; bash flow/mutate_layout.sh "$src" "$dst" none || return 1
    top=$dst/$c.mag; sub=$dst/$(awk '$1 == "use" { print $2; exit }' "$top").mag
    case $kind in
    twin) ;;
    empty) : > "$top" ;;
    garbled) printf 'this is not a magic file\n<<< garbled by the test >>>\n' > "$top" ;;
    binary) printf '\x89\x00\xffGDS\x10\x02\x00\x1c\x01\x02' > "$top" ;;
    truncated) head -n $(( $(wc -l < "$src/$c.mag") / 2 )) "$src/$c.mag" > "$top" ;;
    header_only) printf 'magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< end >>\n' > "$top" ;;
    nokit) sed 's/^tech sky130A$/tech nokit/' "$src/$c.mag" > "$top" ;;
    unknown_layer) awk '!done && /^<< [a-z0-9_]+ >>$/ && $2 != "checkpaint" { $0 = "<< notalayer >>"; done = 1 } { print }' "$src/$c.mag" > "$top" ;;
    sub_garbled) printf 'this is not a magic file\n' > "$sub" ;;
    sub_empty) : > "$sub" ;;
    sub_missing) rm -f "$sub" ;;
    # the subcell beside the layout no more, but in the folder the DRC step runs in (its own output)
    sub_elsewhere) mkdir -p "$dst/../drc"; mv "$sub" "$dst/../drc/" ;;
    *) echo "damaged_layout: unknown kind $kind"; return 1 ;;
    esac
    [ $kind = twin ] || ! diff -rq -x '*.log' "$src" "$dst" > /dev/null || { echo "damaged_layout: $kind changed nothing"; return 1; }
}
for c in $LAYCELLS; do
    while IFS='|' read -r kind pat; do
        d=$T/layout_read/$c/$kind
        run "layout_copy_${c}_$kind" damaged_layout "$kind" "$c" "$d/layout"
        if [ $kind = twin ]; then
            bg_start "drc_read_${c}_twin" expect_pass "$pat" bash flow/drc.sh "$d/layout/$c.mag" "$d/drc"
        else
            bg_start "drc_read_${c}_$kind" expect_fail 1 "drc $c: FAIL not checked: magic \(drc\): reading [^ ]*/$kind/layout/$c.mag: $pat" bash flow/drc.sh "$d/layout/$c.mag" "$d/drc"
        fi
    done <<EOT
twin|^drc $c: magic PASS 0 errors; klayout PASS 0 errors \(gds $c: [0-9]+ cells as Magic read them, [1-9][0-9]* shapes\)$
empty|Magic reported: File $c contained format error
garbled|Magic reported: First line in file must be "magic"; instead saw: this is not a magic file
binary|Magic reported: First line in file must be "magic"
truncated|Magic reported: File $c contained format error
header_only|cell $c holds no paint and no subcell
nokit|Magic reported: Cell $c has technology "nokit"
unknown_layer|Magic reported: .*Unrecognized layer \(type\) name "notalayer"
sub_garbled|Magic reported: First line in file must be "magic".* \| File [^ ]* contained format error
sub_empty|Magic reported: File [^ ]* contained format error
sub_missing|Magic reported: File [^ ]*\.mag couldn't be read
sub_elsewhere|Magic reported: Cell [^ ]* read from current working directory
EOT
    # the other steps that read a layout (open_top in flow/magic_steps.tcl) refuse it the same way
    for kind in garbled sub_missing; do
        d=$T/layout_read/$c/$kind
        bg_start "lvs_extract_read_${c}_$kind" expect_fail 1 "magic \(lvs\): reading [^ ]*/$kind/layout/$c.mag: Magic reported: " bash flow/magic.sh lvs MAG="$d/layout/$c.mag" OUTDIR="$d/lvs"
        bg_start "rcx_extract_read_${c}_$kind" expect_fail 1 "magic \(rcx\): reading [^ ]*/$kind/layout/$c.mag: Magic reported: " bash flow/magic.sh rcx MAG="$d/layout/$c.mag" OUTDIR="$d/rcx" RC=nom
    done
done
# the case filed beside the specification (shared/cases/c-drc-garbled): every laid-out cell's empty
# and garbled top cell fail the DRC gate, the unchanged copy passes
bg_start drc_garbled_case bash ../shared/cases/c-drc-garbled/run.sh
# the case filed beside the specification (shared/cases/c-drc-feol): a front-end rule (poly.2) one
# step under fails both decks on it, exactly at it passes both
bg_start drc_feol_case bash ../shared/cases/c-drc-feol/run.sh

echo "== the GDS the DRC gate hands KLayout holds the cells Magic read, their subcells and their shapes (flow/gds_cells.sh)"
# gds_case KIND CELL: flow/gds_cells.sh on the GDS and the list of the cells Magic read from the
# unchanged copy's DRC run (drc_read_CELL_twin above), copied to runs/tests/gds_cells/CELL/KIND,
# one of the two changed as KIND names
gds_case() {
    local kind=$1 c=$2 tw=$T/layout_read/$2/twin/drc dir=$T/gds_cells/$2/$1 top=$2 child
    rm -rf "$dir"; mkdir -p "$dir"
    cp "$tw/magic_cells.txt" "$dir/cells.txt"; cp "$tw/$c.gds" "$dir/$c.gds"
    child=$(awk -v c="$c" '$2 == c { split($6, k, ","); print k[1] }' "$tw/magic_cells.txt")
    case $kind in
    twin) ;;
    no_gds) rm "$dir/$c.gds" ;;
    gds_cut) head -c $(( $(stat -c %s "$tw/$c.gds") / 2 )) "$tw/$c.gds" > "$dir/$c.gds" ;;
    gds_garbage) printf 'not a stream file\n' > "$dir/$c.gds" ;;
    gds_no_shapes) strmclip -r 1000,1000,1000.01,1000.01 -t "$c" -x "$c" "$tw/$c.gds" "$dir/$c.gds" ;;
    cells_empty) : > "$dir/cells.txt" ;;
    cells_unparsed) sed '2s/ paint / colour /' "$tw/magic_cells.txt" > "$dir/cells.txt" ;;
    cells_renamed_top) sed "1s/^cell $c /cell ${c}_renamed /" "$tw/magic_cells.txt" > "$dir/cells.txt"; top=${c}_renamed ;;
    cells_top_second) { sed -n 2p "$tw/magic_cells.txt"; sed -n 1p "$tw/magic_cells.txt"; sed 1,2d "$tw/magic_cells.txt"; } > "$dir/cells.txt" ;;
    cells_extra_cell) echo "cell ${c}_not_written paint 3 children -" >> "$dir/cells.txt" ;;
    cells_extra_child) awk -v c="$c" '$2 == c { $6 = $6 ",not_written_cell" } { print }' "$tw/magic_cells.txt" > "$dir/cells.txt" ;;
    cells_one_child_less) awk -v c="$c" -v k="$child" '$2 == c { n = split($6, a, ","); s = ""; for (i = 1; i <= n; i++) if (a[i] != k) s = s (s == "" ? "" : ",") a[i]; $6 = (s == "" ? "-" : s) } { print }' "$tw/magic_cells.txt" > "$dir/cells.txt" ;;
    *) echo "gds_case: unknown kind $kind"; return 1 ;;
    esac
    [ $kind = twin ] || ! { cmp -s "$tw/magic_cells.txt" "$dir/cells.txt" && cmp -s "$tw/$c.gds" "$dir/$c.gds"; } || { echo "gds_case: $kind changed nothing"; return 1; }
    bash flow/gds_cells.sh "$dir/$c.gds" "$dir/cells.txt" "$top"
}
for c in $LAYCELLS; do
    # the unchanged copy's DRC run must have ended (its verdict comes with the background tests)
    [ -z "${BGPID[drc_read_${c}_twin]:-}" ] || wait "${BGPID[drc_read_${c}_twin]}"
    while IFS='|' read -r kind pat; do
        if [ "$kind" = twin ]; then run "gds_cells_${c}_$kind" expect_pass "$pat" gds_case "$kind" "$c"
        else run "gds_cells_${c}_$kind" expect_fail 1 "$pat" gds_case "$kind" "$c"; fi
    done <<EOT
twin|^gds $c: [0-9]+ cells as Magic read them, [1-9][0-9]* shapes$
no_gds|FAIL no GDS
gds_cut|FAIL KLayout could not read the GDS: .*end-of-file
gds_garbage|FAIL KLayout could not read the GDS
gds_no_shapes|FAIL cell $c has paint in Magic and no shape in the GDS
cells_empty|FAIL no list of the cells Magic read
cells_unparsed|FAIL unparsed line in the cells Magic read
cells_renamed_top|FAIL no cell ${c}_renamed in the GDS
cells_top_second|FAIL the list of cells Magic read starts with .*, not the top cell $c
cells_extra_cell|FAIL cell ${c}_not_written \(read by Magic\) is not in the GDS
cells_extra_child|FAIL cell $c: subcell not_written_cell \(in Magic\) is not placed in the GDS
cells_one_child_less|FAIL cell $c: the GDS places .*, which Magic does not
EOT
done

echo "== KLayout's count is taken only from a whole run: its report must list every rule of the deck's three sections"
# klayout_report_case KIND: flow/klayout_report.sh on a copy of a report (the clean poly pair of
# the rule-edge cases, or the one under poly.2 for the item cases) and of flow/klayout_rules.md,
# one of them changed as KIND names
KR=$T/klayout_report
# lyrdb_drop NAME...: the report without the top-level categories named
lyrdb_drop() {
    awk -v drop=" $* " '
        held != "" { if ($0 ~ /^ *<name>[^<]*<\/name>$/) { n = $0; gsub(/^ *<name>|<\/name>$/, "", n)
                         if (index(drop, " " n " ")) { skip = 1; held = ""; next } }
                     print held; held = "" }
        skip { if ($0 ~ /^  <\/category>$/) skip = 0; next }
        /^  <category>$/ { held = $0; next }
        { print }'
}
# first SECTION: the first category of a section in the rule list
first() { awk -v s=$1 '$1 == s { print $2; exit }' <<< "$KRULES"; }
klayout_report_case() {
    local kind=$1 d=$KR/$1 src=$T/drc_edges/poly_space_0p210/klayout.lyrdb top=poly_space_0p210
    case $kind in item_*|fail_twin) src=$T/drc_edges/poly_space_0p205/klayout.lyrdb; top=poly_space_0p205 ;; esac
    rm -rf "$d"; mkdir -p "$d"
    cp "$src" "$d/r.lyrdb" && cp flow/klayout_rules.md "$d/rules.md" || return 2
    case $kind in
    twin|fail_twin) ;;
    no_feol|no_beol|no_offgrid) lyrdb_drop $(awk -v s=${kind#no_} '$1 == s { print $2 }' <<< "$KRULES") < "$src" > "$d/r.lyrdb" ;;
    one_feol|one_beol|one_offgrid) lyrdb_drop "$(first ${kind#one_})" < "$src" > "$d/r.lyrdb" ;;
    last_offgrid) lyrdb_drop "$oN" < "$src" > "$d/r.lyrdb" ;;
    extra) sed '0,/^  <category>$/s//  <category>\n   <name>nokit.1<\/name>\n   <description>not a rule of the deck<\/description>\n   <categories>\n   <\/categories>\n  <\/category>\n  <category>/' "$src" > "$d/r.lyrdb" ;;
    top_renamed) sed "s|<top-cell>$top</top-cell>|<top-cell>${top}_x</top-cell>|" "$src" > "$d/r.lyrdb" ;;
    no_report) rm "$d/r.lyrdb" ;;
    empty) : > "$d/r.lyrdb" ;;
    garbled) printf 'not a report\n' > "$d/r.lyrdb" ;;
    no_categories) sed '/^ <categories>$/,/^ <\/categories>$/d' "$src" > "$d/r.lyrdb" ;;
    item_unlisted) sed "/<items>/,\$s|<category>'poly.2'</category>|<category>'nokit.9'</category>|" "$src" > "$d/r.lyrdb" ;;
    item_no_category) sed "/<items>/,\$s|<category>'poly.2'</category>||" "$src" > "$d/r.lyrdb" ;;
    rules_missing) rm "$d/rules.md" ;;
    rules_unparsed) echo "| feol |" >> "$d/rules.md" ;;
    rules_twice) grep -m1 '^| feol |' flow/klayout_rules.md >> "$d/rules.md" ;;
    rules_unknown_section) echo "| seal | nokit.2 |" >> "$d/rules.md" ;;
    rules_no_offgrid) sed -i '/^| offgrid |/d' "$d/rules.md" ;;
    rules_one_less) sed -i '/^| feol | poly\.2 |$/d' "$d/rules.md" ;;
    *) echo "klayout_report_case: unknown kind $kind"; return 2 ;;
    esac
    case $kind in twin|fail_twin) ;; *)
        ! { cmp -s "$src" "$d/r.lyrdb" && cmp -s flow/klayout_rules.md "$d/rules.md"; } || { echo "klayout_report_case: $kind changed nothing"; return 2; } ;;
    esac
    bash flow/klayout_report.sh "$d/r.lyrdb" "$top" "$d/rules.md"
}
# the clean and the failing report come from the rule-edge runs above
for case in poly_space_0p210 poly_space_0p205; do [ -z "${BGPID[drc_edge_$case]:-}" ] || wait "${BGPID[drc_edge_$case]}"; done
KRULES=$(md flow/klayout_rules.md "| section |" 2 | tr "\t" " ")      # "SECTION CATEGORY" lines
nfeol=$(grep -c "^feol " <<< "$KRULES"); f1=$(first feol); b1=$(first beol); o1=$(first offgrid)
oN=$(awk '$1 == "offgrid" { n = $2 } END { print n }' <<< "$KRULES")
while IFS='|' read -r kind pat; do
    case $kind in
    twin) run "klayout_report_$kind" expect_pass "$pat" klayout_report_case $kind ;;
    fail_twin) run "klayout_report_$kind" expect_fail 1 "$pat" klayout_report_case $kind ;;
    *) run "klayout_report_$kind" expect_fail 1 "^FAIL not checked: .*$pat" klayout_report_case $kind ;;
    esac
done <<EOT2
twin|^PASS 0 errors$
fail_twin|^FAIL 1 errors \(1 poly\.2\)$
no_feol|lacks rule categories .*: feol: $nfeol of its $nfeol rules \($f1 
no_beol|lacks rule categories .*: beol: [0-9]+ of its [0-9]+ rules \($b1 
no_offgrid|lacks rule categories .*: offgrid: [0-9]+ of its [0-9]+ rules \($o1 
one_feol|lacks rule categories .*: feol: 1 of its $nfeol rules \($f1\)$
one_beol|lacks rule categories .*: beol: 1 of its [0-9]+ rules \($b1\)$
one_offgrid|lacks rule categories .*: offgrid: 1 of its [0-9]+ rules \($o1\)$
last_offgrid|lacks rule categories .*: offgrid: 1 of its [0-9]+ rules \($oN\)$
extra|lists rule categories rules.md does not hold, .*: 1 \(nokit\.1\)$
top_renamed|report is of cell 'poly_space_0p210_x', not poly_space_0p210
no_report|KLayout wrote no report
empty|KLayout wrote no report
garbled|KLayout wrote no report
no_categories|lists no rule category
item_unlisted|an item of KLayout's report is of category 'nokit\.9'
item_no_category|holds 1 items and 0 item categories
rules_missing|no rule list
rules_unparsed|the rule list cannot be read: .*rules.md
rules_twice|rules.md row [0-9]+: unparsed or repeated 'feol $f1'
rules_unknown_section|rules.md row [0-9]+: unparsed or repeated 'seal nokit.2'
rules_no_offgrid|holds no offgrid rule
rules_one_less|lists rule categories rules.md does not hold, .*: 1 \(poly\.2\)$
EOT2
# the DRC gate run with a section of the deck left out (a fresh copy of the flow with flow/drc.sh
# patched: each patch, tests/cases/drc_no_*.patch, is a deliberate test bug) fails KLayout's gate
# on the clean poly pair, naming the section; the unpatched copy passes
drc_section_case() {    # NAME [PATCH]
    local d=$T/drc_section/$1
    rm -rf "$d"; mkdir -p "$d" && cp -r flow "$d/flow" || return 2
    if [ -n "${2:-}" ]; then bash tests/plant_fault.sh "$2" flow/drc.sh "$d/flow/drc.sh" || return 2; fi
    bash "$d/flow/drc.sh" "$CASES/drc_edges/poly_space_0p210.mag" "$d/out"
}
bg_start drc_section_twin expect_pass "^drc poly_space_0p210: magic PASS 0 errors; klayout PASS 0 errors" drc_section_case twin
for s in feol beol offgrid; do
    bg_start "drc_section_no_$s" expect_fail 1 "klayout FAIL not checked: KLayout's report lacks rule categories .*: $s: [0-9]+ of its [0-9]+ rules" drc_section_case "no_$s" "$CASES/drc_no_$s.patch"
done

echo "== LVS holds the top cell's ports in order: two ports swapped in a subckt line fail LVS alone"
# lvs_ports_case KIND CELL: the sign-off's extracted layout netlist and the schematic's LVS netlist
# copied, the .subckt CELL line of one changed as KIND names (sch_* the schematic's, lay_* the
# layout's), compared by flow/lvs.sh; every other line unchanged. netgen pairs pins by name, so
# only the order check in flow/lvs.sh can fail a swap.
# subckt_ports CELL NETLIST: the ports of the netlist's .subckt CELL line, one per line
subckt_ports() { awk -v c="$1" 'tolower($1) == ".subckt" && $2 == c { for (i = 3; i <= NF; i++) print $i; exit }' "$2"; }
lvs_ports_case() {
    local kind=$1 c=$2 d=$T/lvs_ports/$2/$1 side=${1%%_*} src prog
    rm -rf "$d"; mkdir -p "$d"
    cp "runs/$c/lvs/$c.spice" "$d/lay.spice"; cp "runs/$c/netlist/$c.spice" "$d/sch.spice"
    src=$d/$side.spice.orig; cp "$d/$side.spice" "$src"
    # the last two ports swapped; the line written over continuation lines, two ports to a line
    local last='t = $NF; $NF = $(NF-1); $(NF-1) = t'
    local wrap='l = $1 " " $2; for (i = 3; i <= NF; i++) l = l ((i % 2) ? "\n+ " : " ") $i; $0 = l'
    case ${kind#*_} in
    twin) prog= ;;
    first_two) prog='t = $3; $3 = $4; $4 = t' ;;
    last_two) prog=$last ;;
    continued) prog=$wrap ;;
    continued_last_two) prog="$last; $wrap" ;;
    upper) prog='$1 = ".SUBCKT"' ;;
    last_dropped) prog='NF = NF - 1' ;;
    renamed) prog='$2 = $2 "_renamed"' ;;
    *) echo "lvs_ports_case: unknown kind $kind"; return 1 ;;
    esac
    if [ -n "$prog" ]; then
        awk -v c="$c" "!done && tolower(\$1) == \".subckt\" && \$2 == c { $prog; done = 1 } { print }" "$src" > "$d/$side.spice"
        ! cmp -s "$d/$side.spice" "$src" || { echo "lvs_ports_case: $kind changed nothing"; return 1; }
    fi
    grep -m1 -i -A2 "^\.subckt $c" "$d/$side.spice"
    bash flow/lvs.sh "$d/lay.spice" "$d/sch.spice" "$c" "$d/out"
}
for c in $LAYCELLS; do
    # the ports in the schematic's order (the layout holds the same order: its twin passes)
    P=($(subckt_ports "$c" "runs/$c/netlist/$c.spice"))
    n=${#P[@]}
    [ "$n" -ge 3 ] || { run "lvs_ports_${c}_read" bash -c "echo 'no .subckt $c line with 3 ports or more in runs/$c/netlist/$c.spice'; exit 1"; continue; }
    a=${P[0]} b=${P[1]} y=${P[n-2]} z=${P[n-1]}
    ok="^lvs $c: PASS Circuits match uniquely, no property errors, ports in the same order$"
    diffs="lvs $c: FAIL subckt ports differ by position:"
    while IFS='|' read -r kind pat; do
        if [ -z "$pat" ]; then run "lvs_ports_${c}_$kind" expect_pass "$ok" lvs_ports_case "$kind" "$c"
        else run "lvs_ports_${c}_$kind" expect_fail 1 "$pat" lvs_ports_case "$kind" "$c"; fi
    done <<EOT
sch_twin|
lay_twin|
sch_continued|
sch_upper|
sch_first_two|$diffs port 1 is $b in the schematic, $a in the layout; port 2 is $a in the schematic, $b in the layout \(
sch_last_two|$diffs port $((n-1)) is $z in the schematic, $y in the layout; port $n is $y in the schematic, $z in the layout \(
lay_first_two|$diffs port 1 is $a in the schematic, $b in the layout; port 2 is $b in the schematic, $a in the layout \(
lay_last_two|$diffs port $((n-1)) is $y in the schematic, $z in the layout; port $n is $z in the schematic, $y in the layout \(
sch_continued_last_two|$diffs port $((n-1)) is $z in the schematic, $y in the layout; port $n is $y in the schematic, $z in the layout \(
sch_last_dropped|subckt ports differ by position: port $n is missing in the schematic, $z in the layout \(
lay_last_dropped|subckt ports differ by position: port $n is $z in the schematic, missing in the layout \(
sch_renamed|no \.subckt $c line in the schematic netlist
lay_renamed|no \.subckt $c line in the layout netlist
EOT
done
# the case filed beside the specification (shared/cases/c-lvs-portswap): for every laid-out cell,
# the schematic's LVS netlist with its first two ports swapped fails LVS, the unchanged one passes
run lvs_portswap_case bash ../shared/cases/c-lvs-portswap/run.sh

echo "== LVS's size tolerance: one device's W or L just past it fails LVS alone, just inside it passes"
# The tolerance the project states for LVS (flow/lvs_setup.tcl, its header; README, Conventions):
# W and L equal within 0.01 %. It is held here, not read from the setup, so that a setup loosened
# or tightened fails these cases. For every laid-out cell, on each side (the schematic's LVS
# netlist, the extracted layout's) and for each device model whose cards give W and L on that side,
# the first such card alone is changed: its W, or its L, times 1 + 1.01 x the tolerance and times
# 1 - 1.01 x the tolerance must fail LVS on property errors; times 1 +- 0.99 x the
# tolerance (the passing twins) must pass. netgen's edge lies between 0.00999 % and 0.01001 % (a W
# of 6 um times 1.0001001 fails, times 1.0000999 passes): 1 % of the tolerance either side decides.
LVS_TOL=0.0001
# size_models NETLIST: the models of the netlist's X cards that give both W= and L= (any case),
# one per line, in the order of their first card
size_models() {
    awk '/^[Xx]/ { m = ""; w = 0; l = 0
        for (i = 2; i <= NF; i++) { if ($i !~ /=/) m = $i; else if (tolower($i) ~ /^w=/) w = 1; else if (tolower($i) ~ /^l=/) l = 1 }
        if (m != "" && w && l && !seen[m]++) print m }' "$1"
}
# lvs_size_case SIDE CELL MODEL PARAM FACTOR: both netlists of the sign-off copied, on SIDE (sch or
# lay) the first X card of MODEL given PARAM (W or L) times FACTOR (12 significant digits), every
# other device unchanged, compared by flow/lvs.sh. Where that card stands in a subcircuit other
# than the cell's own (Magic writes one per generated device, and several instances may share it),
# the subcircuit is copied under the name <name>_sized with the change, and its first instance
# alone is pointed at the copy: one device changes, as on the schematic side.
lvs_size_case() {
    local side=$1 c=$2 model=$3 p=$4 f=$5 d=$T/lvs_size/$2/$1_${3##*__}_$4_$5
    rm -rf "$d"; mkdir -p "$d"
    cp "runs/$c/lvs/$c.spice" "$d/lay.spice"; cp "runs/$c/netlist/$c.spice" "$d/sch.spice"
    mv "$d/$side.spice" "$d/$side.spice.orig"
    awk -v m="$model" -v p="$p" -v f="$f" -v top="$c" '
        # a line with the field equal to a (the first one) replaced by b; fields joined by one space
        function retoken(s, a, b,   n, i, w, o) { n = split(s, w, " ")
            for (i = 1; i <= n; i++) { if (w[i] == a) { w[i] = b; a = "\001" } o = o (i > 1 ? " " : "") w[i] }
            return o }
        # at: the index of PARAM after MODEL among the fields of an X card (split into w, nw of
        # them), 0 if none; sized: the card with PARAM times FACTOR
        function at(s,   i, k) { nw = split(s, w, " "); if (w[1] !~ /^[Xx]/) return 0
            for (i = 2; i <= nw; i++) { if (w[i] == m) k = 1; if (k && tolower(w[i]) ~ ("^" tolower(p) "=")) return i }
            return 0 }
        function sized(s,   i, v, o) { i = at(s); split(w[i], v, "="); w[i] = v[1] "=" sprintf("%.12g", v[2] * f)
            for (i = 1; i <= nw; i++) o = o (i > 1 ? " " : "") w[i]
            return o }
        { L[NR] = $0 }
        tolower($1) == ".subckt" { cur = $2; cs = NR }
        tolower($1) == ".ends" { if (ln && cur == hit && !ce) ce = NR; cur = "" }
        !ln && at($0) { ln = NR; hit = (cur == "" ? top : cur); hs = cs }
        END {
            if (!ln) { for (i = 1; i <= NR; i++) print L[i]; exit }
            new = sized(L[ln]); print "changed: " new > "/dev/stderr"
            for (i = 1; i <= NR; i++) {
                l = L[i]
                if (hit == top && i == ln) l = new
                if (hit != top && !moved && (i < hs || i > ce) && l ~ /^[Xx+]/ && (" " l " ") ~ (" " hit " ")) {
                    l = retoken(l, hit, hit "_sized"); moved = 1; print "instance: " l > "/dev/stderr" }
                print l
                if (hit != top && i == ce) for (k = hs; k <= ce; k++) print (k == ln ? new : (k == hs ? retoken(L[k], hit, hit "_sized") : L[k]))
            }
            if (hit != top && !moved) { print "lvs_size_case: no instance of " hit > "/dev/stderr"; exit 1 }
        }' "$d/$side.spice.orig" > "$d/$side.spice" || return 1
    ! cmp -s "$d/$side.spice" "$d/$side.spice.orig" || { echo "lvs_size_case: no $model card with $p= on the $side side"; return 1; }
    bash flow/lvs.sh "$d/lay.spice" "$d/sch.spice" "$c" "$d/out"
}
read -r LVS_UP LVS_DN LVS_IN_UP LVS_IN_DN < <(awk -v t=$LVS_TOL 'BEGIN { printf "%.12g %.12g %.12g %.12g\n", 1 + 1.01 * t, 1 - 1.01 * t, 1 + 0.99 * t, 1 - 0.99 * t }')
for c in $LAYCELLS; do
    ok="^lvs $c: PASS Circuits match uniquely, no property errors, ports in the same order$"
    # netgen names the property errors; on the layout side, where the changed device has a mirror
    # twin, it also resolves the symmetry by property value and then pairs the mirrored pins wrongly
    bad="^lvs $c: FAIL .*property errors \(device sizes differ\)$"
    for side in sch lay; do
        [ "$side" = sch ] && n=runs/$c/netlist/$c.spice || n=runs/$c/lvs/$c.spice
        models=$(size_models "$n")
        [ -n "$models" ] || { run "lvs_size_${c}_${side}_read" bash -c "echo 'no X card with W= and L= in $n'; exit 1"; continue; }
        for model in $models; do
            for p in W L; do
                k=${model##*__}_$p
                run "lvs_size_${c}_${side}_${k}_past_up" expect_fail 1 "$bad" lvs_size_case $side "$c" "$model" $p "$LVS_UP"
                run "lvs_size_${c}_${side}_${k}_past_down" expect_fail 1 "$bad" lvs_size_case $side "$c" "$model" $p "$LVS_DN"
                run "lvs_size_${c}_${side}_${k}_inside_up" expect_pass "$ok" lvs_size_case $side "$c" "$model" $p "$LVS_IN_UP"
                run "lvs_size_${c}_${side}_${k}_inside_down" expect_pass "$ok" lvs_size_case $side "$c" "$model" $p "$LVS_IN_DN"
            done
        done
    done
done
# the case filed beside the specification (shared/cases/c-lvs-tolerance): for every laid-out cell,
# the first MOSFET card of the schematic's LVS netlist with W or L 0.02 % off fails LVS, 0.005 %
# off passes
run lvs_tolerance_case bash ../shared/cases/c-lvs-tolerance/run.sh

echo "== planted faults: each gate must reject its fault (<block folder>/faults.md)"
for c in $CELLS; do
    [ -f "${FOLDER[$c]}/faults.md" ] || { run "faults_listed_$c" bash -c "echo '${FOLDER[$c]}/faults.md: no planted faults declared'; exit 1"; continue; }
    N=runs/$c/netlist
    k=0
    while IFS=$'\t' read -r what gate fixture planted args expect; do
        k=$((k+1)); name=$(printf '%s_fault%02d_%s' "$c" "$k" "$gate"); out=$T/faults/$c/$k
        set -- $args
        case $gate in
        drc)
            # the generated layout copied and changed by flow/mutate_layout.sh (args: the mutation)
            bg_start "$name" expect_fail 1 "$expect" bash -c "
                bash flow/mutate_layout.sh runs/$c/layout '$out/layout' $args &&
                bash flow/drc.sh '$out/layout/$c.mag' '$out/drc'" ;;
        lvs)
            # the fault's patch applied to a fresh copy of the schematic's LVS netlist, compared
            # with the extracted layout
            run "${name}_fresh" planted_fresh "$CASES/$fixture" "$N/$c.spice" "$out/fresh/$c.spice" "$planted"
            run "$name" expect_fail 1 "$expect" bash -c "
                bash tests/plant_fault.sh '$CASES/$fixture' '$N/$c.spice' '$out/planted/$c.spice' &&
                bash flow/lvs.sh runs/$c/lvs/$c.spice '$out/planted/$c.spice' $c '$out'" ;;
        lvs_layout)
            # the generated layout copied and changed by flow/mutate_layout.sh (args: the mutation),
            # extracted, and compared with the design's own schematic netlist
            bg_start "$name" expect_fail 1 "$expect" bash -c "
                bash flow/mutate_layout.sh runs/$c/layout '$out/layout' $args &&
                bash flow/magic.sh lvs MAG='$out/layout/$c.mag' OUTDIR='$out/lvs' &&
                bash flow/lvs.sh '$out/lvs/$c.spice' '$N/$c.spice' $c '$out/lvs'" ;;
        rcx)
            mut=$1 rc=$2 src=runs/$c/rcx_$2; mkdir -p "$out"
            cp "$src/$c.ext" "$src/${c}_conly.spice" "$out/"
            case $mut in
            strip_rc)     grep -vE '^[RC]' "$src/${c}_rcx.spice" > "$out/${c}_rcx.spice"; grc=$rc ;;
            drop_device)  sed '0,/^X/{/^X/d}' "$src/${c}_rcx.spice" > "$out/${c}_rcx.spice"; grc=$rc ;;
            wrong_style:*) cp "$src/${c}_rcx.spice" "$out/"; grc=${mut#wrong_style:} ;;
            double_coupling)
                # each coupling capacitor between two nets also to VSS from each end but a supply's, as
                # Magic's extresist left it (its coupling moved to the substrate and kept)
                awk '{ print } /^C/ { a = $2; b = $3; sub(/\..*/, "", a); sub(/\..*/, "", b)
                    if (a == b || a == "VSS" || b == "VSS") next
                    if (a != "VDD") printf "Cdup%d %s VSS %s\n", ++n, $2, $4
                    if (b != "VDD") printf "Cdup%d %s VSS %s\n", ++n, $3, $4 }' "$src/${c}_rcx.spice" > "$out/${c}_rcx.spice"; grc=$rc ;;
            *) echo "${FOLDER[$c]}/faults.md: unknown rcx mutation '$mut'"; grc=bad ;;
            esac
            run "$name" expect_fail 1 "$expect" tclsh flow/rcx_gate.tcl "$out/${c}_rcx.spice" "$N/$c.spice" "$c" "$out" "$grc" ;;
        spec)
            # the run itself was started in the background at the top (its verdict under "tests
            # run in the background"); here, that its patch applies to the current netlist and
            # plants exactly its lines
            run "${name}_fresh" planted_fresh "$CASES/$fixture" "$N/${c}_sim.spice" "$out/fresh/${c}_sim.spice" "$planted"
            [ -n "${BGPID[$name]:-}" ] || run "$name" bash -c "echo 'fault $name: its run was never started'; exit 1" ;;
        *)
            run "$name" bash -c "echo '${FOLDER[$c]}/faults.md: fault \"$what\": unknown gate \"$gate\" (drc lvs rcx spec)'; exit 1" ;;
        esac
    done < <(md "${FOLDER[$c]}/faults.md" "| fault |" 6)
    [ $k -gt 0 ] || run "faults_listed_$c" bash -c "echo '${FOLDER[$c]}/faults.md lists no fault'; exit 1"
done
# the twin of the layout faults: the same copy, extraction and LVS with no change must PASS (so a
# layout fault's FAIL comes from the fault, not from the copy)
for c in $LAYCELLS; do
    grep -q '| lvs_layout |' "${FOLDER[$c]}/faults.md" || continue
    bg_start "${c}_lvs_layout_twin" expect_pass "lvs $c: PASS" bash -c "
        bash flow/mutate_layout.sh runs/$c/layout '$T/faults/$c/twin/layout' none &&
        bash flow/magic.sh lvs MAG='$T/faults/$c/twin/layout/$c.mag' OUTDIR='$T/faults/$c/twin/lvs' &&
        bash flow/lvs.sh '$T/faults/$c/twin/lvs/$c.spice' 'runs/$c/netlist/$c.spice' $c '$T/faults/$c/twin/lvs'"
done

echo "== planted faults are patches to a fresh copy; the design holds no switch for one"
# the first netlist fault any faults.md declares, for the tests of the planting itself
FP=; FN=; FPL=
for c in $CELLS; do
    [ -f "${FOLDER[$c]}/faults.md" ] || continue
    while IFS=$'\t' read -r what gate fixture planted args expect; do
        case $gate in lvs) n=runs/$c/netlist/$c.spice ;; spec) n=runs/$c/netlist/${c}_sim.spice ;; *) continue ;; esac
        [ -n "$FP" ] || { FP=$CASES/$fixture; FN=$n; FPL=$planted; }
    done < <(md "${FOLDER[$c]}/faults.md" "| fault |" 6)
done
if [ -z "$FP" ]; then
    run plant_fault_found bash -c "echo 'no faults.md declares a netlist fault (gate lvs or spec): the planting is not tested'; exit 1"
else
    mkdir -p "$T/plant"
    # a design line inside the patch's first hunk changed: the patch no longer applies (stale)
    hl=$(awk '/^@@/ { h = 1; next } h && /^[- ]/ { print substr($0, 2); exit }' "$FP")
    awk -v l="$hl" '$0 == l && !d { $0 = $0 " stale"; d = 1 } 1' "$FN" > "$T/plant/stale_design.spice"
    run plant_refuses_stale expect_fail 2 'does not apply .* gone stale' bash -c "
        ! cmp -s '$FN' '$T/plant/stale_design.spice' || { echo 'the planted change did not apply'; exit 3; }
        bash tests/plant_fault.sh '$FP' '$T/plant/stale_design.spice' '$T/plant/stale.spice'"
    tail -n +4 "$FP" > "$T/plant/unmarked.patch"
    run plant_refuses_unmarked expect_fail 2 'do not say that it is a deliberate test bug' bash tests/plant_fault.sh "$T/plant/unmarked.patch" "$FN" "$T/plant/unmarked.spice"
    { echo "deliberate test bug: a whole copy of the design's netlist, not a patch"; cat "$FN"; } > "$T/plant/whole.patch"
    run plant_refuses_whole_copy expect_fail 2 'a whole copy, not a patch' bash tests/plant_fault.sh "$T/plant/whole.patch" "$FN" "$T/plant/whole.spice"
    # a hunk whose context holds this checkout's path (as xschem's sch_path line does) would apply
    # only here: refused in every checkout
    { echo "** sch_path: $ROOT/cells/x/xschem/x.sch"; cat "$FN"; } > "$T/plant/abs_design.spice"
    awk 'NR == 2 { $0 = $0 " changed" } 1' "$T/plant/abs_design.spice" > "$T/plant/abs_faulted.spice"
    { echo "deliberate test bug: a patch whose context holds an absolute path"; diff -u --label n --label n "$T/plant/abs_design.spice" "$T/plant/abs_faulted.spice"; } > "$T/plant/abs.patch"
    run plant_refuses_checkout_path expect_fail 2 'a hunk line holds an absolute path' bash tests/plant_fault.sh "$T/plant/abs.patch" "$T/plant/abs_design.spice" "$T/plant/abs.spice"
    run plant_refuses_missing_patch expect_fail 2 'no patch' bash tests/plant_fault.sh "$T/plant/none.patch" "$FN" "$T/plant/none.spice"
    run plant_refuses_missing_design expect_fail 2 'no design file' bash tests/plant_fault.sh "$FP" "$T/plant/none.spice" "$T/plant/none2.spice"
    # the copy must differ in exactly the planted lines: one more removed and added than declared fails
    run planted_fresh_catches_count expect_fail 1 'other lines than the planted' bash -c "
        $(declare -f fresh planted_fresh); read -r r a <<< \"\$(tr -d '+-' <<< '$FPL')\"
        planted_fresh '$FP' '$FN' '$T/plant/count.spice' \"-\$((r + 1)) +\$((a + 1))\""
    run planted_fresh_twin expect_pass 'applied to a fresh copy' bash -c "
        $(declare -f fresh planted_fresh); planted_fresh '$FP' '$FN' '$T/plant/twin.spice' '$FPL'"
fi
# the design's own files (schematic, layout, model) and generated netlist against its benches
# (no_fault_switch); and with a planted switch, a word or a parameter, each must fail
for c in $CELLS; do
    src=$(ls -d ${FOLDER[$c]}/xschem/* ${FOLDER[$c]}/layout/* ${FOLDER[$c]}/mag/* ${FOLDER[$c]}/*.spice 2>/dev/null | tr '\n' ' ')
    net=runs/$c/netlist/${c}_sim.spice
    run "no_fault_switch_$c" expect_pass 'is set from a bench' no_fault_switch "$net" "${FOLDER[$c]}/bench" $src
    first=${src%% *}; mkdir -p "$T/switch_$c"
    { cat "$first"; echo "* deliberate test bug: a planted fault switch"; } > "$T/switch_$c/$(basename "$first")"
    run "no_fault_switch_catches_word_$c" expect_fail 1 'design files speak of a fault' \
        no_fault_switch "$net" "${FOLDER[$c]}/bench" "$T/switch_$c/$(basename "$first")" ${src#* }
    # a parameter sw=0 on the first subckt and a condition on it in its body, set by no bench
    awk '/^\.subckt/ && !s { $0 = $0 " sw=0"; s = 1 } /^\.ends/ && !e { print ".if (sw == 1)"; print ".endif"; e = 1 } 1' "$net" > "$T/switch_$c/${c}_sim.spice"
    run "no_fault_switch_catches_param_$c" expect_fail 1 'parameter sw chooses what the design does' \
        no_fault_switch "$T/switch_$c/${c}_sim.spice" "${FOLDER[$c]}/bench" $src
    run "no_fault_switch_needs_netlist_$c" expect_fail 1 'no netlist' no_fault_switch "$T/switch_$c/none.spice" "${FOLDER[$c]}/bench" $src
done
# the case filed beside the specification (shared/cases/c-fault-patches): every fixture a
# faults.md names is marked as a deliberate test bug, no design file carries a fault switch
run fault_patches_case bash ../shared/cases/c-fault-patches/run.sh

echo "== RC corners: hrhc carries more R and C than nominal, lrlc less"
for c in $LAYCELLS; do
    run "rc_corners_ordered_$c" bash -c "
        for rc in lrlc nom hrhc; do f=runs/$c/rcx_\$rc/rcx_totals.txt; [ -f \$f ] || { echo \"no \$f\"; exit 1; }; echo \"\$rc \$(tr '\n' ' ' < \$f)\"; done > '$T/rc_$c.txt'; cat '$T/rc_$c.txt'
        awk '{ r[NR]=\$3; c[NR]=\$5 } END { ok = (r[1] < r[2] && r[2] < r[3] && c[1] < c[2] && c[2] < c[3]); if (!ok) print \"not ordered lrlc < nom < hrhc\"; exit !ok }' '$T/rc_$c.txt'"
done

echo "== rcx gate: each net's capacitance as the capacitance-only extraction counts it, in each RC corner"
# plant_c SRC DST NET MODE ARG: a copy of R+C netlist SRC with net NET's capacitance changed:
# keep N (its first N capacitors kept, the others removed), pct P (its total, counted as the
# gate counts it, moved by P %: more through one added capacitor to VSS, less by scaling its
# capacitors to VSS), ghost (a capacitor on a net the extraction does not have)
plant_c() {
    awk -v net="$3" -v mode="$4" -v arg="${5:-0}" '
        function root(n) { sub(/\..*/, "", n); return n }
        function val(s,  u) { u = substr(s, length(s)); if (u == "f") return substr(s, 1, length(s) - 1) * 1e-15
            if (u == "p") return substr(s, 1, length(s) - 1) * 1e-12; return s + 0 }
        function on(a, b) { return root(a) == net || root(b) == net }
        function gnd(a, b) { return (root(a) == net && b == "VSS") || (root(b) == net && a == "VSS") }
        NR == FNR { if (/^C/ && on($2, $3)) { tot += val($4); if (gnd($2, $3)) g += val($4) } next }
        /^C/ && on($2, $3) {
            n++
            if (mode == "keep" && n > arg) next
            if (mode == "pct" && arg < 0 && gnd($2, $3)) { $4 = sprintf("%.9gf", val($4) * (1 + arg / 100 * tot / g) * 1e15) }
        }
        /^\.ends/ && !done { done = 1
            if (mode == "pct" && arg > 0) printf "Cplant %s VSS %.9gf\n", net, tot * arg / 100 * 1e15
            if (mode == "ghost") print "Cplant ghost VSS 0.01f" }
        { print }
        END { if (!tot || (mode == "pct" && arg < 0 && tot * -arg / 100 > g)) { print "plant_c: net " net " has too little capacitance for " mode " " arg > "/dev/stderr"; exit 1 } }' "$1" "$1" > "$2"
}
# the signal nets of a cell's capacitance-only netlist of RC corner RC, most capacitance first
nets_by_c() {
    awk '/^C/ { v = $4; u = substr(v, length(v)); if (u == "f") v = substr(v, 1, length(v) - 1) * 1
            else if (u == "p") v = substr(v, 1, length(v) - 1) * 1000; else v = v * 1e15
            if ($2 != "VSS" && $2 != "VDD") c[$2] += v; if ($3 != "VSS" && $3 != "VDD") c[$3] += v }
         END { for (n in c) print c[n], n }' "runs/$1/rcx_$2/${1}_conly.spice" | sort -rn | awk '{ print $2 }'
}
# the comparator's runs linked into a tree with its three R+C netlists copied; in the ss corner's
# (hrhc) outp's capacitance changed by MODE ARG: that corner's gate and the sign-off must FAIL
# printing WANT while the other corners' gates pass, or (WANT = PASS) all pass
rcx_single() {    # NAME MODE ARG WANT
    local name=$1 mode=$2 arg=$3 want=$4 tree=$T/rcx_single/$1/runs/comparator rc out code
    link_runs "$tree" 'rcx_*'
    for rc in nom hrhc lrlc; do
        mkdir -p "$tree/rcx_$rc" && cp runs/comparator/rcx_$rc/{comparator.ext,comparator_conly.spice,comparator_rcx.spice} "$tree/rcx_$rc/" || return 1
    done
    plant_c runs/comparator/rcx_hrhc/comparator_rcx.spice "$tree/rcx_hrhc/comparator_rcx.spice" outp "$mode" "$arg" || return 1
    ! cmp -s runs/comparator/rcx_hrhc/comparator_rcx.spice "$tree/rcx_hrhc/comparator_rcx.spice" || { echo "the planted netlist did not change"; return 1; }
    for rc in nom hrhc lrlc; do
        tclsh flow/rcx_gate.tcl "$tree/rcx_$rc/comparator_rcx.spice" runs/comparator/netlist/comparator.spice comparator "$tree/rcx_$rc" $rc
    done
    out=$(tclsh flow/check_spec.tcl -runs "$T/rcx_single/$name/runs" -tier ci -block comparator -gates); code=$?
    sed -n '/^| cell | gate |/,$p' <<< "$out"
    if [ "$want" = PASS ]; then
        [ $code -eq 0 ] || { echo "expected the sign-off to pass"; return 1; }
        return 0
    fi
    [ $code -eq 1 ] || { echo "expected the sign-off to fail (exit 1, got $code)"; return 1; }
    grep -qE "^\| comparator \| rcx_hrhc \| FAIL \| .*$want" <<< "$out" || { echo "expected rcx_hrhc FAIL: $want"; return 1; }
    [ "$(grep -c '| FAIL |' <<< "$out")" -eq 1 ] || { echo "expected the hrhc gate alone to fail, every other gate and line passing"; return 1; }
}
run rcx_gate_one_corner_missing_net_c rcx_single missing_net_c keep 0 'no capacitance on outp'
run rcx_gate_one_corner_one_cap_left rcx_single one_cap_left keep 1 'capacitance per net: .*net outp: [0-9.]+ fF in the R\+C netlist'
run rcx_gate_one_corner_net_c_above rcx_single net_c_above pct 1.1 'capacitance per net: net outp: .*\(\+1\.10 %, limit 1 %\)'
run rcx_gate_one_corner_net_c_above_twin rcx_single net_c_above_twin pct 0.9 PASS
run rcx_gate_one_corner_net_c_below rcx_single net_c_below pct -1.1 'capacitance per net: net outp: .*\(-1\.10 %, limit 1 %\)'
run rcx_gate_one_corner_net_c_below_twin rcx_single net_c_below_twin pct -0.9 PASS
# the gate on a copy of a cell's nominal R+C netlist (CASE folder) with the plants given, its
# capacitance-only netlist beside it unchanged (CONLY -), removed (rm) or edited by sed CONLY
rcx_cap_case() {    # CELL CASE CONLY [NET MODE ARG]...: the gate's output, its exit status passed on
    local c=$1 d=$T/rcx_cap/$1/$2 conly=$3; shift 3
    mkdir -p "$d" && cp runs/$c/rcx_nom/{$c.ext,${c}_conly.spice,${c}_rcx.spice} "$d/" || return 2
    case $conly in
    -) ;;
    rm) rm "$d/${c}_conly.spice" ;;
    *) sed -i "$conly" "$d/${c}_conly.spice" && ! cmp -s "$d/${c}_conly.spice" runs/$c/rcx_nom/${c}_conly.spice || { echo "the edit '$conly' changed nothing"; return 2; } ;;
    esac
    while [ $# -ge 3 ]; do
        plant_c "$d/${c}_rcx.spice" "$d/planted.spice" "$1" "$2" "$3" && mv "$d/planted.spice" "$d/${c}_rcx.spice" || return 2
        shift 3
    done
    tclsh flow/rcx_gate.tcl "$d/${c}_rcx.spice" "runs/$c/netlist/$c.spice" "$c" "$d" nom
}
for c in $LAYCELLS; do
    read -r A B < <(nets_by_c $c nom | head -2 | sort | tr '\n' ' ')
    [ -n "${B:-}" ] || { run "rcx_cap_nets_$c" bash -c "echo 'no two signal nets with capacitance in runs/$c/rcx_nom/${c}_conly.spice'; exit 1"; continue; }
    # the largest deviation the gate reports, on unequal plants in both orders (a signed maximum,
    # a minimum, the first or the last net would name the wrong one in one of them)
    run "rcx_cap_largest_off_${c}_second" expect_pass "PASS .*largest off: $B -0\.800 %" rcx_cap_case $c order1 - $A pct 0.5 $B pct -0.8
    run "rcx_cap_largest_off_${c}_first" expect_pass "PASS .*largest off: $A \+0\.800 %" rcx_cap_case $c order2 - $A pct 0.8 $B pct -0.5
    run "rcx_cap_unchanged_$c" expect_pass "rcx_nom $c: PASS .*each net's C within 1 % of the capacitance-only extraction" rcx_cap_case $c unchanged -
    run "rcx_cap_extra_net_$c" expect_fail 1 "capacitance per net: net ghost: 0\.010 fF in the R\+C netlist, not in the capacitance-only one" rcx_cap_case $c ghost - $A ghost 0
    # the capacitance-only netlist missing, garbled, cut short or without a capacitor: no verdict
    run "rcx_cap_conly_missing_$c" expect_fail 1 "no capacitance-only netlist .*capacitance per net not checked" rcx_cap_case $c missing rm
    for kind in garbled cut nocap; do
        case $kind in
        garbled) edit='0,/^C/s/^\(C[^ ]* [^ ]* [^ ]*\) .*/\1 x1f/'; code=2; pat="capacitor value 'x1f' is not a number" ;;
        cut)     edit='/^\.subckt/,$d'; code=2; pat="no '\.subckt $c'" ;;
        nocap)   edit='/^C/d'; code=1; pat="holds no capacitor \(capacitance per net not checked\)" ;;
        esac
        run "rcx_cap_conly_${kind}_$c" expect_fail $code "$pat" rcx_cap_case $c $kind "$edit"
    done
done
# the R+C step stops, writing no netlist, when extresist's sub-node capacitance is not the net's
# coupling it undoes: a copy of the flow's Magic scripts patched after extresist (a deliberate
# test bug: one sub-node's capacitance doubled; the .res.ext removed), and the unpatched copy
rcx_step_case() {    # CELL NAME [TCL]: the patched copy's R+C step on the cell's layout
    local c=$1 d=$T/rcx_step/$1/$2
    mkdir -p "$d/flow" && cp flow/magic.sh flow/kit.sh flow/magic_steps.tcl "$d/flow/" || return 2
    if [ -n "${3:-}" ]; then
        printf '%s\n' "$3" > "$d/patch.tcl"
        sed -i "/^    extresist all\$/r $d/patch.tcl" "$d/flow/magic_steps.tcl"
        grep -q "deliberate test bug" "$d/flow/magic_steps.tcl" || { echo "the patch did not apply"; return 2; }
    fi
    bash "$d/flow/magic.sh" rcx MAG=runs/$c/layout/$c.mag OUTDIR="$d/rcx" RC=nom || return 1
    [ -s "$d/rcx/${c}_rcx.spice" ] || { echo "no netlist written"; return 1; }
    tclsh flow/rcx_gate.tcl "$d/rcx/${c}_rcx.spice" "runs/$c/netlist/$c.spice" "$c" "$d/rcx" nom
}
for c in $LAYCELLS; do
    bg_start "rcx_step_twin_$c" expect_pass "rcx_nom $c: PASS" rcx_step_case $c twin
    bg_start "rcx_step_subnode_c_changed_$c" expect_fail 1 "magic \(rcx\): R\+C capacitance: net [^ ]+: extresist gave its sub-nodes [0-9.]+ aF, its coupling is [0-9.]+ aF" rcx_step_case $c doubled \
        '    # deliberate test bug: the first sub-node capacitance doubled
    set fh [open [file join $outdir $top.res.ext]]; set lines [split [read $fh] \n]; close $fh
    set i [lsearch -regexp $lines {^rnode "[^"]+" \S+ [0-9.]*[1-9]}]
    regexp {^(rnode "[^"]+" \S+ )(\S+)(.*)$} [lindex $lines $i] -> a c b
    lset lines $i "$a[expr {2 * $c}]$b"
    set fh [open [file join $outdir $top.res.ext] w]; puts -nonewline $fh [join $lines \n]; close $fh'
    bg_start "rcx_step_res_ext_missing_$c" expect_fail 1 "magic \(rcx\): R\+C capacitance: no .*/$c\.res\.ext" rcx_step_case $c nores \
        '    file delete [file join $outdir $top.res.ext] ;# deliberate test bug: extresist output removed'
done
# the case filed beside the specification: per signal net, the R+C netlist of RC corner nom against
# Magic's capacitance-only extraction run apart, within 10 %
bg_start rcx_capsum_case bash ../shared/cases/c-rcx-capsum/run.sh

echo "== committed views and datasheets"
# the .mag files under cells/<cell>/mag are the generated layout, not a hand-edited copy
for c in $LAYCELLS; do
    run "views_current_$c" bash -c "
        cd cells/$c/mag && for f in *.mag; do
            cmp -s <(grep -v '^timestamp' \$f) <(grep -v '^timestamp' '$ROOT/runs/$c/layout/'\$f) || { echo \"stale view: cells/$c/mag/\$f (run make CELL=$c views)\"; exit 1; }
        done
        [ \$(ls | wc -l) -eq \$(ls '$ROOT/runs/$c/layout/'*.mag | wc -l) ] || { echo 'view count differs'; exit 1; }"
done
# the datasheet's figures are the full sign-off's (its report, which the tests above hold to the
# current inputs and to this run's figures), each within 1 %; a changed figure must be caught
for c in $CELLS; do
    run "datasheet_current_$c" tclsh flow/datasheet.tcl check $c
done
# a drawn cell's datasheet lists its pins in the order of its schematic's subckt line (the order
# every instance connects by): datasheet_pins_case KIND CELL checks a copy of the project's
# sources whose datasheet's pin table is changed as KIND names (the first two pins traded, the
# section's heading renamed) or whose schematic netlist is gone
datasheet_pins_case() {
    local kind=$1 c=$2 d=$T/datasheet_pins/$2/$1 ds a b
    rm -rf "$d"; mkdir -p "$d/runs/$c"
    cp -r flow spec reference cells "$d/"; cp -r "runs/$c/netlist" "$d/runs/$c/"
    ds=$d/${FOLDER[$c]}/datasheet.md
    { read -r a; read -r b; } < <(subckt_ports "$c" "runs/$c/netlist/$c.spice")
    case $kind in
    twin) ;;
    first_two) awk -v a="$a" -v b="$b" '/^## /{ s = ($0 == "## Pins (subckt order)") }
        s && /^\| *[A-Za-z]/ { n = split($0, f, "|"); k = split(f[2], w, /[ ,]+/); p = ""
            for (i = 1; i <= k; i++) if (w[i] != "") p = p (p == "" ? "" : ", ") (w[i] == a ? b : w[i] == b ? a : w[i])
            $0 = f[1] "| " p " "; for (i = 3; i <= n; i++) $0 = $0 "|" f[i] } { print }' "${FOLDER[$c]}/datasheet.md" > "$ds" ;;
    heading) sed 's/^## Pins (subckt order)$/## Pins/' "${FOLDER[$c]}/datasheet.md" > "$ds" ;;
    no_netlist) rm -f "$d/runs/$c/netlist/$c.spice" ;;
    *) echo "datasheet_pins_case: unknown kind $kind"; return 1 ;;
    esac
    [ $kind = twin ] || [ $kind = no_netlist ] || ! cmp -s "$ds" "${FOLDER[$c]}/datasheet.md" || { echo "datasheet_pins_case: $kind changed nothing"; return 1; }
    tclsh "$d/flow/datasheet.tcl" check "$c"
}
for c in $CELLS; do
    [ -f "${FOLDER[$c]}/xschem/$c.sch" ] || continue
    run "datasheet_pins_${c}_twin" expect_pass "^datasheet $c: current" datasheet_pins_case twin "$c"
    run "datasheet_pins_${c}_first_two" expect_fail 1 "pins \(the datasheet's own text\): '([^ ]+) ([^ ]+) .*' under '## Pins \(subckt order\)', '\2 \1 .*' in the subckt line" datasheet_pins_case first_two "$c"
    run "datasheet_pins_${c}_heading" expect_fail 1 "no section '## Pins \(subckt order\)'" datasheet_pins_case heading "$c"
    run "datasheet_pins_${c}_no_netlist" expect_fail 2 "datasheet: error: no netlist .*/runs/$c/netlist/$c.spice" datasheet_pins_case no_netlist "$c"
done
run datasheet_rejects_stale_figure expect_fail 1 'spec comp.tres tt sch: [0-9.]+ in the datasheet, 1[0-9.]+ now' bash -c "
    sed 's/^| comp.tres | tt | sch | \([0-9.]*\) ns |/| comp.tres | tt | sch | 1\1 ns |/' spec/signoff.md > '$T/stale_report.md' &&
    grep -q '^| comp.tres | tt | sch | 1[0-9.]* ns |' '$T/stale_report.md' &&
    tclsh flow/datasheet.tcl check comparator '$T/stale_report.md'"
# the floor of a zero-by-design row (comp.kickvth: 0.1 mV) must not hide a real change
run datasheet_rejects_stale_floor_row expect_fail 1 'comp.kickvth tt rcx: 0(\.0[0-9]*)? in the datasheet, 0.2 now' bash -c "
    sed 's/^| comp.kickvth | tt | rcx | [0-9.]* mV |/| comp.kickvth | tt | rcx | 0.2 mV |/' spec/signoff.md > '$T/stale_floor_report.md' &&
    grep -q '^| comp.kickvth | tt | rcx | 0.2 mV |' '$T/stale_floor_report.md' &&
    tclsh flow/datasheet.tcl check comparator '$T/stale_floor_report.md'"


echo "== the full sign-off's report (spec/signoff.md): current, and its figures are this run's"
# the report's digest matches the current inputs, every figure CI measured is the report's
run signoff_report_current tclsh flow/signoff_report.tcl check
grep -E '^(digest|signoff_report):' "$T/signoff_report_current.log" | sed 's/^/      /'
# planted: a report written before an input changed (one input's md5 in it differs), a report
# lacking an input added since, one figure changed just past the same deck's last digit (1e-5 of
# the value) above and below with its twins just inside, a figure of another deck (an R+C run)
# just past and just inside its row's cross-check tolerance, and a figure the report lacks
REP=$T/report; mkdir -p "$REP"
# report_plant NAME SED: a copy of the report changed by SED; the change must apply
report_plant() { sed "$2" spec/signoff.md > "$REP/$1.md"; ! cmp -s spec/signoff.md "$REP/$1.md" || { echo "the planted change did not apply"; return 3; }; }
run signoff_report_catches_stale_input expect_fail 1 'STALE cells/comparator/bench/tb_comparator_idd.spice: changed since the report' bash -c "
    $(declare -f report_plant); REP='$REP'; report_plant stale 's/^| cells\/comparator\/bench\/tb_comparator_idd.spice | [0-9a-f]* |/| cells\/comparator\/bench\/tb_comparator_idd.spice | 00000000000000000000000000000000 |/' &&
    tclsh flow/signoff_report.tcl check -report '$REP/stale.md'"
run signoff_report_catches_added_input expect_fail 1 'STALE flow/sim.sh: added since the report' bash -c "
    $(declare -f report_plant); REP='$REP'; report_plant added '/^| flow\/sim.sh | [0-9a-f]* |/d' &&
    tclsh flow/signoff_report.tcl check -report '$REP/added.md'"
# one figure of a same-deck run (comp.tres tt sch: the schematic netlist is the same deck on every
# host) scaled by FACTOR in a copy of the report
report_scaled() {    # NAME BENCH ROW CORNER VIEW FORM FACTOR ?NEWDECK?
    awk -F' [|] ' -v b="$2" -v r="$3" -v c="$4" -v v="$5" -v f="$6" -v k="$7" -v nd="${8:-}" 'BEGIN { OFS = " | " }
        $2 == b && $3 == r && $4 == c && $5 == v && $6 == f { $8 = sprintf("%.9g", $8 * k); if (nd != "") $9 = nd; n++ } { print }
        END { if (n != 1) { print "planted " n " lines, not 1" > "/dev/stderr"; exit 3 } }' spec/signoff.md > "$REP/$1.md"
}
# report_scaled_check NAME BENCH ROW CORNER VIEW FORM FACTOR ?NEWDECK?: the report check on that copy
report_scaled_check() { report_scaled "$@" && tclsh flow/signoff_report.tcl check -report "$REP/$1.md"; }
for s in "up 1.00002 FAIL" "up_twin 1.000005 PASS" "down 0.99998 FAIL" "down_twin 0.999995 PASS"; do
    set -- $s
    want=(expect_pass 'signoff_report: PASS')
    [ "$3" = PASS ] || want=(expect_fail 1 'comp.tres tt sch full: CI [0-9.e+-]+, report [0-9.e+-]+ \(the same deck, allowed last digit\)')
    run "signoff_report_same_deck_$1" "${want[@]}" report_scaled_check same_$1 tb_comparator_tres comp.tres tt sch full $2
done
# another deck: comp.idd tt rcx with the report's deck digest changed (as a netlist extracted apart
# would give): its figure 2.1 % off fails the row's 2 % cross-check tolerance, 1.9 % off passes
for s in "past 1.021 FAIL" "twin 1.019 PASS" "past_down 0.979 FAIL" "twin_down 0.981 PASS"; do
    set -- $s
    want=(expect_pass 'signoff_report: PASS')
    [ "$3" = PASS ] || want=(expect_fail 1 'comp.idd tt rcx full: CI [0-9.e+-]+, report [0-9.e+-]+ \(another deck, allowed xc 2 %\)')
    run "signoff_report_other_deck_$1" "${want[@]}" report_scaled_check other_$1 tb_comparator_idd comp.idd tt rcx full $2 0000
done
# a short form's figure (comp.offset tt sch, 10 samples) 20 % off, beyond the row's 10 % cross-check
# tolerance as well as the last digit: CI's short runs are held to the report too
run signoff_report_catches_short_figure expect_fail 1 'comp.offset tt sch short: CI' report_scaled_check short tb_comparator_offset comp.offset tt sch short 1.2
run signoff_report_catches_missing_figure expect_fail 1 'tb_comparator_kick comp.kick ff rcx full: not in the report' bash -c "
    $(declare -f report_plant); REP='$REP'; report_plant missing '/^| comparator | tb_comparator_kick | comp.kick | ff | rcx | full |/d' &&
    tclsh flow/signoff_report.tcl check -report '$REP/missing.md'"
# the report's figure for a run CI made, and CI's figure gone (a run that printed nothing)
run signoff_report_catches_unmeasured expect_fail 1 'tb_comparator_lost comp.lost ss sch full: in the report, not measured now' bash -c "
    mkdir -p '$REP/runs' && for d in runs/*/; do ln -sfn \"\$PWD/\$d\" '$REP/runs/'; done &&
    rm '$REP/runs/comparator' && mkdir -p '$REP/runs/comparator' && for d in runs/comparator/*; do ln -s \"\$PWD/\$d\" '$REP/runs/comparator/'; done &&
    rm '$REP/runs/comparator/tb_comparator_lost-ss-sch' && cp -r runs/comparator/tb_comparator_lost-ss-sch '$REP/runs/comparator/' &&
    sed -i '/^comp.lost /d' '$REP/runs/comparator/tb_comparator_lost-ss-sch/results.txt' &&
    tclsh flow/signoff_report.tcl check -runs '$REP/runs'"
echo "== the sign-off verdict counts only the cells' own runs (planted faults above stay out)"
run signoff_verdict_after_faults tclsh flow/check_spec.tcl -tier ci -gates

echo "== the repository: languages, devices, one cell per file, test inputs, no generated files"
# only the field's languages: Tcl, bash, SPICE and ngspice control scripts, xschem, Magic, make,
# markdown, and unified diffs (the planted faults' patches, tests/cases/*.patch); a file without
# one of their suffixes must be a bash or Tcl script
languages_only() {
    local f bad="" n=0
    while read -r f; do
        n=$((n+1))
        case $f in
            *.tcl|*.sh|*.spice|*.inc|*.sch|*.sym|*.mag|*.md|*.mk|tests/cases/*.patch|Makefile|.gitignore) ;;
            *) head -1 "$f" | grep -qE '^#!/usr/bin/env (bash|tclsh)$' || bad="$bad $f" ;;
        esac
    done < <(git ls-files)
    [ -z "$bad" ] || { echo "files in another language:$bad"; return 1; }
    echo "$n tracked files, each Tcl, bash, SPICE/ngspice, xschem, Magic, make or markdown"
}
run languages_only languages_only
# a signed-off cell holds only the specification's devices and no ideal element: its schematic
# netlist has kit instances (X) alone, each of nfet_01v8, pfet_01v8, cap_mim_m3_1, res_xhigh_po,
# pnp_05v5; its R+C netlists add only parasitic R and C to those devices
devices_ok() {    # FILE...: the netlists to hold to that
    local f models bad allowed n=0
    for f in "$@"; do
        [ -f "$f" ] || { echo "no $f"; return 1; }
        models=$(grep -oE 'sky130_fd_pr__[A-Za-z0-9_]+' "$f" | sort -u)
        [ -n "$models" ] || { echo "$f: no kit device"; return 1; }
        bad=$(grep -vE '^sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_xhigh_po(_[0-9p]+)?|pnp_05v5(_W[0-9p]+L[0-9p]+)?)$' <<< "$models" || true)
        [ -z "$bad" ] || { echo "$f: devices outside the specification's list: $bad"; return 1; }
        # only kit instances (X) inside the cell, plus the parasitic R and C of an extraction:
        # any other card (a B/E/G/F/H source, a switch, an XSPICE A, a plain M, R, C, V ...) fails
        case $f in *_rcx.spice) allowed='^([XRC]|\+|\*|\.|$)' ;; *) allowed='^(X|\+|\*|\.|$)' ;; esac
        if sed -n '/^\.subckt/,/^\.ends/p' "$f" | grep -viE "$allowed"; then echo "$f: a card other than a kit device in a signed-off cell"; return 1; fi
        echo "$f: $(echo $models)"; n=$((n+1))
    done
    [ $n -gt 0 ] || { echo "no netlist checked"; return 1; }
}
devices_allowed() {
    local c files=()
    for c in $LAYCELLS; do files+=(runs/$c/netlist/$c.spice runs/$c/rcx_*/${c}_rcx.spice); done
    devices_ok "${files[@]}"
}
run devices_allowed devices_allowed
# planted: an ideal source inside the comparator's schematic netlist, and a device the
# specification does not name (a 5 V nfet); each must fail
mkdir -p "$T/devices"
run devices_allowed_catches_ideal_source expect_fail 1 'a card other than a kit device' bash -c "
    sed '/^\\.ends/i B1 outp 0 V=0' runs/comparator/netlist/comparator.spice > '$T/devices/ideal.spice' && grep -q '^B1 outp' '$T/devices/ideal.spice' &&
    $(declare -f devices_ok); devices_ok '$T/devices/ideal.spice'"
run devices_allowed_catches_other_device expect_fail 1 'devices outside the specification.s list: sky130_fd_pr__nfet_g5v0d10v5' bash -c "
    sed '0,/sky130_fd_pr__nfet_01v8 /s//sky130_fd_pr__nfet_g5v0d10v5 /' runs/comparator/netlist/comparator.spice > '$T/devices/other.spice' && grep -q g5v0d10v5 '$T/devices/other.spice' &&
    $(declare -f devices_ok); devices_ok '$T/devices/other.spice'"
# one cell per file: a cell folder has one schematic, one symbol and one layout script, named
# after it; each model file of a behavioural block holds one subcircuit
one_cell_per_file() {
    local c d f n
    for c in $LAYCELLS; do
        d=${FOLDER[$c]}
        [ "$(ls $d/xschem/*.sch)" = "$d/xschem/$c.sch" ] && [ "$(ls $d/xschem/*.sym)" = "$d/xschem/$c.sym" ] || { echo "$d/xschem: not one schematic and one symbol named $c"; return 1; }
        [ "$(ls $d/layout)" = "$c.tcl" ] || { echo "$d/layout: not one layout script $c.tcl"; return 1; }
        echo "$d: one schematic, one symbol, one layout script"
    done
    for c in $CELLS; do
        [ "${FOLDER[$c]}" != "cells/$c" ] || continue
        for f in ${FOLDER[$c]}/*.spice; do
            n=$(grep -ciE '^\.subckt ' "$f"); [ "$n" -eq 1 ] || { echo "$f: $n subcircuits"; return 1; }
            echo "$f: one subcircuit"
        done
    done
}
run one_cell_per_file one_cell_per_file
# inputs the project writes for tests live in tests/cases/, files taken from elsewhere in
# tests/fixtures/; nothing else under tests/ but the test scripts
test_inputs_in_place() {
    local bad; bad=$(git ls-files tests | grep -vE '^tests/(run_tests\.sh|limit_edges\.tcl|plant_fault\.sh|worst_items\.tcl|cases/.+|fixtures/.+)$' || true)
    [ -z "$bad" ] || { echo "test inputs outside tests/cases and tests/fixtures: $bad"; return 1; }
    echo "$(git ls-files tests/cases | wc -l) project-written inputs in tests/cases, $(git ls-files tests/fixtures | wc -l) taken ones in tests/fixtures"
}
run test_inputs_in_place test_inputs_in_place
no_generated_files_committed() {
    local bad; bad=$(git ls-files | grep -E '(\.(gds|gds2|oas|raw|ext|spef|def|log|sim|nodes|lyrdb)$|^runs/)' || true)
    [ -z "$bad" ] || { echo "generated files committed: $bad"; return 1; }
    echo "no GDS, waveform, extraction output, log or run folder is tracked"
}
run no_generated_files_committed no_generated_files_committed
# the Blocks table names no memory; when one appears, the specification's write-and-read pattern
# test becomes due and this test fails until spec/coverage.md gives that item its proof
no_memory_block() {
    local blocks; blocks=$(md spec/spec_table.md "| block |" 4) || return 1
    if grep -iE 'memory|sram|[^a-z]ram[^a-z]|register file|bit ?cell' <<< "$blocks"; then echo "a memory block: its pattern test is due"; return 1; fi
    echo "no memory among the blocks: $(cut -f1 <<< "$blocks" | tr '\n' ' ')"
}
run no_memory_block no_memory_block
# the reference documents were copied into shared/ with a one-page index naming each of them
document_index_complete() {
    local idx=../shared/seeds/INDEX.md f b n=0
    [ -f $idx ] || { echo "no $idx"; return 1; }
    for f in ../shared/seeds/*; do
        b=$(basename "$f"); [ "$b" = INDEX.md ] && continue
        grep -qF "| $b |" $idx || { echo "$b is not in $idx"; return 1; }
        n=$((n+1))
    done
    [ $n -gt 0 ] || { echo "no document beside $idx"; return 1; }
    echo "$n documents, each in $idx"
}
run document_index_complete document_index_complete
# the Debian packages .ci/run installs (its PKGS line)
PK=$(sed -n 's/^PKGS="\(.*\)"$/\1/p' .ci/run)
# the tools the specification names are the ones on the machine, at its versions (Magic 8.3,
# ngspice 45), and the README names them and every package .ci/run installs (where one were not
# served, the README would say which stands in for it)
readme_names_tools() {
    local p readme v; readme=$(tr '\n' ' ' < README.md)
    for p in 'xschem' 'Magic 8\.3' 'netgen' 'ngspice 45' 'tclsh'; do grep -qE "$p" <<< "$readme" || { echo "README does not name $p"; return 1; }; done
    v=$(magic --version 2>&1 | head -1); [[ $v == 8.3.* ]] || { echo "magic is '$v', not 8.3 as the specification names"; return 1; }
    v=$(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1); [ "$v" = ngspice-45 ] || { echo "ngspice is '$v', not 45 as the specification names"; return 1; }
    for p in xschem netgen tclsh; do command -v $p > /dev/null || { echo "$p is not on this machine"; return 1; }; done
    [ -n "$PK" ] || { echo "no PKGS line in .ci/run"; return 1; }
    for p in $PK; do grep -qE "(\`| )$p( |\`)" <<< "$readme" || { echo "README does not name the package $p that .ci/run installs"; return 1; }; done
    echo "the specification's tools are here (Magic $(magic --version 2>&1 | head -1), ngspice 45) and named in the README, with every package .ci/run installs: $PK"
}
run readme_names_tools readme_names_tools
# CI runs exactly the README's test command on every landing
ci_runs_make_test() {
    [ "$(grep -vE '^\s*(#|$)' .ci/run | tail -1)" = "make test" ] || { echo ".ci/run does not end by running make test"; return 1; }
    grep -qE '^ +make test ' README.md || { echo "the README gives no make test command"; return 1; }
    echo ".ci/run ends with make test, the README's test command"
}
run ci_runs_make_test ci_runs_make_test
# A failed install stops CI before the tests: .ci/run run with stand-ins first on PATH, an apt-get
# (and a dpkg-query where the case needs one) and a make that records its call and does nothing.
# Args: apt-get's body, dpkg-query's body ('' for the machine's), the expected exit (0 or nz),
# then patterns the output must match, each on some line.
ci_install_case() {
    local apt=$1 dpkg=$2 code=$3 d out rc p; shift 3
    d=$(mktemp -d "$T/ci_install.XXXXXX"); mkdir -p "$d/bin" "$d/home"
    printf '#!/bin/sh\n%s\n' "$apt" > "$d/bin/apt-get"
    [ -z "$dpkg" ] || printf '#!/bin/sh\n%s\n' "$dpkg" > "$d/bin/dpkg-query"
    printf '#!/bin/sh\necho "$*" >> "%s/make_called"\n' "$d" > "$d/bin/make"
    chmod +x "$d"/bin/*
    out=$(PATH="$d/bin:$PATH" HOME="$d/home" CI=true bash .ci/run 2>&1 < /dev/null); rc=$?
    echo "$out"; echo "exit $rc"
    if [ "$code" = 0 ]; then
        [ $rc -eq 0 ] || { echo "expected exit 0"; return 1; }
        [ "$(cat "$d/make_called" 2> /dev/null)" = test ] || { echo "expected the tests to start with 'make test'; make was called with: '$(cat "$d/make_called" 2> /dev/null)'"; return 1; }
    else
        [ $rc -ne 0 ] || { echo "expected a non-zero exit"; return 1; }
        [ ! -f "$d/make_called" ] || { echo "the tests were started after a failed install (make $(cat "$d/make_called"))"; return 1; }
    fi
    for p in "$@"; do grep -qE -- "$p" <<< "$out" || { echo "expected output matching: $p"; return 1; }; done
}
# dpkg-query stand-ins: gawk unknown to dpkg; git removed with its configuration left ("rc");
# dpkg-query itself broken (so nothing can be shown installed)
DPKG_NO_GAWK='[ "$3" = gawk ] && { echo "dpkg-query: no packages found matching gawk" >&2; exit 1; }; printf "ii "'
DPKG_GIT_RC='[ "$3" = git ] && { printf "rc "; exit 0; }; printf "ii "'
run ci_install_twin ci_install_case 'echo "apt stand-in: $*"; exit 0' '' 0 '^ci: HOME='
run ci_install_update_fails ci_install_case '[ "$1" = update ] && { echo "E: The repository is not signed." >&2; exit 100; }; exit 0' '' nz \
    "^ci: FAIL: 'apt-get update -q' exited 100; CI stops before the tests" '^    E: The repository is not signed\.$'
run ci_install_install_fails ci_install_case '[ "$1" = install ] && { echo "E: Unable to locate package gawk" >&2; exit 100; }; exit 0' "$DPKG_NO_GAWK" nz \
    "^ci: FAIL: 'apt-get install -y -q --no-install-recommends $PK' exited 100; CI stops" '^    E: Unable to locate package gawk$' '^ci: not installed: gawk$'
run ci_install_exit_one ci_install_case '[ "$1" = install ] && { echo "E: dpkg was interrupted" >&2; exit 1; }; exit 0' '' nz \
    "^ci: FAIL: 'apt-get install -y -q --no-install-recommends $PK' exited 1; CI stops" '^    E: dpkg was interrupted$' "^ci: dpkg lists all of $PK as installed, but the step did not complete$"
run ci_install_zero_error_line ci_install_case '[ "$1" = install ] && echo "E: Sub-process /usr/bin/dpkg returned an error code (1)"; exit 0' '' nz \
    "^ci: FAIL: 'apt-get install -y -q --no-install-recommends $PK' exited 0 but printed an error; CI stops" '^    E: Sub-process /usr/bin/dpkg returned an error code \(1\)$'
run ci_install_warning_twin ci_install_case '[ "$1" = update ] && echo "W: Some index files failed to download. They have been ignored, or old ones used instead."; exit 0' '' 0 '^ci: HOME='
run ci_install_no_apt ci_install_case 'echo "apt-get: not found" >&2; exit 127' '' nz "^ci: FAIL: 'apt-get update -q' exited 127; CI stops"
run ci_install_zero_not_listed ci_install_case 'exit 0' "$DPKG_GIT_RC" nz \
    '^ci: FAIL: apt-get install exited 0 but dpkg does not list as installed: git; CI stops before the tests$'
run ci_install_zero_no_dpkg ci_install_case 'exit 0' 'echo "dpkg-query: broken" >&2; exit 2' nz \
    "^ci: FAIL: apt-get install exited 0 but dpkg does not list as installed: $PK; CI stops before the tests$"
# the case filed beside the specification (shared/cases/c-ci-aptfail): apt-get exits 100, and the
# CI entry must stop non-zero without calling make
run ci_aptfail_case bash ../shared/cases/c-ci-aptfail/run.sh
# no copy of a kit's macros, standard cells, pads or bitcells: the only kit cells in the project's
# layouts and netlists are sky130_fd_pr devices that Magic's generator draws
no_kit_macros_copied() {
    local bad; bad=$(git grep -lE 'sky130_(fd_sc_|fd_io|sram|fd_bd|ef_)' -- cells reference tests/cases 2>/dev/null || true)
    [ -z "$bad" ] || { echo "kit macros or cells named in: $bad"; return 1; }
    bad=$(git ls-files 'cells/*/mag/*.mag' | xargs -r grep -h '^use ' | awk '{ print $2 }' | sort -u | grep -vE '^sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_xhigh_po|pnp_05v5)' || true)
    own=$(git ls-files 'cells/*/mag/*.mag' | xargs -n1 basename | sed 's/\.mag$//')
    bad=$(grep -vxF -f <(echo "$own") <<< "$bad" || true)
    [ -z "$bad" ] || { echo "layouts place cells that are neither the project's nor generated devices: $bad"; return 1; }
    echo "no kit macro, standard cell, pad or bitcell in cells/, reference/ or tests/cases/"
}
run no_kit_macros_copied no_kit_macros_copied
# the corners of the CI paragraph: every row of a cell is measured at typical and two extreme
# corners (tt, ss, ff), but those the specification itself gives another form: the Monte Carlo
# rows (a short fixed-seed Monte Carlo, at tt: comp.offset, mod.fs_spur) and a layout measurement
# (mod.area, one line); a planted row with ff dropped must fail
corners_ok() {    # SPEC
    local blocks rows id block corners bad="" n=0
    blocks=$(md "$1" "| block |" 4 | awk -F'\t' '$2 == "cell" { print $1 }') || return 1
    while IFS=$'\t' read -r id block _ _ _ _ _ _ corners _; do
        grep -qxF "$block" <<< "$blocks" || continue
        # Monte Carlo rows run at tt (the specification: "a short fixed-seed Monte Carlo") and a
        # layout's area is one figure: neither has a process corner to sweep
        case $id in comp.offset|opamp.offset|pathnet.cap_match|mod.fs_spur|*.area) continue ;; esac
        for c in tt ss ff; do [[ " $corners " == *" $c "* ]] || bad="$bad $id($c)"; done
        n=$((n+1))
    done < <(md "$1" "| id |" 12)
    [ -z "$bad" ] || { echo "rows without a typical or extreme corner:$bad"; return 1; }
    echo "$n rows of cells each at tt, ss and ff"
}
run corners_tt_and_extremes corners_ok spec/spec_table.md
run corners_catch_dropped_ff expect_fail 1 'rows without a typical or extreme corner: comp.kick\(ff\)' bash -c "
    sed '/^| comp.kick |/s/| tt ss ff | sch rcx |/| tt ss | sch rcx |/' spec/spec_table.md > '$T/corners_dropped.md' && grep -q '^| comp.kick | .*| tt ss | sch rcx |' '$T/corners_dropped.md' &&
    $(declare -f md corners_ok); corners_ok '$T/corners_dropped.md'"

# CI's tier holds typical and both extreme corners (tt, ss, ff) on the schematic and the R+C view,
# each a signoff corner with its own device section and its own RC extraction; a table whose ss
# corner was demoted to a stretch corner of tier full must fail
ci_corners_ok() {    # SPEC
    local c dev rc temp vdd role tier views rcs="" bad=""
    for c in tt ss ff; do
        read -r dev rc temp vdd role tier <<< "$(tclsh flow/check_spec.tcl -spec "$1" -corner $c)" || return 1
        views=$(md "$1" "| corner |" 9 | awk -F'\t' -v c=$c '$1 == c { print $6 }')
        [ "$dev" = $c ] && [ "$role" = signoff ] && [ "$tier" = ci ] && [ "$views" = "sch rcx" ] || bad="$bad corner $c: devices $dev, role $role, tier $tier, views $views;"
        rcs="$rcs $rc"
    done
    [ "$(tr ' ' '\n' <<< "$rcs" | grep -c .)" -eq "$(tr ' ' '\n' <<< "$rcs" | grep . | sort -u | wc -l)" ] || bad="$bad RC extractions not distinct:$rcs;"
    [ -z "$bad" ] || { echo "CI's tier:$bad"; return 1; }
    echo "CI's tier: tt, ss, ff, signoff corners on sch and rcx, RC extractions$rcs"
}
run ci_tier_typical_and_extremes ci_corners_ok spec/spec_table.md
run ci_tier_catches_demoted_ss expect_fail 1 "corner ss: devices ss, role stretch, tier full" bash -c "
    sed '/^| ss | ss | hrhc |/s/| signoff | ci |/| stretch | full |/' spec/spec_table.md > '$T/ci_demoted.md' && grep -q '^| ss | ss | hrhc | .* | stretch | full |' '$T/ci_demoted.md' &&
    $(declare -f md ci_corners_ok); ci_corners_ok '$T/ci_demoted.md'"
echo "== tests run in the background (started above, beside the sign-off's runs and the tests since)"
for name in "${BGORDER[@]}"; do bg_collect "$name"; done
# both orders of every worst value of the worst.md tables (the cases ran in the background)
while IFS= read -r first; do
    [ -n "$first" ] || continue
    run "${first}_orders" worst_orders "$T/test_results.txt" ${WORSTGRP[${WORSTFIRST[$first]}]}
done < <(printf '%s\n' "${!WORSTFIRST[@]}" | sort)
# the fault-and-twin verdict itself, on the kept runs of the first spec fault caught above: fed the
# fault's runs as its own twin, the twin's as the fault, the two swapped, a twin whose run is gone
# or whose figure is garbled, it must say "not caught" (exit 1); a twin one step past the row's
# limit must too, its passing twin one step inside (exactly at the limit) reads caught, as the
# real pair does
sv_name=""
for n in "${!SPECF[@]}"; do grep -qx "PASS $n" "$T/test_results.txt" && { [ -z "$sv_name" ] || [[ $n < $sv_name ]]; } && sv_name=$n; done
if [ -z "$sv_name" ]; then
    run spec_fault_verdict_cases bash -c "echo 'no spec fault was caught: the verdict has no runs to be tested on'; exit 1"
else
    read -r sv_row sv_c sv_v sv_out sv_unmet sv_exp <<< "${SPECF[$sv_name]}"
    [ "$sv_unmet" = - ] && sv_unmet=""
    sv_lim=$(md spec/spec_table.md "| id |" 12 | awk -F'\t' -v r="$sv_row" '$1 == r { print $6, $7 }')
    echo "-- the verdict tested on the runs of $sv_name ($sv_row $sv_c $sv_v, limit $sv_lim)"
    # sv_twin_at NAME VALUE: a copy of the twin's runs with the row's figure set to VALUE
    sv_twin_at() {
        local d=$T/spec_verdict/$1; rm -rf "$d"; mkdir -p "$d"; cp -r "$sv_out/twin/runs" "$d/"
        local r; r=$(ls -d "$d"/runs/*/*-$sv_c-$sv_v)
        sed -i "s/^$sv_row .*/$sv_row $2/" "$r/results.txt"; grep -qx "$sv_row $2" "$r/results.txt" || { echo "the planted figure did not apply"; return 3; }
        echo "$d/runs"
    }
    sv() { spec_fault_verdict "$sv_row" "$sv_c" "$sv_v" "$sv_exp" "$1" "$2" $sv_unmet; }
    run spec_fault_verdict_real_pair expect_pass '^caught: ' sv "$sv_out/runs" "$sv_out/twin/runs"
    run spec_fault_verdict_twin_is_fault expect_fail 1 "NOT CAUGHT: the unchanged design's line does not pass" sv "$sv_out/runs" "$sv_out/runs"
    run spec_fault_verdict_fault_is_twin expect_fail 1 "NOT CAUGHT: the fault's line does not read" sv "$sv_out/twin/runs" "$sv_out/twin/runs"
    run spec_fault_verdict_swapped expect_fail 1 "NOT CAUGHT: " sv "$sv_out/twin/runs" "$sv_out/runs"
    run spec_fault_verdict_twin_gone expect_fail 1 "NOT CAUGHT: the unchanged design's line does not pass" sv "$sv_out/runs" "$T/spec_verdict/no_such_runs"
    # sv_twin_case NAME VALUE: the fault's runs against a copy of the twin's with its figure at VALUE
    sv_twin_case() { local tw; tw=$(sv_twin_at "$1" "$2") || { echo "$tw"; return 3; }; sv "$sv_out/runs" "$tw"; }
    read -r sv_op sv_l <<< "$sv_lim"
    sv_past=$(awk -v l="$sv_l" -v op="$sv_op" 'BEGIN { s = (l == 0 ? 1e-6 : (l < 0 ? -l : l) * 1e-6); printf "%.9g", (op == "<=") ? l + s : l - s }')
    run spec_fault_verdict_twin_garbled expect_fail 1 "NOT CAUGHT: the unchanged design's line does not pass" sv_twin_case garbled x1x
    run spec_fault_verdict_twin_past_limit expect_fail 1 "NOT CAUGHT: the unchanged design's line does not pass" sv_twin_case past "$sv_past"
    run spec_fault_verdict_twin_at_limit expect_pass '^caught: ' sv_twin_case at "$sv_l"
fi
# every planted fault listed as not caught ran and was seen (a listed name that matches no test
# would otherwise stand in the list unchecked)
listed_misses_ran() {
    local t bad=""
    for t in "${!LISTED_MISS[@]}"; do [ -n "${SEEN_MISS[$t]:-}" ] || bad="$bad $t"; done
    [ -z "$bad" ] || { echo "listed in spec/unmet.md as planted faults not caught, but no such test ran:$bad"; return 1; }
    echo "${#LISTED_MISS[@]} listed planted faults not caught, each run: ${!LISTED_MISS[*]}"
}
run listed_misses_ran listed_misses_ran
# the specification: CI ends within 60 minutes. make test's own time so far (the sign-off and every
# test; what .ci/run does before it takes seconds) must be at most 3600 s; the check fed 3601 s must
# fail and 3599 s pass
ci_time_ok() {    # SECONDS_SO_FAR
    [ "$1" -le 3600 ] || { echo "make test has taken $1 s: CI must end within 60 minutes (3600 s)"; return 1; }
    echo "make test has taken $1 s of the 3600 s CI may take ($(nproc) cores)"
}
run ci_time_within_60_min ci_time_ok $SECONDS
run ci_time_catches_past expect_fail 1 'make test has taken 3601 s' ci_time_ok 3601
run ci_time_twin expect_pass 'make test has taken 3599 s' ci_time_ok 3599
echo "== coverage of the specification: every item proven by a passing check or in the unmet list"
# planted: an item not built dropped from the unmet list; an item proven yet listed; an item whose
# proof failed in this run and is not listed; a row the specification gives a figure for dropped
# from the coverage table; an unknown item in the unmet list. Each must fail; the real one passes
cp "$T/test_results.txt" "$T/cov_results.txt"
run coverage_catches_unlisted_item expect_fail 1 'block.clkgen: not built \(where -\) and not in the unmet list' bash -c "
    grep -v '^| block.clkgen |' spec/unmet.md > '$T/cov_unlisted.md' && ! cmp -s spec/unmet.md '$T/cov_unlisted.md' &&
    tclsh flow/check_coverage.tcl -tests '$T/cov_results.txt' -unmet '$T/cov_unlisted.md'"
run coverage_catches_listed_proven expect_fail 1 'block.comparator: built and proven, yet in the unmet list' bash -c "
    { cat spec/unmet.md; echo '| block.comparator | planted by the test |'; } > '$T/cov_listed.md' &&
    tclsh flow/check_coverage.tcl -tests '$T/cov_results.txt' -unmet '$T/cov_listed.md'"
run coverage_catches_failed_proof expect_fail 1 'block.comparator: neither proven by a passing check nor in the unmet list \(test signoff_comparator FAIL\)' bash -c "
    sed 's/^PASS signoff_comparator\$/FAIL signoff_comparator/' '$T/cov_results.txt' > '$T/cov_failed.txt' && grep -q '^FAIL signoff_comparator\$' '$T/cov_failed.txt' &&
    tclsh flow/check_coverage.tcl -tests '$T/cov_failed.txt'"
run coverage_catches_dropped_spec_row expect_fail 1 'row mod.sndr \(specified 48\) is named by no item' bash -c "
    grep -v '^| uc2.sndr |' spec/coverage.md > '$T/cov_dropped.md' && grep -v '^| uc2.sndr |' spec/unmet.md > '$T/cov_dropped_unmet.md' &&
    tclsh flow/check_coverage.tcl -tests '$T/cov_results.txt' -coverage '$T/cov_dropped.md' -unmet '$T/cov_dropped_unmet.md'"
run coverage_catches_unknown_item expect_fail 2 "item 'no.such.item' is not an item of" bash -c "
    { cat spec/unmet.md; echo '| no.such.item | planted by the test |'; } > '$T/cov_unknown.md' &&
    tclsh flow/check_coverage.tcl -tests '$T/cov_results.txt' -unmet '$T/cov_unknown.md'"
# a row of the specification eased behind the `specified` column's back: its figure dropped and
# its limit loosened together, or a binding row turned stretch; each must fail
run coverage_catches_eased_row expect_fail 1 "uc2.comp_delay: row comp.tres does not hold the specification's .*specified '-', not 1.25; limit <= 2.5 eases <= 1.25" bash -c "
    sed '/^| comp.tres |/s/| binding | <= | 0.625 | ns | \\(.*\\) | 1.25 | specification/| binding | <= | 2.5 | ns | \\1 | - | specification/' spec/spec_table.md > '$T/cov_eased.md' &&
    grep -q '^| comp.tres | .* | <= | 2.5 | ns | ' '$T/cov_eased.md' &&
    tclsh flow/check_coverage.tcl -tests '$T/cov_results.txt' -spec '$T/cov_eased.md'"
run coverage_catches_binding_made_stretch expect_fail 1 "uc2.sndr: row mod.sndr does not hold the specification's 'SNDR >= 48 dB': kind stretch, not binding" bash -c "
    sed '/^| mod.sndr |/s/| binding | >= | 48 |/| stretch | >= | 48 |/' spec/spec_table.md > '$T/cov_demoted.md' && grep -q '^| mod.sndr | .* | stretch | >= | 48 |' '$T/cov_demoted.md' &&
    grep -v '^| mod.sndr | \\* | \\* |' spec/unmet.md > '$T/cov_demoted_unmet.md' &&
    tclsh flow/check_coverage.tcl -tests '$T/cov_results.txt' -spec '$T/cov_demoted.md' -unmet '$T/cov_demoted_unmet.md'"
# a planted fault's test recorded as a miss (MISS) proves nothing and must stand in the unmet list's
# planted faults: the first caught spec fault turned into a miss fails the coverage while the list
# lacks it, and passes with it listed
if [ -n "$sv_name" ]; then
    sed "s/^PASS $sv_name\$/MISS $sv_name/" "$T/test_results.txt" > "$T/cov_miss.txt"
    awk -v n="$sv_name" '{ print } /^\| fault test \| reason \|/ { h = 1; next } h && /^\|[-| ]+\|$/ { print "| " n " | planted by the test |"; h = 0 }' spec/unmet.md > "$T/cov_miss_listed.md"
    run coverage_catches_unlisted_miss expect_fail 1 "test $sv_name MISS but not in the unmet list's planted faults" bash -c "
        grep -qx 'MISS $sv_name' '$T/cov_miss.txt' || { echo 'the planted miss did not apply'; exit 3; }
        tclsh flow/check_coverage.tcl -tests '$T/cov_miss.txt'"
    run coverage_listed_miss_twin expect_pass "^check_coverage: .* 0 errors" bash -c "
        grep -q '^| $sv_name | planted by the test |' '$T/cov_miss_listed.md' || { echo 'the planted listing did not apply'; exit 3; }
        tclsh flow/check_coverage.tcl -tests '$T/cov_miss.txt' -unmet '$T/cov_miss_listed.md'"
fi
run coverage_complete tclsh flow/check_coverage.tcl -tests "$T/test_results.txt"
sed -n '/^| item |/,/^check_coverage:/p' "$T/coverage_complete.log" | grep -vE '^\| [^|]+ \| [^|]+ \| [^|]+ \| [^|]+ \| PASS \|$'
run sources_untouched_after bash -c "git status --porcelain -- cells reference spec flow tests | diff '$T/status_before.txt' - && echo 'no source changed'"

echo
echo "== where CI's time goes: CPU seconds of every ngspice run this make test made (run folder, most first)"
# every ngspice run since this make test began (flow/sim.sh's ledger, runs/cpu_ledger.txt): the
# sign-off's runs by block, the tests' own runs under runs/tests
tail -n +$((LEDGER0 + 1)) runs/cpu_ledger.txt 2>/dev/null | sed "s|$ROOT/runs/||; s|^\([0-9.]*\) runs/|\1 |" | sort -rn > "$T/cpu_per_run.txt"
awk '{ printf "      %8.1f s  %s\n", $1, $2 }' "$T/cpu_per_run.txt"
awk '{ split($2, p, "/"); g = (p[1] == "tests") ? "tests (planted runs)" : p[1]; s[g] += $1; n[g]++; t += $1 }
     END { for (g in s) printf "      %-22s %3d runs %8.0f CPU s\n", g, n[g], s[g]; printf "      %-22s %3d runs %8.0f CPU s (%.1f CPU min), wall %d s on %d cores\n", "all", NR, t, t / 60, '"$SECONDS"', '"$(nproc)"' }' "$T/cpu_per_run.txt"
echo
[ $miss -eq 0 ] || echo "listed misses (planted faults not caught, spec/unmet.md; not counted as failures): ${misses[*]}"
[ $fail -eq 0 ] || echo "failed: ${failed[*]}"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
