#!/usr/bin/env bash
# Column controller through the stock OpenROAD flow on sky130hd; prints violations and slack
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
threads=${FLOW_THREADS:-2}
work="$root/build/flow"
platform=sky130hd
design=column_controller

# A stale run must never be read as this one
rm -rf "$work"
mkdir -p "$work"

if ! /usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
        make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$threads" \
        finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "controller_flow: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi
read -r wall user system < <(tail -n 1 "$work/time.txt")
awk -v w="$wall" -v u="$user" -v s="$system" -v t="$threads" \
    'BEGIN {printf "flow run: %.0f s wall, %.0f CPU-seconds, %d threads\n", w, u + s, t}'

/usr/bin/python3 tools/flow_figures.py \
    --metrics "$work/logs/$platform/$design/base/5_2_route.json" \
    --timing "$work/reports/$platform/$design/base/flow_timing.rpt"
