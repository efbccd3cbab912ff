#!/usr/bin/env bash
# run_tests.sh -- `make test`: the sign-off of every built block of the spec table (gates, benches at
# every corner and view of the spec table, spec checker; the behavioural reference's benches) and
# the tests that prove each gate can fail:
#   - kit and bad input: a missing or unknown kit ("nokit"), unknown corner, missing files;
#   - conditions: every run measured at the spec table's VDD, temperature, clock, load, device
#     section and RC extraction (flow/check_conditions.tcl), and planted mismatches caught;
#   - limits: every spec line and cross-check fed a value one step past its limit must FAIL and
#     one step inside must PASS (tests/limit_edges.tcl, generated from the table), and broken
#     copies of the checker must be caught by that test;
#   - DRC rule edges: one grid step under a rule fails both decks, exactly at it passes both
#     (tests/cases/drc_edges/edges.md);
#   - the SNDR procedure: known answers within 0.01 dB (and planted procedure bugs caught), no
#     figure from a short, aborted or mid-transition record;
#   - planted faults every block declares in its folder's faults.md (DRC, LVS, rcx, spec);
#   - RC corners: the extractions are ordered (hrhc > nom > lrlc in total R and C);
#   - the committed views and datasheet figures are the ones this run produced.
# Everything is written below runs/tests/. Ends with a plain line "N passed, N failed"; exits
# non-zero if any test failed.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
CASES=$ROOT/tests/cases
T=$ROOT/runs/tests                # every test writes below here, never into a source folder
rm -rf "$T"; mkdir -p "$T"
pass=0; fail=0; failed=()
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
# expect_pass PATTERN CMD...: CMD must exit 0 and print PATTERN
expect_pass() {
    local pat=$1; shift
    local out rc
    out=$("$@" 2>&1); rc=$?
    echo "$out"; echo "exit $rc"
    [ $rc -eq 0 ] || { echo "expected exit 0"; return 1; }
    grep -qE -- "$pat" <<< "$out" || { echo "expected output matching: $pat"; return 1; }
}
# fresh FIXTURE NETLIST "-R +A": a planted-fault fixture must differ from the design's own current
# netlist in exactly the planted lines (R removed, A added); otherwise it has gone stale and
# would test an old circuit
fresh() {
    local fixture=$1 netlist=$2 planted=$3
    local d nr na
    read -r nr na <<< "$(tr -d '+-' <<< "$planted")"
    d=$(diff <(grep -v '^\*' "$netlist") <(grep -v '^\*' "$fixture"))
    echo "$d"
    [ "$(grep -c '^<' <<< "$d")" -eq "$nr" ] && [ "$(grep -c '^>' <<< "$d")" -eq "$na" ] \
        || { echo "fixture $fixture is stale: it must differ from $netlist by $planted line(s)"; return 1; }
}
# md FILE HEADER NCOL: the rows of a markdown table, tab-separated
md() { tclsh flow/md_table.tcl "$@"; }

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
run bad_spec_table      expect_fail 2 "op '=<' not <= or >=" bash -c "sed 's/| binding | <= | 1.25 |/| binding | =< | 1.25 |/' spec/spec_table.md > '$T/bad_spec.md' && tclsh flow/check_spec.tcl -spec '$T/bad_spec.md'"
run bad_spec_corner     expect_fail 2 "corner 'tx' is not in the Conditions table" bash -c "sed 's/| tt ss ff ss_125C_1v71/| tx ss ff ss_125C_1v71/' spec/spec_table.md > '$T/bad_corner.md' && tclsh flow/check_spec.tcl -spec '$T/bad_corner.md'"
run bad_xc_floor_unit   expect_fail 2 "absolute floor in 'uA', not the row's unit 'mV'" bash -c "sed 's/| 0.1 + 0.1 mV |/| 0.1 + 0.1 uA |/' spec/spec_table.md > '$T/bad_floor.md' && tclsh flow/check_spec.tcl -spec '$T/bad_floor.md'"
run bad_spec_block      expect_fail 2 "row 'ref.snr_k16': block 'refx' is not in the Blocks table" bash -c "sed 's/| ref.snr_k16 | reference |/| ref.snr_k16 | refx |/' spec/spec_table.md > '$T/bad_block.md' && tclsh flow/check_spec.tcl -spec '$T/bad_block.md'"
run bad_spec_behav_view expect_fail 2 "row 'ref.snr_k16': view 'sch' is not a view of a behav block" bash -c "sed '/^| ref.snr_k16 |/s/| behav | behav | - |/| behav | sch | - |/' spec/spec_table.md > '$T/bad_bview.md' && tclsh flow/check_spec.tcl -spec '$T/bad_bview.md'"
run bad_block_folder    expect_fail 2 "block 'opamp': folder 'cells/opamp' does not exist" bash -c "sed 's/| opamp | cell | - |/| opamp | cell | cells\\/opamp |/' spec/spec_table.md > '$T/bad_folder.md' && tclsh flow/check_spec.tcl -spec '$T/bad_folder.md'"
run bad_xc_zero_tol     expect_fail 2 "tol '0' not a fraction in \\(0, 1\\), nor 0 with an absolute floor" bash -c "sed '/^| ref.snr_k16 | tb_ref_k16_xc/s/| 0 + 1 dB |/| 0 |/' spec/spec_table.md > '$T/bad_tol.md' && tclsh flow/check_spec.tcl -spec '$T/bad_tol.md'"
# a flow never overwrites a committed source: every step writes below runs/
run sources_untouched_before bash -c "git status --porcelain -- cells reference spec flow tests > '$T/status_before.txt'; echo ok"

