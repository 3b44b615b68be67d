#!/usr/bin/env bash
# ==============================================================================
# logic.sh                      self-test logic bench and reset test in Icarus
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
rtl=$root/rtl/brurx_selftest.sv

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# A run counts only when it prints its figure exactly once, so a bench that
# stops early or prints garbage fails here instead of reading as zero.

run() {
    local name=$1 bench=$2 figure=$3 count
    iverilog -g2012 -Wall -o "$work/$name.vvp" "$rtl" "$root/tests/logic/$bench"
    vvp -n "$work/$name.vvp" > "$work/$name.log"
    cat "$work/$name.log"
    count=$(grep -c -E "^$figure = [0-9]+$" "$work/$name.log" || true)
    if [[ $count != 1 ]]; then
        echo "$name printed $figure $count times" >&2
        exit 1
    fi
}

run bench brurx_selftest_tb.sv       failures
run reset brurx_selftest_reset_tb.sv unknown_outputs
