#!/usr/bin/env bash
# ragtempsense control through OpenROAD
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: no OpenROAD flow in $FLOW_HOME" >&2
    exit 1
fi

# start from an empty work area
# The flow tracks none of its own settings, so every run starts clean.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# run each stage, its output to the log
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$stage" >>"$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        echo "flow: $stage failed, log in $work/flow.log" >&2
        exit 1
    fi
done

echo "flow: done, reports under $work/reports"
