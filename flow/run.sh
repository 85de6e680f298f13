#!/bin/sh
# ----------------------------------------------------------------------
# run.sh  Tuning logic through the stock OpenROAD flow
# ----------------------------------------------------------------------

set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

rm -rf "$work"
mkdir -p "$work"

# Run from the work folder, because OpenROAD writes scratch files into
# its own working directory
cd "$work"
make -f "$FLOW_HOME/Makefile" \
     DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" \
     NUM_CORES="${FLOW_CORES:-2}" \
     finish > "$work/flow.log" 2>&1
