#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh    RTL to routed sequencer and its timing figures
# ------------------------------------------------------------------------------

set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Stock flow, synthesis to final report
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }

# Figures at both corners
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    run RUN_SCRIPT="$flow_dir/figures.tcl" RUN_LOG_NAME_STEM=figures \
    > "$work/figures.log" 2>&1 || { tail -40 "$work/figures.log" >&2; exit 1; }
cat "$work/reports/sky130hd/test_sequencer/base/figures.txt"
