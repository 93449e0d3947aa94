#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER [TARGET]
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

flow_dir="$(cd "$(dirname "$0")" && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"
target="${2:-finish}"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    "$target"
