#!/bin/sh
# ctrl_bench: the Icarus testbenches of emejit_ctrl, on the RTL and on the simulated netlist.
set -eu

out=${SIGNOFF_DIR:-build/tb}
netlist=${SIGNOFF_NETLIST:-build/rtl/emejit_ctrl.spice}
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# The gate-level netlist that the transistor benches simulate, on the kit's cell models
python3 rtl/spice2verilog.py "$netlist" emejit_ctrl "$kit/sg13g2_stdcell.v" "$out/emejit_ctrl_netlist.v"

# The sampler's model with the loop's design values (doc/design.md, "Loop values") rather than a
# corner's: the bench checks when the held output is valid, not how accurate it is.
model_args="+r1=14.06e3 +c1=8.91e-12 +r2=10e3 +c2=2.05e-12 +co=4e-12 +cf=4e-12 +cl=0.5e-12
  +gain1=1000 +gain2=1000 +tau1=1.2e-9 +tau2=3e-9 +ds=10.7e-9 +d1_start=1.5e-9 +d1_width=8.7e-9
  +d2_start=11.5e-9 +pedestal_offset=0 +pedestal_gain=0 +pedestal_cubic=0 +pedestal_quintic=0
  +residue_small=0 +residue_large=0 +vmax=0.9 +step=0.25e-9"

failures=0
unknown_outputs=0

# run BENCH LEVEL FIGURE SOURCES...: prints the bench's log with its figure renamed
# FIGURE_LEVEL, and sets the shell variable FIGURE to the sum over the levels.
run() {
    bench=$1
    level=$2
    figure=$3
    shift 3
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.$level.vvp" \
        -s "$bench" "tb/$bench.sv" "$@" > "$out/$bench.$level.compile.log" 2>&1 || {
        grep -v "ifnone with an edge-sensitive path" "$out/$bench.$level.compile.log" >&2
        echo "$bench ($level) did not compile" >&2
        exit 1
    }
    # shellcheck disable=SC2086
    timeout 60 vvp -n "$out/$bench.$level.vvp" $model_args > "$out/$bench.$level.log"
    # A bench that stopped early prints no figure line: fail the command, not the figure.
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$bench.$level.log")
    if [ -z "$value" ]; then
        cat "$out/$bench.$level.log"
        echo "$bench ($level) printed no $figure" >&2
        exit 1
    fi
    sed "s/^$figure = /${figure}_$level = /" "$out/$bench.$level.log"
    eval "$figure=\$((\$$figure + value))"
}

# The kit's cell models carry specify blocks that Icarus reports and ignores.
cells="$out/emejit_ctrl_netlist.v $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v"

run emejit_ctrl_tb rtl failures rtl/emejit_ctrl.sv model/emejit_model.sv
run emejit_ctrl_tb netlist failures $cells model/emejit_model.sv
run emejit_ctrl_reset_tb rtl unknown_outputs rtl/emejit_ctrl.sv
run emejit_ctrl_reset_tb netlist unknown_outputs $cells

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
