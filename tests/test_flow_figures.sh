#!/usr/bin/env bash
cd "$(dirname "$0")/.." || exit 2
mkdir -p build
work=$(mktemp -d build/test_flow_figures.XXXXXX) || { echo "FAIL setup: no work folder under build/"; exit 0; }
trap 'rm -rf "$work"' EXIT
stage=ihp-sg13g2/trim_sar/base

# REPORTS
# A run folder laid out as the flow leaves it: DRC report, route log and one timing log a corner.
make_run() {
    local dir=$work/$1
    mkdir -p "$dir/reports/$stage" "$dir/logs/$stage"
    printf '%s' "$2" >"$dir/reports/$stage/5_route_drc.rpt"
    printf '%s\n' "[INFO ANT-0002] Found 4 net violations." "[INFO DRT-0198] Complete detail routing." \
        "$3" >"$dir/logs/$stage/5_2_route.log"
    printf 'Found 3 unannotated drivers.\n%s\n%s\nworst slack max %s\nworst slack min %s\n' \
        "                                 67.67   slack (MET)" "$none" "$4" "$5" >"$dir/sta_slow.log"
    printf 'Found 3 unannotated drivers.\n%s\nworst slack max %s\nworst slack min %s\n' "$none" "$6" "$7" \
        >"$dir/sta_fast.log"
}

none='max slew violators 0
max capacitance violators 0
max fanout violators 0'

check() {
    local name=$1 dir=$work/$2 want=$3 got
    if got=$(bash flow/run.sh --figures "$dir" 2>/dev/null) && [ "$got" = "$want" ]; then
        echo "PASS $name"
    else
        echo "FAIL $name: got '${got//$'\n'/; }'"
    fi
}

check_fails() {
    local name=$1 dir=$work/$2 got
    if got=$(bash flow/run.sh --figures "$dir" 2>/dev/null); then
        echo "FAIL $name: accepted, printed '${got//$'\n'/; }'"
    elif [ -n "$got" ]; then
        echo "FAIL $name: failed but printed '${got//$'\n'/; }'"
    else
        echo "PASS $name"
    fi
}

drc_two='violation type: Short
	srcs: net12 net40
	bbox = ( 41.52, 30.24 ) - ( 41.72, 30.44 ) on Layer Metal2
violation type: Metal1 EOL spacing
	srcs: _183_
	bbox = ( 20.16, 18.9 ) - ( 20.4, 19.1 ) on Layer Metal1
'

# KNOWN ANSWERS
# The last antenna count is the one after the final routing pass, and slow and fast differ both ways.
make_run known "$drc_two" "[INFO ANT-0002] Found 1 net violations." 12.345 0.402 40.1 -0.050
check known_answer known "violations = 3
setup_slow_ns = 12.345
hold_slow_ns = 0.402
setup_fast_ns = 40.1
hold_fast_ns = -0.050"

make_run swapped "$drc_two" "[INFO ANT-0002] Found 1 net violations." 40.1 -0.050 12.345 0.402
check corners_swapped swapped "violations = 3
setup_slow_ns = 40.1
hold_slow_ns = -0.050
setup_fast_ns = 12.345
hold_fast_ns = 0.402"

make_run clean "" "[INFO ANT-0002] Found 0 net violations." -1.5 0.131 69.091 2
check clean_route clean "violations = 0
setup_slow_ns = -1.5
hold_slow_ns = 0.131
setup_fast_ns = 69.091
hold_fast_ns = 2"

make_run nets "" "[INFO ANT-0002] Found 2 net violations in 3 nets." 1 1 1 1
check antenna_in_nets nets "violations = 2
setup_slow_ns = 1
hold_slow_ns = 1
setup_fast_ns = 1
hold_fast_ns = 1"

# VIOLATORS OF THE LIBERTY LIMITS
# tests/cases/sta_violators.log lists 3 slew, 1 capacitance and 2 fanout violators.
sta_run() {
    make_run "$1" "$2" "$3" 1 1 1 1
    cp "tests/cases/$4" "$work/$1/sta_slow.log"
    cp "tests/cases/$5" "$work/$1/sta_fast.log"
}

sta_run slow_violators "$drc_two" "[INFO ANT-0002] Found 1 net violations." sta_violators.log sta_clean.log
check violators_at_slow slow_violators "violations = 9
setup_slow_ns = 66.200
hold_slow_ns = 0.384
setup_fast_ns = 68.287
hold_fast_ns = 0.132"

sta_run fast_violators "" "[INFO ANT-0002] Found 0 net violations." sta_clean.log sta_violators.log
check violators_at_fast fast_violators "violations = 6
setup_slow_ns = 68.287
hold_slow_ns = 0.132
setup_fast_ns = 66.200
hold_fast_ns = 0.384"

sta_run both_violators "" "[INFO ANT-0002] Found 0 net violations." sta_violators.log sta_violators.log
check violators_at_both both_violators "violations = 12
setup_slow_ns = 66.200
hold_slow_ns = 0.384
setup_fast_ns = 66.200
hold_fast_ns = 0.384"

# One changed copy of the violators' report a case, each of which must fail.
bad_violators() {
    make_run "$1" "" "[INFO ANT-0002] Found 0 net violations." 1 1 1 1
    sed "$2" tests/cases/sta_violators.log >"$work/$1/sta_fast.log"
    check_fails "$1" "$1"
}
bad_violators missing_fanout_count '/^max fanout violators/d'
bad_violators garbled_slew_count 's/^max slew violators 3$/max slew violators three/'
bad_violators count_over_list '/^_817_/d'
bad_violators list_over_count 's/^max capacitance violators 1$/max capacitance violators 0/'
bad_violators missing_capacitance_section '/^max capacitance$/,/^place48/d'

# MISSING OR GARBLED
make_run no_drc "" "[INFO ANT-0002] Found 0 net violations." 1 1 1 1
rm "$work/no_drc/reports/$stage/5_route_drc.rpt"
check_fails missing_drc_report no_drc

make_run no_route "" "[INFO ANT-0002] Found 0 net violations." 1 1 1 1
rm "$work/no_route/logs/$stage/5_2_route.log"
check_fails missing_route_log no_route

make_run no_antenna "" "[INFO ANT-0002] Found some net violations." 1 1 1 1
: >"$work/no_antenna/logs/$stage/5_2_route.log"
check_fails missing_antenna_count no_antenna

make_run no_fast "" "[INFO ANT-0002] Found 0 net violations." 1 1 1 1
rm "$work/no_fast/sta_fast.log"
check_fails missing_fast_timing no_fast

make_run inf "" "[INFO ANT-0002] Found 0 net violations." INF 0.2 1 1
check_fails unbounded_slack inf

make_run garbled "" "[INFO ANT-0002] Found 0 net violations." 1 0.2.1 1 1
check_fails garbled_slack garbled

make_run no_hold "" "[INFO ANT-0002] Found 0 net violations." 1 1 1 1
sed -i '/worst slack min/d' "$work/no_hold/sta_fast.log"
check_fails missing_hold_line no_hold

check_fails missing_run_folder nowhere
exit 0
