#!/bin/sh
# ============================================================================
# run.sh                    stock OpenROAD flow for bunip_ctrl
# ============================================================================

set -eu
: "${FLOW_HOME:?names the OpenROAD flow scripts}"
: "${PDK_ROOT:?names the folder that holds sky130A}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Every file the flow writes goes under the work folder, never into the
# flow's own tree.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish drc
