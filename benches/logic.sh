#!/bin/sh
# Self-checking bench and reset test of the calibration logic in Icarus.
set -eu
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/cal_fsm_tb.vvp" rtl/cal_fsm.sv benches/logic/cal_fsm_tb.sv
vvp -n "$out/cal_fsm_tb.vvp" >"$out/logic.log"
grep -E '^(cases|failures|x_outputs) = [0-9]+$' "$out/logic.log"
