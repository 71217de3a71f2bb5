#!/bin/sh
# Logic through OpenROAD-flow-scripts on sky130hd; prints slack and route violations.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
logs="$work/logs/sky130hd/myschop_logic/base"

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Every run starts empty, so that no report of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"

# abc can hang where TMPDIR is long
export TMPDIR=/tmp

start=$(date +%s)
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        MYSCHOP_ROOT="$root" \
        NUM_CORES="${FLOW_CORES:-2}" \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed; see $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s" >&2

cd "$root"
python3 -m measure.flow_report "$logs"
