#!/usr/bin/env bash
set -euo pipefail
flow_sources=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh RUN_FOLDER}")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$work"

# stock flow up to the final report, without the GDS
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$flow_sources/config.mk" WORK_HOME="$work" \
  "$work/logs/sky130hd/slake_ctrl/base/6_report.log"

# one corner a session
for corner in slow fast; do
  SLAKE_RUN="$work" SLAKE_CORNER="$corner" SLAKE_SDC="$flow_sources/slake_ctrl.sdc" \
    openroad -no_init -no_splash -exit "$flow_sources/corner_timing.tcl" > "$work/timing_$corner.log"
done
