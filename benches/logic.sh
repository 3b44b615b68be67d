#!/usr/bin/env bash
# ==============================================================================
# logic.sh                      self-test logic benches and reset test in Icarus
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A run counts only when it prints its figure exactly once, so a bench that
# stops early or prints garbage fails here instead of reading as zero. Each
# log goes to stderr, and the figures are printed once at the end.

count() {
    local name=$1 figure=$2 bench=$3 lines
    shift 3
    iverilog -g2012 -Wall -o "$work/$name.vvp" "$@" "$root/tests/logic/$bench" 2> "$work/$name.compile.log" \
        || { cat "$work/$name.compile.log" >&2; exit 1; }
    vvp -n "$work/$name.vvp" > "$work/$name.log"
    cat "$work/$name.log" >&2
    lines=$(grep -E "^$figure = [0-9]+$" "$work/$name.log" || true)
    if [[ $(grep -c . <<< "$lines") != 1 ]]; then
        echo "$name printed $figure other than once" >&2
        exit 1
    fi
    echo "${lines##* }"
}

selftest=$root/rtl/brurx_selftest.sv
model=$root/rtl/brurx_model.sv

bench=$(count bench failures        brurx_selftest_tb.sv       "$selftest")
loop=$(count  loop  failures        brurx_loop_tb.sv           "$selftest" "$model")
reset=$(count reset unknown_outputs brurx_selftest_reset_tb.sv "$selftest")

echo "bench_failures = $bench"
echo "loop_failures = $loop"
echo "failures = $((bench + loop))"
echo "unknown_outputs = $reset"
