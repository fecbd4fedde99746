#!/bin/sh
# ctrl_bench: compile and run the Icarus testbenches of emejit_ctrl.
set -eu

out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

run() {
    bench=$1
    figure=$2
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" -s "$bench" "tb/$bench.sv" rtl/emejit_ctrl.sv
    timeout 60 vvp -n "$out/$bench.vvp" > "$out/$bench.log"
    cat "$out/$bench.log"
    # A bench that stopped early prints no figure line: fail the command, not the figure.
    grep -q "^$figure = [0-9][0-9]*\$" "$out/$bench.log" || {
        echo "$bench printed no $figure" >&2
        exit 1
    }
}

run emejit_ctrl_tb failures
run emejit_ctrl_reset_tb unknown_outputs
