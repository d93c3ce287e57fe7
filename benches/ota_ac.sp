ota loop gain in the integrate, hold and reset states

.param range=0
.param wide={range}
.param ib={0.333u*(1 + 3*wide)}
.param vac=1 iac=0 vshift=0

* supplies and inputs
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 1k
ccm vcm 0 2p
vensrc ensrc 0 {vdd}
ren ensrc en 1k

* Bias current is bench gear (an ideal source into a kit NMOS mirror) so that the OTA can be
* characterised before the bias block exists.
iref vdd nref {ib}
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmint ib_int nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhld ib_hld nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrst ib_rst nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrate state, beta 0.7
* Ci is 7 units and the branch capacitors are 3 units switched onto the virtual ground.
* The 10 GOhm resistor across Ci only sets the DC point. Its pole with Ci is near 15 Hz,
* three decades below the lowest gain figure of interest, so above that the loop is
* the capacitive divider alone.
xint vcm vn_int a_int ib_int en vdd 0 ota
vp_int x_int a_int dc 0 ac {vac}
ip_int 0 x_int dc 0 ac {iac}
rdc_int x_int sh_int 10G
vsh_int sh_int vn_int {vshift}
xci_int1 vn_int x_int sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_int2 vn_int x_int sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_int3 vn_int x_int sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_int4 vn_int x_int sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_int5 vn_int x_int sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_int6 vn_int x_int sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_int7 vn_int x_int sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcs_int1 vn_int vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcs_int2 vn_int vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcs_int3 vn_int vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_int1 x_int vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_int2 x_int vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_int3 x_int vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_int4 x_int 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1

* hold state, only Ci at the virtual ground
xhld vcm vn_hld a_hld ib_hld en vdd 0 ota
vp_hld x_hld a_hld dc 0 ac {vac}
ip_hld 0 x_hld dc 0 ac {iac}
rdc_hld x_hld vn_hld 10G
xci_hld1 vn_hld x_hld sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_hld2 vn_hld x_hld sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_hld3 vn_hld x_hld sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_hld4 vn_hld x_hld sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_hld5 vn_hld x_hld sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_hld6 vn_hld x_hld sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_hld7 vn_hld x_hld sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_hld1 x_hld vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_hld2 x_hld vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_hld3 x_hld vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_hld4 x_hld 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1

* reset state, Ci shorted by a minimum NMOS switch of a few kOhm
xrst vcm vn_rst a_rst ib_rst en vdd 0 ota
vp_rst x_rst a_rst dc 0 ac {vac}
ip_rst 0 x_rst dc 0 ac {iac}
xsw_rst vn_rst vdd x_rst 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci_rst1 vn_rst x_rst sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_rst2 vn_rst x_rst sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_rst3 vn_rst x_rst sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_rst4 vn_rst x_rst sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_rst5 vn_rst x_rst sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_rst6 vn_rst x_rst sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xci_rst7 vn_rst x_rst sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_rst1 x_rst vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_rst2 x_rst vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_rst3 x_rst vcm sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xcl_rst4 x_rst 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1

.control
set num_threads=1
save v(a_int) v(x_int) v(a_hld) v(x_hld) v(a_rst) v(x_rst) i(vp_int) i(vp_hld) i(vp_rst)

* voltage injection
op
print v(a_int) v(a_hld) v(a_rst)
ac dec 40 0.01 100meg
let tv_int = -v(a_int)/v(x_int)
let tv_hld = -v(a_hld)/v(x_hld)
let tv_rst = -v(a_rst)/v(x_rst)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 40 0.01 100meg
let ti_int = i(vp_int)/(1 - i(vp_int))
let ti_hld = i(vp_hld)/(1 - i(vp_hld))
let ti_rst = i(vp_rst)/(1 - i(vp_rst))

* return ratio of each loop
let t_int = (ac1.tv_int*ti_int - 1)/(ac1.tv_int + ti_int + 2)
let t_hld = (ac1.tv_hld*ti_hld - 1)/(ac1.tv_hld + ti_hld + 2)
let t_rst = (ac1.tv_rst*ti_rst - 1)/(ac1.tv_rst + ti_rst + 2)
let db_int = db(t_int)
let db_hld = db(t_hld)
let db_rst = db(t_rst)
let ph_int = 180/pi*cph(t_int)
let ph_hld = 180/pi*cph(t_hld)
let ph_rst = 180/pi*cph(t_rst)

meas ac gain_dc find db_hld at=0.01
meas ac f_int when db_int=0
meas ac f_hld when db_hld=0
meas ac f_rst when db_rst=0
meas ac phase_int find ph_int at=f_int
meas ac phase_hld find ph_hld at=f_hld
meas ac phase_rst find ph_rst at=f_rst
let dc_gain_db = gain_dc
let ugf_khz = f_int/1e3
let pm_deg = 180 + phase_int
let ugf_hold_khz = f_hld/1e3
let pm_hold_deg = 180 + phase_hld
let ugf_reset_khz = f_rst/1e3
let pm_reset_deg = 180 + phase_rst
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
echo "ugf_hold_khz = $&ugf_hold_khz"
echo "pm_hold_deg = $&pm_hold_deg"
echo "ugf_reset_khz = $&ugf_reset_khz"
echo "pm_reset_deg = $&pm_reset_deg"

* gain at the swing ends
alterparam vac=1
alterparam iac=0
alterparam vshift=0.45
reset
ac lin 1 0.01 0.01
let gain_high = db(-v(a_int)/v(x_int))
alterparam vshift=-0.45
reset
ac lin 1 0.01 0.01
let gain_low = db(-v(a_int)/v(x_int))
let gain_swing_db = min(ac3.gain_high, gain_low)

echo "gain_swing_db = $&gain_swing_db"
.endc

.end
