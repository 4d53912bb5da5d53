#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh   stock OpenROAD flow of the calibration logic
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?run_flow: FLOW_HOME is not set}"

# ---- fresh work area -------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# ---- synthesis to final report ---------------------------------------------
# The flow runs from its work area, so that files a step leaves in the current folder stay out of FLOW_HOME.
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="${NUM_CORES:-2}" finish 2>&1 | tee "$work/flow.log"
