#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# chopcore.sh    stock ORFS flow and routed figures of the clock core
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PROJECT_ROOT=$root FLOW_WORK=$work
results=$work/results/ihp-sg13g2/sabinamp_chopcore/base

for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "chopcore flow: missing tool $tool"; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "chopcore flow: no ORFS under $flow_home"; exit 1; }
test -d "$PDK_ROOT/ihp-sg13g2" || { echo "chopcore flow: no IHP SG13G2 kit under $PDK_ROOT"; exit 1; }
# Every run starts afresh, since ORFS does not track the config or the hooks.
rm -rf "$work"
mkdir -p "$work"

# Hooks
# Tracks on the cells' grid (0.48 um across, 0.42 um up), which the
# platform's own tracks miss.
{
  for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
  done
  echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
  echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > "$work/tracks.tcl"

# The clock gate keeps its kit cell, and clk keeps the gate as its only
# load. Supplies are connected first, because global_connect skips a cell
# that is marked do not touch.
cat > "$work/preserve.tcl" <<'TCL'
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells gate]
set_dont_touch [get_nets clk]
TCL

# Flow
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish

# Routed figures
cat > "$work/figures.tcl" <<'TCL'
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [format %.3f [sta::worst_slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ns = [format %.3f [sta::worst_slack -corner $corner -min]]"
}

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set fill 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    incr fill
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts "cells = $cells"
puts "fill_cells = $fill"
puts "cell_area_um2 = [format %.1f $area]"
puts "die_um = [format %.1f [expr {double([$die dx]) / $micron}]]"
puts "antenna_violations = [check_antennas]"
TCL

kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
RESULTS=$results \
SLOW_LIB_FILES=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB_FILES=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -exit -no_init -threads 2 "$work/figures.tcl" > "$work/figures.log" 2>&1
violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\).*/\1/p' \
  "$work/logs/ihp-sg13g2/sabinamp_chopcore/base/5_2_route.log" | tail -1)

echo "---- chopcore flow, routed ----"
echo "route_violations = ${violations:?no detailed-route count in the route log}"
grep -E '^[a-z_0-9]+ = ' "$work/figures.log"
test "$(grep -cE '^[a-z_0-9]+ = [-0-9.]+$' "$work/figures.log")" -eq 9 || {
  echo "chopcore flow: figures incomplete, see $work/figures.log"; exit 1; }
