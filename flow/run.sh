#!/bin/sh
# ==============================================================================
# run.sh    SAR controller through the stock ORFS flow
# ==============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

# Fresh work folder, or ORFS would keep stages from an older run
rm -rf "$work"
mkdir -p "$work"

# The stock flow's stages are not safe under a parallel make, so the -j and
# jobserver of a calling make (make test) are kept from it.
start=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log"
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

cd "$root"
python3 -m cercapsar.flow_figures "$work/logs/sky130hd/sar_ctrl/base" \
    "$work/reports/sky130hd/sar_ctrl/base"
