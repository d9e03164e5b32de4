#!/bin/sh
# ============================================================================
# run.sh                    stock OpenROAD flow for bunip_ctrl
# ============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Every file the flow writes goes under the work folder, never into the
# flow's own tree.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish drc
