* Whole-filter core: the filter with the datasheet's largest load of 2 pF, supply, VCM and
* reference current, without the signal, clock, enable and range sources that each bench drives
* its own way

.include ../build/ladder/arrays.spice
.include ../netlist/ctrl.spice
.include ../netlist/integ1.spice
.include ../netlist/integ2.spice
.include ../netlist/integ3.spice
.include ../netlist/magpie_ladder.spice

* ngspice drops trtol to 1 once the deck holds an XSPICE device (the logic's bridges), which
* triples the run time; each deck sets xtrtol=14 in its control block to keep the truncation
* error tolerance that the analog blocks were checked at.
.option klu trtol=14

* supply, VCM reference and the SoC bias current (drawn from the same supply)
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
.param iref=1u
iref_source vdd iref_s {iref}
rref_source vdd iref_s 1g

* ammeter in the IREF pin, so that the filter's own supply current can be told apart
viref iref_s iref 0

xdut vin vout vcm iref clk range en vdd 0 magpie_ladder
xload1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
