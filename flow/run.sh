#!/bin/sh
# ============================================================================
# run.sh    rx_logic through the stock OpenROAD flow
# ============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME names the OpenROAD-flow-scripts flow folder}"
: "${DEMUX_DELAY_MAX_NS:?the demux bench gives DEMUX_DELAY_MAX_NS}"
: "${DEMUX_DELAY_MIN_NS:?the demux bench gives DEMUX_DELAY_MIN_NS}"

rm -rf "$work/orfs"
mkdir -p "$work/orfs"

export PROJECT_ROOT="$root" DEMUX_DELAY_MAX_NS DEMUX_DELAY_MIN_NS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=3 finish
