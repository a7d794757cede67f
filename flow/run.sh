#!/usr/bin/env bash
# lr_control through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# start from an empty run folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# run the stock flow to the filled layout
echo "flow: running the stock flow in $work on $cores threads"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
}
echo "flow: done in $(( $(date +%s) - start )) s"

# time the final layout and take its power
results=$work/results/ihp-sg13g2/lr_control/base
PROJECT_ROOT="$root" FLOW_RESULTS="$results" \
    openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 || {
    tail -n 20 "$work/timing.log" >&2
    echo "flow: timing of the final layout failed, see $work/timing.log" >&2
    exit 1
}

# print the figures for sign-off
cd "$root"
python3 -m lector_rail.flow "$work"
