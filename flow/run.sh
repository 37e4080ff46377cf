#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on sky130hd, then each corner timed on its own
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
results=$work/results/sky130hd/daerc_sequencer/base
logs=$work/logs/sky130hd/daerc_sequencer/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules_dir=$PDK_ROOT/sky130A/libs.tech/openlane

# Yosys's abc can hang under a long TMPDIR, so the flow gets a short one.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# Flow. Under make ci this script runs inside make -k -j, whose flags reach a nested make through
# MAKEFLAGS, and the stock Makefile then stops at once on "No rule to make target
# .../2_1_floorplan.sdc", a file that one of its steps writes on the side. It gets a make of its own.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow failed" >&2; exit 1; }
[ -s "$results/6_final.odb" ] || { echo "no 6_final.odb" >&2; exit 1; }

# Router violations on the final route
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json")
[[ $violations =~ ^[0-9]+$ ]] || { echo "no violation count in 5_2_route.json" >&2; exit 1; }

# The slow corner takes the largest RC and the fast one the smallest.
time_corner() {
  local corner=$1 lib=$2 rules=$3
  STA_ODB=$results/6_final.odb STA_LIB=$lib_dir/$lib STA_RULES=$rules_dir/$rules \
  STA_SPEF=$work/sta_$corner.spef \
    openroad -no_init -threads 2 -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; echo "timing at $corner failed" >&2; exit 1; }
}
time_corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre
time_corner fast sky130_fd_sc_hd__ff_100C_1v95.lib rules.openrcx.sky130A.min.calibre

# Worst over both corners
worst() {
  local figure=$1 corner value result=""
  for corner in slow fast; do
    value=$(sed -n "s/^$figure = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p" "$work/sta_$corner.log")
    [[ $(wc -l <<< "$value") -eq 1 && -n $value ]] \
      || { echo "no single $figure at $corner" >&2; return 1; }
    result=$(awk -v a="$value" -v b="${result:-$value}" 'BEGIN { print (a < b) ? a : b }')
  done
  echo "$result"
}
setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
