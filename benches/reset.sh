#!/usr/bin/env bash
# ctrl's reset test in Icarus: on the RTL and the gate netlist of make ctrl, or on the netlists
# given as NAME=PATH (the flow passes its routed netlist)
set -euo pipefail

cell_verilog="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$work"

views=("$@")
if [ ${#views[@]} -eq 0 ]; then
    [ -f build/ctrl/ctrl.v ] || { echo "reset.sh: build/ctrl/ctrl.v is missing (make ctrl)" >&2; exit 1; }
    iverilog -g2012 -s reset_tb -o "$work/rtl.vvp" benches/reset_tb.sv rtl/ctrl.sv
    views=(gates=build/ctrl/ctrl.v)
    names=(rtl)
else
    names=()
fi

for view in "${views[@]}"; do
    name=${view%%=*}
    netlist=${view#*=}
    [ "$name" != "$view" ] && [ -f "$netlist" ] || { echo "reset.sh: no netlist in '$view'" >&2; exit 1; }
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s reset_tb -o "$work/$name.vvp" \
        benches/reset_tb.sv "$netlist" "$cell_verilog/primitives.v" "$cell_verilog/sky130_fd_sc_hd.v"
    names+=("$name")
done

total=0
for name in "${names[@]}"; do
    vvp -n "$work/$name.vvp" > "$work/$name.log"
    sed "s/^/$name: /" "$work/$name.log" >&2

    # a run that stops short of its count line fails the bench
    count=$(sed -n 's/^reset_tb: \([0-9]*\) unknown$/\1/p' "$work/$name.log")
    [ -n "$count" ] || { echo "reset.sh: $name run printed no count" >&2; exit 1; }
    total=$((total + count))
done

echo "unknown_outputs = $total"
[ "$total" -eq 0 ]
