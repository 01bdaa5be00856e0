#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
platform=ihp-sg13g2
design=trim_sar

fail() { echo "flow: $*" >&2; exit 1; }

# A count or a slack read from a report, exactly one number or nothing.
read_number() {
    local value
    value=$(grep -E "$2" "$1" | tail -1 | sed -E "s/$2/\\1/") || true
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || return 1
    echo "$value"
}

# A limit's violators: the session's count, which must equal the rows in its report section.
violators() {
    local log=$1 check=$2 count listed
    count=$(read_number "$log" "^max $check violators ([0-9]+)\$") \
        || fail "no max $check violator count in $log"
    listed=$(awk -v check="$check" '
        /^max (slew|capacitance|fanout)$/ { inside = ($2 == check); next }
        /^max [a-z]+ violators / { inside = 0 }
        inside && / \(VIOLATED\)$/ { rows++ }
        END { print rows + 0 }' "$log")
    [ "$listed" = "$count" ] || fail "$log counts $count max $check violators and lists $listed"
    echo "$count"
}

# FIGURES
# Prints the five figures from a finished run's reports, or nothing if any can't be read. The
# violations are the detailed router's DRC items, the antenna nets, and the pins over their
# Liberty slew, capacitance or fanout limit in each corner's timing session.
figures() {
    local work=$1 stage=$platform/$design/base
    local drc_report=$work/reports/$stage/5_route_drc.rpt route_log=$work/logs/$stage/5_2_route.log
    local drc antenna corner check count setup hold violations lines=""
    [ -f "$drc_report" ] || fail "no detailed-route DRC report in $work"
    [ -f "$route_log" ] || fail "no detailed-route log in $work"
    drc=$(grep -c '^ *violation type:' "$drc_report") || [ "$drc" = 0 ] || fail "can't read $drc_report"
    antenna=$(read_number "$route_log" '^\[INFO ANT-0002\] Found ([0-9]+) net violations( in [0-9]+ nets)?\.$') \
        || fail "no antenna count in $route_log"
    violations=$((drc + antenna))
    for corner in slow fast; do
        [ -f "$work/sta_$corner.log" ] || fail "no timing report for the $corner corner"
        for check in slew capacitance fanout; do
            count=$(violators "$work/sta_$corner.log" $check) || exit 1
            violations=$((violations + count))
        done
        setup=$(read_number "$work/sta_$corner.log" '^worst slack max (-?[0-9.]+)$') \
            || fail "no setup slack in sta_$corner.log"
        hold=$(read_number "$work/sta_$corner.log" '^worst slack min (-?[0-9.]+)$') \
            || fail "no hold slack in sta_$corner.log"
        lines+="setup_${corner}_ns = $setup"$'\n'"hold_${corner}_ns = $hold"$'\n'
    done
    printf 'violations = %s\n%s' "$violations" "$lines"
}

if [ "${1:-}" = "--figures" ]; then
    figures "$2"
    exit 0
fi

# FLOW
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
libs=$FLOW_HOME/platforms/$platform/lib
# Each run starts empty, in its sign-off folder when there is one, because benches share no results.
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
timeout 900 make --file="$FLOW_HOME/Makefile" -C "$work" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base finish >"$work/flow.log" 2>&1 \
    || { tail -20 "$work/flow.log" >&2; fail "the flow stopped (log in $work/flow.log)"; }
echo "flow: finished in $((SECONDS - start)) s, in $work"

# TIMING
# Each corner alone, with the routed design's extracted parasitics and the committed SDC.
for corner in slow fast; do
    lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
    [ "$corner" = fast ] && lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
    CORNER_LIB=$lib RESULTS_DIR=$work/results/$platform/$design/base \
        timeout 300 sta -no_init -no_splash -exit flow/sta.tcl >"$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; fail "timing at the $corner corner stopped"; }
done

figures "$work"
