#!/usr/bin/env bash
# tp_ctrl through the stock flow into build/flow, then each corner's timing of the routed layout.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK_ROOT

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-2}")
var() { "${orfs[@]}" -s "print-$1" | sed -n "s|^$1: ||p"; }

rm -rf "$work"
mkdir -p "$work/sta"
results=$(var RESULTS_DIR)
logs=$(var LOG_DIR)

# FLOW
# Synthesis to the final stage; the flow's own lvs is left out (it fails as installed)
"${orfs[@]}" finish

# TIMING
# One session a corner, slow first
for corner in slow fast; do
  lib=$(var "${corner^^}_LIB_FILES")
  [ -n "$lib" ] || { echo "run.sh: no Liberty for $corner" >&2; exit 1; }
  TP_CORNER=$corner TP_LIB=$lib TP_ODB=$results/6_final.odb TP_SPEF=$results/6_final.spef \
  TP_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -no_splash -threads 1 "$root/flow/sta.tcl" > "$work/sta/$corner.rpt"
  grep -E '^(worst slack|cells|core_area_um2)' "$work/sta/$corner.rpt" | sed "s/^/$corner: /"
done

# ROUTING DRC
# The detailed router's count after its last iteration
drc=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1) || {
  echo "run.sh: no violation count in $logs/5_2_route.log" >&2; exit 1; }
echo "detailed route: $drc"
echo "netlist: $results/6_final.v"
