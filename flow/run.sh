#!/usr/bin/env bash
# usage: flow/run.sh [VARIABLE=VALUE ...], extra ORFS variables for a trial run
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# The flow runs in its own folder, because some steps write into the working directory.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Routing takes most of the flow's time and uses every core it is given. signoff sets
# OMP_NUM_THREADS=1 for its simulators, and nproc would report that instead of the cores.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# OpenMP threads that wait at a barrier spin by default. Beside the converter's simulations that
# took global placement from under one minute to four, so waiting threads sleep instead.
export OMP_WAIT_POLICY=PASSIVE
orfs=(make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$cores" "$@")
"${orfs[@]}" finish

# ACTIVITY
# The routed netlist runs in Icarus on the kit's cell models, once in normal frames and once in
# power-down, and report.tcl reads each dump for the power at typical.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p power
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s power_bench -o power/bench.vvp \
  "$root/flow/power_bench.sv" results/sky130hd/gilt_radix_logic/base/6_final.v \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n power/bench.vvp +vcd=power/normal.vcd > power/normal.log
vvp -n power/bench.vvp +vcd=power/power_down.vcd +power_down > power/power_down.log
export NORMAL_VCD=$work/power/normal.vcd POWER_DOWN_VCD=$work/power/power_down.vcd

"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_corners
