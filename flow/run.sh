#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"

# the flow tracks files, not settings, so every run starts from an empty folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc can hang under a long TMPDIR
export TMPDIR=/tmp

# stop at the final report, which times the routed block on extracted parasitics at both corners
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    "$work/logs/ihp-sg13g2/alap_ctrl/base/6_report.log"
