#!/usr/bin/env bash
# SAR sequencer through the stock flow
set -euo pipefail

# Run folder from signoff, or the first argument
run_dir=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run_dir" ]; then
    echo "usage: $0 RUN_DIR (or SIGNOFF_DIR set by signoff)" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$flow_home/Makefile" ]; then
    echo "flow: the stock flow is not in $flow_home (set FLOW_HOME)" >&2
    exit 1
fi

# Start from an empty work folder inside the run folder
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work=$run_dir/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# Run the flow to the final database
# Its log stays off stdout, where signoff reads the figures.
if ! "${orfs[@]}" finish > "$run_dir/flow.log" 2>&1; then
    tail -n 40 "$run_dir/flow.log" >&2
    echo "flow: a step of the stock flow failed, see $run_dir/flow.log" >&2
    exit 1
fi

# Report each corner on the final database
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=slack \
        > "$run_dir/slack.log" 2>&1; then
    tail -n 40 "$run_dir/slack.log" >&2
    echo "flow: the slack reports failed, see $run_dir/slack.log" >&2
    exit 1
fi

# Print the figures
design=ihp-sg13g2/sar_sequencer/base
PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH} python3 -m gisamp.flow "$work/logs/$design/5_2_route.log" "$work/reports/$design"
