#!/bin/sh
# Self-checking Icarus test of rtl/trim_sar.sv (bench: tests/cases/trim_sar_tb.sv)
# and a build of the d_cosim wrapper rtl/trim_sar_cosim.sv.
# Run from the repository root. Prints one PASS or FAIL line per check; a
# check that cannot run prints FAIL. Always exits 0: the lines are the result.

CASES="reset_state no_unknown_after_reset cal_done_at_42_clocks coarse_sequence row_sample_slot
fine_sequence codes_match_reference residual_within_bound edge_zero_offset fine_window_low_end
fine_window_high_end edge_saturation_high edge_saturation_low edge_one_run_saturated
edge_half_steps held_pedestal_and_step reset_mid_coarse_restarts reset_mid_fine_restarts
code_holds_after_done"

fail_all() {
    for c in cosim_wrapper_builds $CASES bench_completes; do
        echo "FAIL $c: $1"
    done
}

if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
    fail_all "iverilog or vvp not found"
    exit 0
fi

mkdir -p build
WORK=$(mktemp -d build/test_trim_sar.XXXXXX) || {
    fail_all "cannot make a work folder under build/"
    exit 0
}
trap 'rm -rf "$WORK"' EXIT
trap 'rm -rf "$WORK"; exit 0' HUP INT PIPE TERM

# The wrapper as d_cosim loads it: one input and one output vector.
if iverilog -g2012 -s trim_sar_cosim -o "$WORK/trim_sar_cosim.vvp" \
        rtl/trim_sar_cosim.sv rtl/trim_sar.sv >"$WORK/cosim.log" 2>&1; then
    echo "PASS cosim_wrapper_builds: iverilog -g2012 -s trim_sar_cosim"
else
    echo "FAIL cosim_wrapper_builds: $(head -n 1 "$WORK/cosim.log")"
fi

if ! iverilog -g2012 -Wall -s trim_sar_tb -o "$WORK/trim_sar_tb.vvp" \
        tests/cases/trim_sar_tb.sv rtl/trim_sar.sv >"$WORK/compile.log" 2>&1; then
    for c in $CASES bench_completes; do
        echo "FAIL $c: bench compile failed: $(grep -m 1 -i error "$WORK/compile.log" || head -n 1 "$WORK/compile.log")"
    done
    exit 0
fi

timeout 300 vvp -n "$WORK/trim_sar_tb.vvp" >"$WORK/run.log" 2>&1
rc=$?
grep -E '^(PASS|FAIL) ' "$WORK/run.log"

# Every check must have reported, and the bench must have finished.
for c in $CASES; do
    grep -qE "^(PASS|FAIL) $c:" "$WORK/run.log" || echo "FAIL $c: no result (vvp exit $rc)"
done
if grep -q '^END trim_sar_tb' "$WORK/run.log" && [ "$rc" -eq 0 ]; then
    echo "PASS bench_completes: vvp ran to the end"
else
    echo "FAIL bench_completes: the bench stopped early (vvp exit $rc)"
fi
exit 0
