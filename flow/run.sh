#!/bin/sh
# ctrl_flow: emejit_ctrl placed and routed by the kit's stock ORFS flow, then its figures.
set -eu

root=$(pwd)
orfs=${ORFS_FLOW:-/opt/orfs/flow}
work=$root/build/flow
threads=${FLOW_THREADS:-2}

netlist=${SIGNOFF_NETLIST:-build/rtl/emejit_ctrl.spice}
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

rm -rf "$work"
mkdir -p "$work"

# The simulated netlist, with tie cells where it ties a pin to a supply
python3 rtl/spice2verilog.py "$netlist" emejit_ctrl "$kit" "$work/emejit_ctrl.v" --ties

flow() {
    make -C "$orfs" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" \
        FLOW_NETLIST="$work/emejit_ctrl.v" WORK_HOME="$work" NUM_CORES="$threads" "$@"
}

# Through the final report, without the merged GDS, which no figure needs
if ! flow "$work/logs/ihp-sg13g2/emejit_ctrl/base/6_report.log" > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "the ORFS flow stopped (build/flow/flow.log)" >&2
    exit 1
fi

RESULTS_DIR=$work/results/ihp-sg13g2/emejit_ctrl/base \
REPORTS_DIR=$work/reports/ihp-sg13g2/emejit_ctrl/base \
PLATFORM_DIR=$orfs/platforms/ihp-sg13g2 \
FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads "$threads" -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    tail -40 "$work/report.log"
    echo "the timing and violation report failed (build/flow/report.log)" >&2
    exit 1
}
grep "^corner \|^[a-z_]* = " "$work/report.log"
