#!/bin/sh
set -e
: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$@"
}

orfs finish drc
orfs run RUN_SCRIPT="$flow/timing.tcl" RUN_LOG_NAME_STEM=gatmo_timing
