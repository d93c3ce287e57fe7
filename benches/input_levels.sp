* input_levels: switching thresholds of the first gates behind CLK, EN and RANGE
.csparam half_v={vdd/2}
.csparam supply_v={vdd}

* A slow ramp in place of a DC sweep, because clkgen's latch fails to converge at most DC points
* at ss_cold. At 18 mV/us a gate's few-ns delay moves the threshold by well under 0.1 mV.
.param ramp=100u
.csparam ramp_s={ramp}

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {ramp} {vdd})
ven en 0 pwl(0 0 {ramp} {vdd})
vrange range 0 pwl(0 0 {ramp} {vdd})

* ctrl's input buffers (netlist/ctrl.spice)
xclk_buf clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xen_buf en 0 0 vdd vdd en_buf sky130_fd_sc_hd__buf_1
xrange_buf range 0 0 vdd vdd range_buf sky130_fd_sc_hd__buf_1

* clkgen's gated input stage, enabled as it runs once bias_en is high
xgen clk vdd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

.control
set num_threads=1
set half = "$&half_v"
tran 10n $&ramp_s 0 20n

meas tran clk_ctrl_v find v(clk) when v(clk_buf)=$half rise=1
meas tran clk_clkgen_v find v(clk) when v(xgen.ckb)=$half fall=1
meas tran en_v find v(en) when v(en_buf)=$half rise=1
meas tran range_v find v(range) when v(range_buf)=$half rise=1

let clk_ctrl_pct = 100*clk_ctrl_v/supply_v
let clk_clkgen_pct = 100*clk_clkgen_v/supply_v
let en_pct = 100*en_v/supply_v
let range_pct = 100*range_v/supply_v
print clk_ctrl_pct clk_clkgen_pct en_pct range_pct
.endc
.end
