#!/usr/bin/env bash
# Stock OpenROAD flow on asstrim_ctrl, then its slack and routing figures
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"
threads="${FLOW_THREADS:-2}"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# A fresh work folder, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

export ASSTRIM_ROOT="$root"
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$threads" \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
  }

python3 "$root/scripts/flow_figures.py" "$work" sky130hd asstrim_ctrl
