* Static loops: the three integrators with their bias, anti-alias input and output load, the clock
* frozen in one state (phase lines held at DC) and each loop split at its amplifier's gate
.include ../build/ladder/arrays.spice
.include ../netlist/integ1.spice
.include ../netlist/integ2.spice
.include ../netlist/integ3.spice

.param s1=1 s2=0 sr=0

* supply, VCM with its 1 k source and 2 pF, bias from the reference current
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
xcvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcvcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.param iref=1u
iref_source vdd iref {iref}
vrange range_q 0 {range*vdd}
vrangeb range_qb 0 {(1-range)*vdd}
ven en 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
xbias iref en range_q ib1 ib2 ib3 vdd 0 bias

* phase lines, one state at a time
vp1 p1 0 {s1*vdd}
vp1b p1b 0 {(1-s1)*vdd}
vp1e p1e 0 {s1*vdd}
vp2 p2 0 {s2*vdd}
vp2b p2b 0 {(1-s2)*vdd}
vp2e p2e 0 {s2*vdd}
vrst rst 0 {sr*vdd}
vrstb rstb 0 {(1-sr)*vdd}

* input through the anti-alias block, output with the datasheet's largest load of 2 pF
vsig sig 0 {vdd/2}
rsig sig vin 1k
xaa vin vaa range_q range_qb vdd 0 aa
xload1 v3 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload2 v3 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ladder, each loop split at its amplifier's gate for double injection
xi1 vaa v1 v2 sum1 inn1 vcm p1 p1b p1e p2 p2b p2e rst rstb ib1 en hold holdb vdd 0 integ1
xi2 v1 v2 v3 sum2 inn2 vcm p1 p1b p1e p2 p2b p2e rst rstb ib2 en hold holdb vdd 0 integ2
xi3 v2 v3 sum3 inn3 vcm p1 p1b p1e p2 p2b p2e rst rstb ib3 en hold holdb vdd 0 integ3
vz1 inn1 sum1 dc 0 ac 0
vz2 inn2 sum2 dc 0 ac 0
vz3 inn3 sum3 dc 0 ac 0
iz1 0 sum1 dc 0 ac 0
iz2 0 sum2 dc 0 ac 0
iz3 0 sum3 dc 0 ac 0

* 10 G across each integrating capacitor sets the summing node's DC level where only capacitors
* reach it; its pole sits near 16 Hz, far below the crossovers
rdc1 v1 sum1 10g
rdc2 v2 sum2 10g
rdc3 v3 sum3 10g
