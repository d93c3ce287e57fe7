* Whole-filter fixture: supply, reference current, and clock, enable, range and signal sources
* with their impedances and edges, around one magpie_ladder and its 1 pF load

.include ../build/ladder/arrays.spice
.include ../build/ctrl/ctrl.spice
.include ../netlist/integ1.spice
.include ../netlist/integ2.spice
.include ../netlist/integ3.spice
.include ../netlist/magpie_ladder.spice

* With the default chgtol of 1e-14 the step across a clock edge outgrew the flops' clock-to-Q,
* and the reset flop missed its count. The tighter charge tolerance fixes that, and trtol=14 wins
* back the time (sampled VOUT moved by 0.2 mV against a run at chgtol=1e-16). Device bypass is
* left off: together with trtol=14 it let a synchroniser flop with D low flip for a cycle.
.option klu chgtol=1e-15 trtol=14

* supply, VCM reference and the SoC bias current (drawn from the same supply)
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
iref_source vdd iref 1u
rref_source vdd iref 1g

* clock: low for the first half period, so phase 2 comes first
vclk clk_s 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_s clk 1k

* enable and range
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_s en 1k
vrange range_s 0 {range*vdd}
rrange range_s range 1k

* signal: a tone about VCM, and a step at EN for the start-up bench
vsig sig_s 0 sin({vdd/2} {amp} {ftone})
vstep sig sig_s pwl(0 0 {ten} 0 {ten+1n} {step})
rsig sig vin 1k

xdut vin vout vcm iref clk range en vdd 0 magpie_ladder
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
