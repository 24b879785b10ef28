#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh : stock OpenROAD flow on the sequencer
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
mkdir -p "$work"

# Flow
# A stale run would be reported as this one, so the work folder starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$flow_home" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow stopped, see $work/flow.log" >&2
    exit 2
fi

results="$work/results/ihp-sg13g2/kpath_sequencer/base"
reports="$work/reports/ihp-sg13g2/kpath_sequencer/base"

# Timing
if ! RESULTS_DIR="$results" PLATFORM_DIR="$flow_home/platforms/ihp-sg13g2" \
        KPATH_FLOW="$root/flow" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" \
        > "$work/timing.log" 2>&1; then
    tail -n 40 "$work/timing.log" >&2
    echo "error: timing report failed, see $work/timing.log" >&2
    exit 2
fi

# Figures
python3 "$root/flow/figures.py" "$work/timing.log" "$reports/5_route_drc.rpt" \
    "$work/logs/ihp-sg13g2/kpath_sequencer/base/5_2_route.log"
