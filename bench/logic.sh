#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh   Icarus run of the mode decoder testbench
# ----------------------------------------------------------------------------
set -euo pipefail

cells="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# The kit's functional models give the instanced NAND cells.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/logic_tb.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" rtl/mode_ctrl.sv bench/logic_tb.sv
vvp -n "$work/logic_tb.vvp" > "$work/logic.log"
cat "$work/logic.log"

for figure in failures reset_unknowns; do
  if ! grep -Eq "^$figure = [0-9]+$" "$work/logic.log"; then
    echo "logic: no figure $figure" >&2
    exit 1
  fi
done
