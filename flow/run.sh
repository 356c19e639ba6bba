#!/usr/bin/env bash
# usage: flow/run.sh [RUN_FOLDER], build/flow by default
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
project=$(dirname "$flow")
mkdir -p "${1:-$project/build/flow}"
run=$(cd "${1:-$project/build/flow}" && pwd)
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "flow: no OpenROAD flow at FLOW_HOME" >&2; exit 1; }

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$run")
results=$run/results/asap7/dll_ctrl/base
cells=$FLOW_HOME/platforms/asap7/verilog/stdcell
cd "$run"

libraries() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

final() {
  LIBRARIES="$(libraries "$1")" ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$flow/dll_ctrl.sdc \
    VCD=$run/activity.vcd openroad -no_init -no_splash -exit -threads 2 "$flow/$2" > "$3" 2>&1
}

# stock flow
"${orfs[@]}" > flow.log 2>&1 || { tail -n 20 flow.log >&2; exit 1; }

# timing at each library alone
final WC_NLDM_LIB_FILES timing.tcl timing_slow.rpt
final BC_NLDM_LIB_FILES timing.tcl timing_fast.rpt

# tracking activity, on the RTL and on the routed netlist
iverilog -g2012 -s tb_activity -o activity_rtl.vvp "$flow/tb_activity.sv" "$project"/rtl/dll_code_map.sv \
  "$project"/rtl/dll_ctrl.sv
vvp -n activity_rtl.vvp > activity_rtl.log
iverilog -g2012 -s tb_activity -o activity_gates.vvp "$flow/tb_activity.sv" "$results/6_final.v" \
  "$cells"/asap7sc7p5t_{AO,INVBUF,OA,SIMPLE}_RVT_TT_201020.v "$cells"/asap7sc7p5t_SEQ_RVT_TT_220101.v \
  2> activity_gates_build.log
vvp -n activity_gates.vvp +vcd="$run/activity.vcd" > activity_gates.log

# power at the typical library
final TC_NLDM_LIB_FILES power.tcl power.rpt
