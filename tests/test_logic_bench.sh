#!/bin/sh
if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
    echo "FAIL logic_bench_expectation: iverilog or vvp not found"
    echo "FAIL icarus_bench_refuses_bad_runs: iverilog or vvp not found"
    exit 0
fi

mkdir -p build
WORK=$(mktemp -d build/test_logic_bench.XXXXXX) || {
    echo "FAIL logic_bench_expectation: cannot make a work folder under build/"
    exit 0
}
trap 'rm -rf "$WORK"' EXIT

# EXPECTED CODES AGAINST HAND-WORKED ANSWERS
if iverilog -g2012 -s logic_expect_tb -o "$WORK/expect.vvp" tests/cases/logic_expect_tb.sv \
        benches/logic_bench.sv rtl/trim_sar.sv model/column_model.sv >"$WORK/expect.build" 2>&1; then
    timeout 120 vvp -n "$WORK/expect.vvp" >"$WORK/expect.log" 2>&1
    grep -E '^(PASS|FAIL) ' "$WORK/expect.log"
    grep -q '^PASS ' "$WORK/expect.log" || echo "FAIL logic_bench_expectation: no case ran"
    grep -q '^END logic_expect_tb' "$WORK/expect.log" ||
        echo "FAIL logic_bench_expectation: the bench stopped early"
else
    echo "FAIL logic_bench_expectation: $(head -n 1 "$WORK/expect.build")"
fi

# CASES ON ONE LANE
# Three cases pass on the RTL as it is, and the clamp slip of the fault patch fails the one past
# the top of the range.
cases_run() {
    iverilog -g2012 -s logic_case_tb -o "$WORK/$1.vvp" tests/cases/logic_case_tb.sv \
        benches/logic_bench.sv "$2" model/column_model.sv >"$WORK/$1.build" 2>&1 &&
        timeout 120 vvp -n "$WORK/$1.vvp" >"$WORK/$1.log" 2>&1 &&
        grep -q '^END logic_case_tb' "$WORK/$1.log"
}

if cases_run cases_clean rtl/trim_sar.sv && grep -qx 'cases = 3' "$WORK/cases_clean.log" &&
        grep -qx 'failures = 0' "$WORK/cases_clean.log"; then
    echo "PASS logic_bench_cases_clean"
else
    echo "FAIL logic_bench_cases_clean: $(grep -m 1 -E '^(miss|failures)' "$WORK/cases_clean.log" 2>/dev/null || head -n 1 "$WORK/cases_clean.build")"
fi

mkdir -p "$WORK/wrap/rtl"
cp rtl/trim_sar.sv "$WORK/wrap/rtl/"
if ! (cd "$WORK/wrap" && patch -s -p1 <"$OLDPWD/tests/faults/trim_clamp_wrap.patch") >"$WORK/wrap.patch.log" 2>&1; then
    echo "FAIL logic_bench_catches_clamp_wrap: the patch does not apply: $(head -n 1 "$WORK/wrap.patch.log")"
elif cases_run cases_wrap "$WORK/wrap/rtl/trim_sar.sv" && grep -qx 'failures = 1' "$WORK/cases_wrap.log" &&
        grep -q '^miss .*(past the top).* trim 0:' "$WORK/cases_wrap.log"; then
    echo "PASS logic_bench_catches_clamp_wrap"
else
    echo "FAIL logic_bench_catches_clamp_wrap: $(grep -m 1 '^failures' "$WORK/cases_wrap.log" 2>/dev/null)"
fi

# RUNNER
# Each run is on a copy of the sources, with one thing changed.
run_copy() {
    copy="$WORK/$1"
    top=$2
    figures=$3
    mkdir -p "$copy/rtl" "$copy/model" "$copy/benches"
    cp rtl/trim_sar.sv "$copy/rtl/"
    cp model/column_model.sv "$copy/model/"
    cp benches/icarus_bench.sh benches/reset_test.sv benches/logic_bench.sv "$copy/benches/"
    (cd "$copy" && eval "$4")
    SIGNOFF_DIR="$copy/run" bash "$copy/benches/icarus_bench.sh" "$top" $figures >"$copy/out.log" 2>&1
}

refuse() {
    if run_copy "$@"; then
        echo "FAIL icarus_bench_refuses_bad_runs, $1: exit 0"
    else
        echo "PASS icarus_bench_refuses_bad_runs, $1: $(tail -n 1 "$WORK/$1/out.log")"
    fi
}

if run_copy clean reset_test unknown true && grep -qx 'unknown = 0' "$WORK/clean/out.log"; then
    echo "PASS icarus_bench_runs_a_clean_copy"
else
    echo "FAIL icarus_bench_runs_a_clean_copy: $(tail -n 1 "$WORK/clean/out.log")"
fi

refuse model_missing reset_test unknown 'rm model/column_model.sv'
refuse model_truncated reset_test unknown 'head -n 40 model/column_model.sv >cut.sv && mv cut.sv model/column_model.sv'
refuse figure_missing reset_test unknown 'sed -i "/unknown = %0d/d" benches/reset_test.sv'
refuse figure_garbled reset_test unknown 'sed -i "s/unknown = %0d/unknown = x%0d/" benches/reset_test.sv'
refuse stopped_early reset_test unknown 'sed -i "s/wait (clock_unknown.finished/#100 \$finish; wait (clock_unknown.finished/" benches/reset_test.sv'
refuse model_without_pedestals logic_bench "cases failures" 'sed -i "/parameter real    PED_R_MV/d" model/column_model.sv'
refuse logic_figure_garbled logic_bench "cases failures" 'sed -i "s/failures = %0d/failures = x%0d/" benches/logic_bench.sv'

# RESET TEST COUNTS UNKNOWN BITS
# With cmp_clk left out of the reset, it stays x until the first comparison of each start.
# The restart check fails that run as well, so only the count is read.
run_copy no_cmp_clk_reset reset_test unknown 'sed -i "0,/cmp_clk  <= 1.b0;/{/cmp_clk  <= 1.b0;/d}" rtl/trim_sar.sv'
if grep -Eq '^unknown = [1-9][0-9]*$' "$WORK/no_cmp_clk_reset/out.log"; then
    echo "PASS reset_test_counts_unknown: $(grep '^unknown = ' "$WORK/no_cmp_clk_reset/out.log")"
else
    echo "FAIL reset_test_counts_unknown: $(grep '^unknown = ' "$WORK/no_cmp_clk_reset/out.log")"
fi

# RESET TEST CHECKS THE RESTART
# A reset that sets swap high leaves no unknown bit, and the reset in the fine phase must see it.
if run_copy swap_reset_high reset_test unknown 'sed -i "0,/swap     <= 1.b0;/s/swap     <= 1.b0;/swap     <= 1'"'"'b1;/" rtl/trim_sar.sv'; then
    echo "FAIL reset_test_checks_the_restart: exit 0 with swap high in reset"
elif grep -Eq '^restart_misses = [1-9][0-9]*$' "$WORK/swap_reset_high/out.log" &&
        grep -qx 'unknown = 0' "$WORK/swap_reset_high/out.log"; then
    echo "PASS reset_test_checks_the_restart: $(grep '^restart_misses = ' "$WORK/swap_reset_high/out.log")"
else
    echo "FAIL reset_test_checks_the_restart: $(tail -n 1 "$WORK/swap_reset_high/out.log")"
fi
exit 0
