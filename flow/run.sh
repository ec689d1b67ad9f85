#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : lane block and 16-lane top through ORFS, then timing
# ----------------------------------------------------------------------------
# run.sh [RUN_FOLDER]   default: build/flow; FLOW_THREADS sets the threads (4)

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
threads=${FLOW_THREADS:-4}

# The flow's budget is 12 GB. A step that needs more stops here rather than
# pressing on the machine's other jobs (the top's router reached 20 GB).
ulimit -v $((12 * 1024 * 1024))

# run-time copy of the configuration and RTL
rm -rf "$run/design" "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/timing"
mkdir -p "$run/design/rtl" "$run/timing"
cp -r "$root/flow/." "$run/design/"
cp "$root"/rtl/*.sv "$run/design/rtl/"

orfs() {
    local config=$1
    shift
    make -C "$FLOW_HOME" --no-print-directory WORK_HOME="$run" NUM_CORES="$threads" \
        DESIGN_CONFIG="$run/design/$config" "$@"
}

# ----------------------------------------------------------------------------
# Lane block
# ----------------------------------------------------------------------------
# With CORNERS set, the abstract comes as lane_slow.lib and lane_fast.lib.
# The top's synthesis maps at the slow corner, so its single view is the slow one.

orfs lane/config.mk generate_abstract
block=$run/results/asap7/gemtwin_lane/base
cp "$block/lane_slow.lib" "$block/lane_typ.lib"

# ----------------------------------------------------------------------------
# Top
# ----------------------------------------------------------------------------

orfs config.mk

# ----------------------------------------------------------------------------
# Timing, one session a corner
# ----------------------------------------------------------------------------

top=$run/results/asap7/gemtwin/base
for corner in slow fast; do
    for design in lane gemtwin_logic; do
        if [ "$design" = lane ]; then results=$block; else results=$top; fi
        TIMING_DESIGN=$design TIMING_CORNER=$corner TIMING_RESULTS=$results \
        TIMING_REPORT=$run/timing/${design}_$corner.rpt LANE_RESULTS=$block \
            orfs config.mk run RUN_SCRIPT="$run/design/timing.tcl" \
            > "$run/timing/${design}_$corner.log" 2>&1
    done
done
