#!/usr/bin/env bash
# stock OpenROAD flow of test_control, then sign-off timing of the routed block
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# place and route
start=$(date +%s)
if ! make --no-print-directory -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# timing with derates, one corner for each session
export RESULTS_DIR="$work/results/sky130hd/test_control/base"
export REPORTS_DIR="$work/reports/sky130hd/test_control/base"
for corner in slow fast; do
    if ! TIMING_CORNER=$corner sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        cat "$work/sta_$corner.log" >&2
        echo "flow: timing at $corner failed" >&2
        exit 1
    fi
done
