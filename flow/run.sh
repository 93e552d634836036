#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
reports=$work/reports/ihp-sg13g2/ctrl/base

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: OpenROAD-flow-scripts failed, log in build/flow/flow.log" >&2
  exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

# SPICE VIEW
# The committed spice/ctrl.spice must equal this one.
tclsh tools/ctrl_spice.tcl "$work/results/ihp-sg13g2/ctrl/base/6_final.v" "$work/ctrl.spice"

# FIGURES
tclsh flow/figures.tcl "$reports"