echo "== sign-off of every cell (gates + benches + spec table)"
for c in $CELLS; do
    run "signoff_$c" make --no-print-directory CELL=$c signoff
    sed -n '/^| row |/,/^check_spec:/p' "$T/signoff_$c.log"
done
echo "-- the whole spec table: every row of the brief, UNMET where its block is not built, and the unmet list"
run spec_table_all tclsh flow/check_spec.tcl -gates
sed -n '/^| row |/,/^check_spec:/p' "$T/spec_table_all.log"

echo "== conditions: every run at the spec table's VDD, temperature, clock, load, corner and RC extraction"
for c in $CELLS; do
    run "conditions_$c" tclsh flow/check_conditions.tcl -block $c
    grep -c '| PASS |' "$T/conditions_$c.log" | sed "s/^/      $c: /; s/$/ checks pass/"
done
# planted mismatches, each a real run: the nominal extraction simulated as the ss corner (whose
# RC corner is hrhc), a bench that sets its own temperature, and a bench with doubled load
P=$T/cond_plant/runs/comparator
mkdir -p "$P" "$T/cond_plant/bench"
for d in netlist rcx_nom rcx_hrhc rcx_lrlc; do [ -e runs/comparator/$d ] && ln -s "$ROOT/runs/comparator/$d" "$P/$d"; done
cp cells/comparator/bench/*.inc cells/comparator/bench/tb_comparator_idd.spice "$T/cond_plant/bench/"
run conditions_rejects_wrong_rc_corner expect_fail 1 '\| tb_comparator_idd-ss-rcx \| netlist \| FAIL \| dut.spice is not rcx_hrhc/comparator_rcx.spice; it is rcx_nom' bash -c "
    bash flow/sim.sh cells/comparator/bench/tb_comparator_idd.spice ss rcx runs/comparator/rcx_nom/comparator_rcx.spice '$P/tb_comparator_idd-ss-rcx' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant/runs' -block comparator -run tb_comparator_idd-ss-rcx"
run conditions_rejects_bench_temp expect_fail 1 '\| tb_comparator_idd-ss_125C_1v71-sch \| temp \| FAIL \| ngspice ran at TEMP 27 C' bash -c "
    mkdir -p '$T/cond_plant/temp' && cp '$T/cond_plant/bench/'* '$T/cond_plant/temp/' &&
    sed -i 's/^\.include corner\.spice\$/.include corner.spice\n.temp 27/' '$T/cond_plant/temp/tb_comparator_idd.spice' &&
    grep -q '^.temp 27' '$T/cond_plant/temp/tb_comparator_idd.spice' &&
    bash flow/sim.sh '$T/cond_plant/temp/tb_comparator_idd.spice' ss_125C_1v71 sch runs/comparator/netlist/comparator_sim.spice '$P/tb_comparator_idd-ss_125C_1v71-sch' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant/runs' -block comparator -run tb_comparator_idd-ss_125C_1v71-sch"
run conditions_rejects_doubled_load expect_fail 1 '\| tb_comparator_idd-tt-sch \| load \| FAIL \| cload_outp 20 fF, not 10 fF' bash -c "
    mkdir -p '$T/cond_plant/load' && cp '$T/cond_plant/bench/'* '$T/cond_plant/load/' &&
    sed -i 's/^Cp outp 0 10f\$/Cp outp 0 20f/' '$T/cond_plant/load/comparator_core.inc' &&
    bash flow/sim.sh '$T/cond_plant/load/tb_comparator_idd.spice' tt sch runs/comparator/netlist/comparator_sim.spice '$P/tb_comparator_idd-tt-sch' &&
    tclsh flow/check_conditions.tcl -runs '$T/cond_plant/runs' -block comparator -run tb_comparator_idd-tt-sch"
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

echo "== SNDR procedure: known answers, no figure from a bad record, the second computation"
# a run folder with the procedures and the reference's read, as flow/sim.sh would make it
S=$T/sndr; mkdir -p "$S"
cp flow/*.inc reference/bench/*.inc "$CASES/sndr_known_answer.spice" "$CASES/sndr_no_figure.spice" "$S/"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$S/.spiceinit"
# known_answer DIR: every KNOWN figure within 0.01 dB of its analytic value (the issue asks 0.3 dB;
# the computations agree to 1e-4 dB, and 0.01 dB lets a band off by one bin show), all ten present
known_answer() {
    (cd "$1" && ngspice -b sndr_known_answer.spice > known.log 2>&1)
    grep -E '^(KNOWN|SNDR|MOVSUM)' "$1/known.log"
    awk '$1 == "KNOWN" && $4 == "expected" { n++; d = $5 - $7; if (d < 0) d = -d; tol = 0.01;
            if (d > tol) { bad++; print "off by " d " dB (tol " tol "): " $0 } }
         END { if (n != 10) { print n + 0 " KNOWN figures, expected 10"; exit 1 } exit bad > 0 }' "$1/known.log"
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
# a short record, a value between the levels, a run that stopped half-way: no figure; the same
# run to its end: a figure from both computations
run sndr_no_figure bash -c "
    cd '$S' && ngspice -b sndr_no_figure.spice > nofig.log 2>&1; grep -E '^(NOFIG|SNDR|MOVSUM)' nofig.log
    for c in short midlevel path_missing stream_short stream_midlevel stream_missing run_half run_half_xc run_gone run_gone_xc path9 path9_xc; do
        grep -q \"^NOFIG \$c ok 0\$\" nofig.log || { echo \"case \$c: expected ok 0\"; exit 1; }
    done
    [ \$(grep -c ': no figure: ' nofig.log) -eq 12 ] || { echo 'expected 12 no-figure lines'; exit 1; }
    grep -q '^NOFIG full ok 1\$' nofig.log && grep -q '^NOFIG full_xc ok 1\$' nofig.log || { echo 'the full run gave no figure'; exit 1; }"
# a reference bench whose run stops short prints no RESULT, so the checker finds the row missing
mkdir -p "$S/short_run"
run sndr_short_run_no_result bash -c "
    sed 's/^let rd_tstop = (rd_n0 + rd_n + 3) \* rd_ts\$/let rd_tstop = (rd_n0 + rd_n \/ 2) * rd_ts/' reference/bench/ref_run.inc > '$S/short_run/ref_run.inc'
    grep -q '^let rd_tstop = (rd_n0 + rd_n / 2) \* rd_ts$' '$S/short_run/ref_run.inc' || { echo 'the planted short run did not apply'; exit 1; }
    mkdir -p '$S/short_run/bench' && cp reference/bench/* '$S/short_run/bench/' && cp '$S/short_run/ref_run.inc' '$S/short_run/bench/'
    bash flow/sim.sh '$S/short_run/bench/tb_ref_k16.spice' behav behav runs/reference/netlist/reference_sim.spice '$S/short_run/runs/reference/tb_ref_k16-behav-behav'
    grep -E 'no figure|RESULT' '$S/short_run/runs/reference/tb_ref_k16-behav-behav/ngspice.log'
    grep -q '^SNDR k16: no figure: path [0-9]* has [0-9]* samples' '$S/short_run/runs/reference/tb_ref_k16-behav-behav/ngspice.log' || { echo 'the run did not end in a short record'; exit 1; }
    [ ! -s '$S/short_run/runs/reference/tb_ref_k16-behav-behav/results.txt' ] || { echo 'a short run gave a result'; exit 1; }
    res=\$(tclsh flow/check_spec.tcl -runs '$S/short_run/runs' -rows ref.snr_k16); echo \"\$res\"
    grep -qE '^\| ref.snr_k16 \| behav \| behav \| missing \|' <<< \"\$res\""

# the cross-check must catch a real read bug: the per-period read half a slice early, so the last
# path's bit is taken before it decided (a period stale); the K=16 record read that way against
# the second computation of the real run must fail the cross-check line
mkdir -p "$S/misread/bench"
run xc_catches_misread bash -c "
    cp reference/bench/* '$S/misread/bench/'
    sed -i 's/^let rd_t0 = (rd_n0 + 1) \* rd_ts + rd_tcomp + (0.5 - rd_early) \* rd_tsl\$/let rd_t0 = (rd_n0 + 1) * rd_ts + rd_tcomp + (-0.5 - rd_early) * rd_tsl/' '$S/misread/bench/ref_read.inc'
    grep -q '(-0.5 - rd_early)' '$S/misread/bench/ref_read.inc' || { echo 'the planted read bug did not apply'; exit 1; }
    bash flow/sim.sh '$S/misread/bench/tb_ref_k16.spice' behav behav runs/reference/netlist/reference_sim.spice '$S/misread/runs/reference/tb_ref_k16-behav-behav'
    cp -r runs/reference/tb_ref_k16_xc-behav-behav '$S/misread/runs/reference/'
    res=\$(tclsh flow/check_spec.tcl -runs '$S/misread/runs' -rows ref.snr_k16); echo \"\$res\"
    grep -qE '^\| ref.snr_k16 \| behav \| behav \| [0-9.]+ dB \| [0-9.]+ dB \| .* FAIL \|\$' <<< \"\$res\""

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
# the unmet list only shrinks: a listed line that now passes is an error
run unmet_list_must_shrink expect_fail 1 'unmet list: comp.idd tt sch now passes' bash -c "
    { cat spec/unmet.md; echo '| comp.idd | tt | sch | planted by the test |'; } > '$T/unmet_planted.md' &&
    tclsh flow/check_spec.tcl -unmet '$T/unmet_planted.md' -rows comp.idd -corners tt -views sch"

echo "== DRC rule edges: one 5 nm grid step under a rule fails Magic and KLayout, exactly at it passes"
while IFS=$'\t' read -r case rule value expect mre kre; do
    mag=$CASES/drc_edges/$case.mag
    if [ "$expect" = PASS ]; then
        run "drc_edge_$case" expect_pass "magic PASS 0 errors; klayout PASS 0 errors" bash flow/drc.sh "$mag" "$T/drc_edges/$case"
    else
        run "drc_edge_$case" expect_fail 1 "magic FAIL [0-9]+ errors \([^)]*${mre}[^)]*\)\)?; klayout FAIL [0-9]+ errors \([^)]*${kre}" bash flow/drc.sh "$mag" "$T/drc_edges/$case"
    fi
done < <(md "$CASES/drc_edges/edges.md" "| case |" 6)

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
            run "$name" expect_fail 1 "$expect" bash flow/drc.sh "$CASES/$fixture" "$out" "runs/$c/layout" ;;
        lvs)
            run "${name}_fresh" fresh "$CASES/$fixture" "$N/$c.spice" "$planted"
            run "$name" expect_fail 1 "$expect" bash flow/lvs.sh "runs/$c/lvs/$c.spice" "$CASES/$fixture" "$c" "$out" ;;
        rcx)
            mut=$1 rc=$2 src=runs/$c/rcx_$2; mkdir -p "$out"
            cp "$src/$c.ext" "$out/"
            case $mut in
            strip_rc)     grep -vE '^[RC]' "$src/${c}_rcx.spice" > "$out/${c}_rcx.spice"; grc=$rc ;;
            drop_device)  sed '0,/^X/{/^X/d}' "$src/${c}_rcx.spice" > "$out/${c}_rcx.spice"; grc=$rc ;;
            wrong_style:*) cp "$src/${c}_rcx.spice" "$out/"; grc=${mut#wrong_style:} ;;
            *) echo "${FOLDER[$c]}/faults.md: unknown rcx mutation '$mut'"; grc=bad ;;
            esac
            run "$name" expect_fail 1 "$expect" tclsh flow/rcx_gate.tcl "$out/${c}_rcx.spice" "$N/$c.spice" "$c" "$out" "$grc" ;;
        spec)
            bench=$1 corner=$2 view=$3 row=$4
            run "${name}_fresh" fresh "$CASES/$fixture" "$N/${c}_sim.spice" "$planted"
            run "$name" bash -c "
                bash flow/sim.sh ${FOLDER[$c]}/bench/$bench.spice $corner $view '$CASES/$fixture' '$out/runs/$c/$bench-$corner-$view' &&
                res=\$(tclsh flow/check_spec.tcl -runs '$out/runs' -rows $row -corners $corner -views $view); rc=\$?; echo \"\$res\";
                [ \$rc -eq 1 ] && grep -qE '^\| $row \| $corner \| $view \| .*\| $expect \|\$' <<< \"\$res\"" ;;
        *)
            run "$name" bash -c "echo '${FOLDER[$c]}/faults.md: fault \"$what\": unknown gate \"$gate\" (drc lvs rcx spec)'; exit 1" ;;
        esac
    done < <(md "${FOLDER[$c]}/faults.md" "| fault |" 6)
    [ $k -gt 0 ] || run "faults_listed_$c" bash -c "echo '${FOLDER[$c]}/faults.md lists no fault'; exit 1"
done

echo "== RC corners: hrhc carries more R and C than nominal, lrlc less"
for c in $LAYCELLS; do
    run "rc_corners_ordered_$c" bash -c "
        for rc in lrlc nom hrhc; do f=runs/$c/rcx_\$rc/rcx_totals.txt; [ -f \$f ] || { echo \"no \$f\"; exit 1; }; echo \"\$rc \$(tr '\n' ' ' < \$f)\"; done > '$T/rc_$c.txt'; cat '$T/rc_$c.txt'
        awk '{ r[NR]=\$3; c[NR]=\$5 } END { ok = (r[1] < r[2] && r[2] < r[3] && c[1] < c[2] && c[2] < c[3]); if (!ok) print \"not ordered lrlc < nom < hrhc\"; exit !ok }' '$T/rc_$c.txt'"
done

echo "== committed views and datasheets"
# the .mag files under cells/<cell>/mag are the generated layout, not a hand-edited copy
for c in $LAYCELLS; do
    run "views_current_$c" bash -c "
        cd cells/$c/mag && for f in *.mag; do
            cmp -s <(grep -v '^timestamp' \$f) <(grep -v '^timestamp' '$ROOT/runs/$c/layout/'\$f) || { echo \"stale view: cells/$c/mag/\$f (run make CELL=$c views)\"; exit 1; }
        done
        [ \$(ls | wc -l) -eq \$(ls '$ROOT/runs/$c/layout/'*.mag | wc -l) ] || { echo 'view count differs'; exit 1; }"
done
# the datasheet's figures are this run's (within 1 %); a changed figure must be caught
for c in $CELLS; do
    run "datasheet_current_$c" tclsh flow/datasheet.tcl check $c
done
run datasheet_rejects_stale_figure expect_fail 1 'datasheet comparator: STALE' bash -c "
    mkdir -p '$T/stale' && cp -r runs/comparator '$T/stale/' &&
    sed -i 's/^comp.tres \([0-9.]*\)/comp.tres 1\1/' '$T/stale/comparator/tb_comparator_tres-tt-sch/results.txt' &&
    tclsh flow/datasheet.tcl check comparator '$T/stale'"
# the floor of a zero-by-design row (comp.kickvth: 0.1 mV) must not hide a real change
run datasheet_rejects_stale_floor_row expect_fail 1 'comp.kickvth tt rcx: 0 in the datasheet, 0.2 now' bash -c "
    mkdir -p '$T/stale_floor' && cp -r runs/comparator '$T/stale_floor/' &&
    sed -i 's/^comp.kickvth [0-9.]*/comp.kickvth 0.2/' '$T/stale_floor/comparator/tb_comparator_kick-tt-rcx/results.txt' &&
    grep -q '^comp.kickvth 0.2' '$T/stale_floor/comparator/tb_comparator_kick-tt-rcx/results.txt' &&
    tclsh flow/datasheet.tcl check comparator '$T/stale_floor'"

echo "== the sign-off verdict counts only the cells' own runs (planted faults above stay out)"
run signoff_verdict_after_faults tclsh flow/check_spec.tcl -gates
run sources_untouched_after bash -c "git status --porcelain -- cells reference spec flow tests | diff '$T/status_before.txt' - && echo 'no source changed'"

echo
[ $fail -eq 0 ] || echo "failed: ${failed[*]}"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
