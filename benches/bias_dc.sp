bias tree output currents, pin compliance and power-down

.param range=0
.param wide={range}
.param vpin=0.6

* supplies and logic
vdd vdd 0 {vdd}
vsupply vdd_bias 0 {vdd}
vensrc ensrc 0 {vdd}
ren ensrc en 1k
vrangesrc rangesrc 0 {wide*vdd}
rrange rangesrc range_in 1k

* IREF is bench gear, pushed in from the supply
iref vdd iref 1u

xdut iref en range_in ib1 ib2 ib3 vdd_bias 0 bias

* OTA input diodes on ib1 and ib2, a swept source on ib3
vsense1 vdd top1 0
vsense2 vdd top2 0
xdiode1 ib1 ib1 top1 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode2 ib2 ib2 top2 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vpin3 vdd ib3 {vpin}

.control
set num_threads=1

* running
op
let ib1_ua = 1e6*i(vsense1)
let ib2_ua = 1e6*i(vsense2)
let ib3_ua = 1e6*i(vpin3)
let own_ua = -1e6*i(vsupply)
let pin1_v = v(vdd) - v(ib1)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "own_ua = $&own_ua"
echo "pin1_v = $&pin1_v"
echo "vcas = $&v(xdut.vcas)"
echo "base1_v = $&v(xdut.base1)"

* ib3 pin from vdd - 0.3 V to vdd - 0.8 V
set ib3_nominal = $&ib3_ua
dc vpin3 0.3 0.8 0.01
let drift = abs(1e6*i(vpin3)/$ib3_nominal - 1)
meas dc drift_max max drift
let ib_drift_pct = 100*drift_max
echo "ib_drift_pct = $&ib_drift_pct"

* power-down
alter vensrc dc=0
op
let ib_off_ua = 1e6*(i(vsense1) + i(vsense2) + i(vpin3))
let own_off_ua = -1e6*i(vsupply)
echo "ib_off_ua = $&ib_off_ua"
echo "own_off_ua = $&own_off_ua"
.endc

.end
