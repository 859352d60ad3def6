#!/bin/sh
# ctrl_sim: the logic bench in Icarus, on the RTL and on the gates that synthesis makes of it
set -eu
out=${SIGNOFF_DIR:-build/ctrl/sim}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# gates from the synthesis that writes ip/ctrl.spice
python3 rtl/ctrl_netlist.py "$out/ctrl.spice" --verilog "$out/ctrl_gates.v" --module ctrl_gates

# compile; the kit's cell models draw "sorry" lines for timing checks that Icarus skips, kept in the log
if ! iverilog -g2012 -o "$out/ctrl_tb.vvp" rtl/ctrl.sv "$out/ctrl_gates.v" rtl/ctrl_tb.sv \
    -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" > "$out/iverilog.log" 2>&1; then
  cat "$out/iverilog.log" >&2
  exit 1
fi

# run
vvp -n "$out/ctrl_tb.vvp"
