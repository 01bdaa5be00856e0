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

# RUNNER
# Each run is on a copy of the sources, with one thing changed.
run_copy() {
    copy="$WORK/$1"
    mkdir -p "$copy/rtl" "$copy/model" "$copy/benches"
    cp rtl/trim_sar.sv "$copy/rtl/"
    cp model/column_model.sv "$copy/model/"
    cp benches/icarus_bench.sh benches/reset_test.sv "$copy/benches/"
    (cd "$copy" && eval "$2")
    SIGNOFF_DIR="$copy/run" bash "$copy/benches/icarus_bench.sh" reset_test unknown >"$copy/out.log" 2>&1
}

refuse() {
    if run_copy "$1" "$2"; then
        echo "FAIL icarus_bench_refuses_bad_runs, $1: exit 0"
    else
        echo "PASS icarus_bench_refuses_bad_runs, $1"
    fi
}

if run_copy clean true && grep -qx 'unknown = 0' "$WORK/clean/out.log"; then
    echo "PASS icarus_bench_runs_a_clean_copy"
else
    echo "FAIL icarus_bench_runs_a_clean_copy: $(tail -n 1 "$WORK/clean/out.log")"
fi

refuse model_missing 'rm model/column_model.sv'
refuse model_truncated 'head -n 40 model/column_model.sv >cut.sv && mv cut.sv model/column_model.sv'
refuse figure_missing 'sed -i "/unknown = %0d/d" benches/reset_test.sv'
refuse figure_garbled 'sed -i "s/unknown = %0d/unknown = x%0d/" benches/reset_test.sv'
refuse stopped_early 'sed -i "s/wait (clock_unknown.finished/#100 \$finish; wait (clock_unknown.finished/" benches/reset_test.sv'

# RESET TEST COUNTS UNKNOWN BITS
# With cmp_clk left out of the reset, it stays x until the first comparison of each start.
if run_copy no_cmp_clk_reset 'sed -i "0,/cmp_clk  <= 1.b0;/{/cmp_clk  <= 1.b0;/d}" rtl/trim_sar.sv' &&
        grep -Eq '^unknown = [1-9][0-9]*$' "$WORK/no_cmp_clk_reset/out.log"; then
    echo "PASS reset_test_counts_unknown: $(grep '^unknown = ' "$WORK/no_cmp_clk_reset/out.log")"
else
    echo "FAIL reset_test_counts_unknown: $(grep '^unknown = ' "$WORK/no_cmp_clk_reset/out.log")"
fi
exit 0
