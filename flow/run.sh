#!/usr/bin/env bash
# OpenROAD flow of seltap_ctrl into build/flow, then its sign-off figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

# Start empty so that no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    echo "the flow failed; the end of $work/flow.log:" >&2
    tail -n 40 "$work/flow.log" >&2
    exit 1
fi

cd "$root"
python3 -m flow.figures "$work"
