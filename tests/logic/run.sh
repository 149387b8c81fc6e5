#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic: $tool is not installed" >&2; exit 1; }
done

# Reads one "name = N" line from a log, and stops the run if it is missing.
figure() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
    if [[ $(wc -l <<<"$value") -ne 1 || -z $value ]]; then
        echo "logic: no single '$2 = N' line in $1" >&2
        exit 1
    fi
    echo "$value"
}

# COMPILE AND RUN
for bench in arl_ctrl_tb arl_ctrl_reset_tb; do
    rm -f "$out/$bench.vvp" "$out/$bench.log"
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" -s "$bench" \
        rtl/arl_ctrl.sv "tests/logic/$bench.sv"
    vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1 || {
        cat "$out/$bench.log" >&2
        echo "logic: $bench stopped" >&2
        exit 1
    }
    grep -E '^(FAIL|UNKNOWN)' "$out/$bench.log" || true
done

# SUMMARY
bench_failures=$(figure "$out/arl_ctrl_tb.log" failures)
reset_failures=$(figure "$out/arl_ctrl_reset_tb.log" failures)
unknown=$(figure "$out/arl_ctrl_reset_tb.log" unknown_outputs)
echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $unknown"
