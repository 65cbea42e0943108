#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export NUM_CORES=${NUM_CORES:-2}

# Run every stage into the work folder
echo "run_flow: $work, $NUM_CORES cores"
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/scripts/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="$NUM_CORES" \
    finish 2>&1 | tee "$work/flow.log"

# Check that the preserved cells came through
results="$work/results/ihp-sg13g2/kudsa13_ctrl/base"
python3 "$root/scripts/flow/check_preserved.py" "$results/6_final.v"
echo "run_flow: done"
