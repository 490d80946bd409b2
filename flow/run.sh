#!/usr/bin/env bash
# Stock ORFS flow of lane_logic: flow/run.sh [RUN_FOLDER], build/flow by default
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$(realpath -m "${1:-$root/build/flow}")"
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not name the flow folder of OpenROAD-flow-scripts" >&2
    exit 1
fi

# Yosys's abc can hang with TERM unset and a long TMPDIR, as a CI runner may have them
export TMPDIR=/tmp

# a fresh copy of the sources, so nothing runs from the tracked tree
rm -rf "$out/design" "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$out/design/rtl"
cp "$root"/flow/config.mk "$root"/flow/*.sdc "$root"/flow/*.tcl "$out/design/"
cp "$root"/rtl/*.sv "$out/design/rtl/"

make -C "$FLOW_HOME" DESIGN_CONFIG="$out/design/config.mk" WORK_HOME="$out" finish
