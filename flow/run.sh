#!/usr/bin/env bash
# ============================================================================
# run.sh    tislope_ctrl through the stock ORFS flow, sky130hd
# ============================================================================
#
# Usage: bash flow/run.sh [WORK_DIR]     (default build/flow)

set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT is not set: export PDK_ROOT=/opt/pdk}"
: "${FLOW_HOME:=/opt/orfs/flow}"
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)

# Every core, because signoff starts this testbench after the converter's
# and it runs mostly alone at the end. signoff sets OMP_NUM_THREADS=1 for
# its testbenches, which nproc obeys, so the cores are counted without it.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$FLOW_HOME" NUM_CORES="$cores" "$@"
}

# Every run starts from nothing, so no stage is taken from an older one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
flow_make finish
flow_make drc

# OpenSTA at each corner on the routed result
results="$work/results/sky130hd/tislope_ctrl/base"
reports="$work/reports/sky130hd/tislope_ctrl/base"
RESULTS_DIR="$results" REPORTS_DIR="$reports" \
    openroad -no_init -threads 1 -exit flow/timing.tcl > "$work/timing.log" 2>&1 ||
    { tail -20 "$work/timing.log"; exit 1; }

echo "flow took $(( $(date +%s) - start )) s" | tee "$work/elapsed.txt"
