#!/usr/bin/env bash
# Busro calibration logic through OpenROAD
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
log=$work/flow.log

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the tools
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow in $flow_home"

# Keep the flags of a calling make away from ORFS's make
# Under make -k -j (make bench-times), its floorplan steps ran out of order and stopped on
# a missing 2_1_floorplan.sdc.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty work area
# One thread, because the sign-off run keeps every core busy, and with eight threads
# global placement spent 330 s of CPU against 4 s on one, with the same slacks.
threads=1
rm -rf "$work"
mkdir -p "$work"
orfs=(make --no-print-directory --file="$flow_home/Makefile" FLOW_HOME="$flow_home"
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=$threads)
results=$work/results/ihp-sg13g2/busro_cal/base
reports=$work/reports/ihp-sg13g2/busro_cal/base
logs=$work/logs/ihp-sg13g2/busro_cal/base

# Run the stages one at a time
# Make runs in the work area because the final stage leaves scratch files in its directory.
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! (cd "$work" && "${orfs[@]}" "$stage") >>"$log" 2>&1; then
    tail -n 40 "$log" >&2
    fail "$stage failed, see $log"
  fi
done

# Check the layout against the kit's rules
# Density is left out because it is checked on the whole chip, and the block has no fill.
echo "flow: layout rules"
[ -s "$results/6_final.gds" ] || fail "$results/6_final.gds is missing"
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  >"$logs/drc.log" 2>&1 || fail "layout rules failed, see $logs/drc.log"

# Time the routed design at both corners
echo "flow: timing at the slow and fast corners"
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || fail "$file is missing"
done
if ! (cd "$work" && "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_timing.tcl" RUN_LOG_NAME_STEM=7_timing) \
  >"$work/timing.log" 2>&1; then
  tail -n 40 "$work/timing.log" >&2
  fail "timing failed, see $work/timing.log"
fi

# Read the last number after a pattern in a log
number() {
  local value
  value=$(sed -nE "s/.*$2[^0-9-]*(-?[0-9]+(\.[0-9]+)?).*/\1/p" "$1" | tail -n 1)
  [ -n "$value" ] || fail "no '$2' in $1"
  echo "$value"
}

# Take the worst slack over both corners
setup=
hold=
for corner in slow fast; do
  corner_setup=$(number "$work/timing.log" "^busro setup_slack_${corner}_ns")
  corner_hold=$(number "$work/timing.log" "^busro hold_slack_${corner}_ns")
  echo "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

# Count the violations
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"
[ -f "$reports/drt_antennas.log" ] || fail "$reports/drt_antennas.log is missing"
declare -A count
count[routing]=$(number "$logs/5_2_route.log" "Number of violations =")
count[antenna_nets]=$(number "$logs/5_2_route.log" "ANT-0002. Found")
count[antenna_pins]=$(number "$logs/5_2_route.log" "ANT-0001. Found")
count[layout_rules]=$(number "$logs/drc.log" "^Number of DRC errors:")
for key in unrouted_nets max_slew_violations max_capacitance_violations max_fanout_violations; do
  count[$key]=$(number "$work/timing.log" "^busro $key")
done
violations=0
for key in routing antenna_nets antenna_pins layout_rules unrouted_nets \
  max_slew_violations max_capacitance_violations max_fanout_violations; do
  [[ ${count[$key]} =~ ^[0-9]+$ ]] || fail "$key count '${count[$key]}' is not a whole number"
  echo "flow: $key ${count[$key]}"
  violations=$((violations + count[$key]))
done
cells=$(number "$work/timing.log" "^busro cells")
area=$(number "$work/timing.log" "^busro core_area_um2")

echo "cells = $cells"
echo "core_area_um2 = $area"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
