#!/bin/sh
# Flow run of pll_ctrl

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-2}

# Clear the last run so that every report is this run's
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

echo "flow of pll_ctrl in $work on $cores cores"
exec make -f "${FLOW_HOME:?FLOW_HOME must point at the flow}/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
