#!/usr/bin/env bash
# ctrl's reset test in Icarus, on the RTL and on the gate netlist of make ctrl
set -euo pipefail

cell_verilog="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$work"

[ -f build/ctrl/ctrl.v ] || { echo "reset.sh: build/ctrl/ctrl.v is missing (make ctrl)" >&2; exit 1; }

iverilog -g2012 -s reset_tb -o "$work/rtl.vvp" benches/reset_tb.sv rtl/ctrl.sv
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s reset_tb -o "$work/gates.vvp" \
    benches/reset_tb.sv build/ctrl/ctrl.v "$cell_verilog/primitives.v" "$cell_verilog/sky130_fd_sc_hd.v"

total=0
for view in rtl gates; do
    vvp -n "$work/$view.vvp" > "$work/$view.log"
    sed "s/^/$view: /" "$work/$view.log" >&2

    # a run that stops short of its count line fails the bench
    count=$(sed -n 's/^reset_tb: \([0-9]*\) unknown$/\1/p' "$work/$view.log")
    [ -n "$count" ] || { echo "reset.sh: $view run printed no count" >&2; exit 1; }
    total=$((total + count))
done

echo "unknown_outputs = $total"
[ "$total" -eq 0 ]
