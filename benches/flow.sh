#!/usr/bin/env bash
# ==============================================================================
# flow.sh                     OpenROAD flow of the self-test logic and slack
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
base=ihp-sg13g2/brurx_selftest/base

mkdir -p "$work"
export TMPDIR=/tmp

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The flow's own LVS target fails as installed, so the run stops at finish.

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow failed; see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

FLOW_RESULTS=$work/results/$base \
SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1
cat "$work/timing.log"

python3 - "$work/logs/$base/5_2_route.json" "$work/timing.log" <<'PYTHON'
import json
import re
import sys

route, timing = sys.argv[1], open(sys.argv[2]).read()
violations = json.load(open(route))["detailedroute__route__drc_errors"]
setup = re.findall(r"^worst slack max (\S+)$", timing, re.M)
hold = re.findall(r"^worst slack min (\S+)$", timing, re.M)
if len(setup) != 1 or len(hold) != 1 or re.search(r"^\[ERROR", timing, re.M):
    sys.exit("flow: the timing report has no single worst setup and hold slack")
print(f"route_violations = {int(violations)}")
print(f"setup_slack_ns = {float(setup[0]):.4f}")
print(f"hold_slack_ns = {float(hold[0]):.4f}")
PYTHON
