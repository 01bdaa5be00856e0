#!/usr/bin/env bash
set -u
top=${1:?top module}
shift
cd "$(dirname "$0")/.." || exit 2
work=${SIGNOFF_DIR:-build/$top}
mkdir -p "$work" || exit 2

for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null 2>&1 || { echo "$top: $tool not found" >&2; exit 2; }
done

# BUILD
if ! iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "benches/$top.sv" rtl/trim_sar.sv \
        model/column_model.sv >"$work/$top.build.log" 2>&1; then
    cat "$work/$top.build.log" >&2
    echo "$top: the bench does not build" >&2
    exit 2
fi

# RUN
timeout 1800 vvp -n "$work/$top.vvp" >"$work/$top.log" 2>&1
status=$?
cat "$work/$top.log"
if [ "$status" -ne 0 ]; then
    echo "$top: vvp exit $status" >&2
    exit 2
fi
if ! grep -qx "finished $top" "$work/$top.log"; then
    echo "$top: the bench stopped before its end" >&2
    exit 2
fi
for figure in "$@"; do
    if ! grep -Eq "^${figure//./\\.} = [0-9]+$" "$work/$top.log"; then
        echo "$top: $figure not printed" >&2
        exit 2
    fi
done
