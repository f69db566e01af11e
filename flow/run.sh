#!/bin/sh
# stock OpenROAD-flow-scripts run of steer_ctrl, every output under build/flow
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
