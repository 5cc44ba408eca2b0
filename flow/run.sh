#!/usr/bin/env bash
# usage: flow/run.sh FOLDER
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
dest="$(mkdir -p "$1" && cd "$1" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

results="$dest/results/sky130hd/bort_trim/base"
reports="$dest/reports/sky130hd/bort_trim/base"

# stock flow, synthesis to the filled and routed block
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$dest" BORT_ROOT="$root" \
  finish >"$dest/flow.log" 2>&1 || { tail -30 "$dest/flow.log" >&2; exit 1; }

# timing at both corners on the extracted wires, and the antenna check
RESULTS_DIR="$results" BORT_ROOT="$root" \
  openroad -no_init -exit "$root/flow/report.tcl" >"$dest/report.log" 2>&1 \
  || { tail -30 "$dest/report.log" >&2; exit 1; }

tclsh "$root/scripts/verilog_spice.tcl" "$results/6_final.v" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >"$dest/bort_trim.spice"

tclsh "$root/scripts/flow_report.tcl" "$dest/report.log" "$reports/5_route_drc.rpt"
