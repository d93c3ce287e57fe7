ota capacitive step in the integrator loop

.param range=0
.param wide={range}
.param ib={0.333u*(1 + 3*wide)}
.param seg={8u - 5.5u*wide}
.param vstep={0.2*7/3}
.param vbig=0.45
.csparam seg={seg}

* supplies and inputs
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 1k
ccm vcm 0 2p
vensrc ensrc 0 {vdd}
ren ensrc en 1k

* Bias current is bench gear (an ideal source into a kit NMOS mirror).
iref vdd nref {ib}
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Branch drive. Down by vstep moves the output up by 0.2 V, then back, then a large swing for slew.
vinsrc insrc 0 pwl(0 {vdd/2}
+ {seg} {vdd/2} {seg+1n} {vdd/2-vstep}
+ {2*seg} {vdd/2-vstep} {2*seg+1n} {vdd/2}
+ {3*seg} {vdd/2} {3*seg+1n} {vdd/2+vbig}
+ {4*seg} {vdd/2+vbig} {4*seg+1n} {vdd/2-vbig}
+ {5*seg} {vdd/2-vbig} {5*seg+1n} {vdd/2+vbig})
rin insrc in 1k

* integrator, Ci 7 units, branch 3 units, 1.45 pF load
* The 10 GOhm resistor only sets the DC point (time constant 10 ms against a 50 us run).
xdut vcm vn out ibias en vdd 0 ota
rdc out vn 10G
xci1 vn out sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci2 vn out sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci3 vn out sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci4 vn out sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci5 vn out sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci6 vn out sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci7 vn out sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcs1 in vn sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcs2 in vn sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcs3 in vn sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl1 out vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl2 out vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl3 out vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl4 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1

.control
set num_threads=1
save v(out)
let tstop = 5.6*seg
tran 1n $&tstop
let t1 = seg
let t2 = 2*seg
let t3 = 3*seg
let t4 = 4*seg
let t5 = 5*seg
let t2_avg = t2 - 0.1*seg
let t3_avg = t3 - 0.1*seg
let t4_avg = t4 - 0.1*seg
let t5_avg = t5 - 0.1*seg

* settling of the 0.2 V steps, to 0.1 %
meas tran v_up avg v(out) from=$&t2_avg to=$&t2
meas tran v_down avg v(out) from=$&t3_avg to=$&t3
let err_up = abs(v(out) - v_up)
let err_down = abs(v(out) - v_down)
meas tran end_up when err_up=0.2m cross=last from=$&t1 to=$&t2_avg
meas tran end_down when err_down=0.2m cross=last from=$&t2 to=$&t3_avg
let step_v = v_up - v_down
let settle_ns = 1e9*max(end_up - t1, end_down - t2)

* slew on the large swing, 30 to 70 % of each edge
meas tran v_low avg v(out) from=$&t4_avg to=$&t4
meas tran v_high avg v(out) from=$&t5_avg to=$&t5
let swing = v_high - v_low
let v_30 = v_low + 0.3*swing
let v_70 = v_low + 0.7*swing
meas tran rise_30 when v(out)=$&v_30 rise=1 from=$&t4
meas tran rise_70 when v(out)=$&v_70 rise=1 from=$&t4
meas tran fall_70 when v(out)=$&v_70 fall=1 from=$&t5
meas tran fall_30 when v(out)=$&v_30 fall=1 from=$&t5
let slew_rise = 0.4*swing/(rise_70 - rise_30)
let slew_fall = 0.4*swing/(fall_30 - fall_70)
let slew_v_per_us = min(slew_rise, slew_fall)/1e6

echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
echo "slew_v_per_us = $&slew_v_per_us"
.endc

.end
