#!/bin/sh
# Run the stock OpenROAD flow on the sequencer in build/flow.
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
work="${FLOW_WORK:-$root/build/flow}"

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_THREADS:-2}" finish
