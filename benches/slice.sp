integrator 1 alone: charge transfer against the synthesis

* Two copies of the slice, driven +dv and -dv from VCM, so that the switches' charge injection
* and the amplifier's offset drop out of their difference. The first transfer after reset gives
* Cin/(Ci1 + Ct1), the settled output Cin/Ct1.

.include ../build/cells/clkgen.spice

.param fclk = 128e3
.param period = {1/fclk}
.param dv = 0.15
.param ib = 0.333u
.param rst_fall = {4.75*period}
.csparam period = {period}

* supplies, VCM with its source resistance
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
xcvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcvcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Bias current is bench gear (an ideal source into a kit NMOS mirror), one leg for each slice.
iref vdd nref {2*ib}
xmref1 nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2 nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmouta iba nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoutb ibb nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock through 1 kOhm with 1 ns edges into the phase generator, enable high
vck ckdrive 0 pulse(0 {vdd} {period} 1n 1n {period/2 - 1n} {period})
rck ckdrive clk 1k
ven en_s 0 {vdd}
ren en_s en 1k
vhold hold_s 0 0
rhold hold_s hold 1k
vholdb holdb_s 0 {vdd}
rholdb holdb_s holdb 1k
xclk clk en p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* reset released in the middle of a phase 2
vrst rst_s 0 pwl(0 {vdd} {rst_fall} {vdd} {rst_fall + 1n} 0)
rrst rst_s rst 1k
vrstb rstb_s 0 pwl(0 0 {rst_fall} 0 {rst_fall + 1n} {vdd})
rrstb rstb_s rstb 1k

* branch inputs, 1 kOhm each; the feedback input from integrator 2 sits at VCM
vina ina_s 0 {vdd/2 + dv}
rina ina_s ina 1k
vinb inb_s 0 {vdd/2 - dv}
rinb inb_s inb 1k
rv2 vcm v2 1k

* slices, each loaded by the next stage's branch (integrator 2's C12)
xa ina v1a v2 suma suma vcm p1 p1b p1e p2 p2b p2e rst rstb iba en hold holdb vdd 0 integ1
xb inb v1b v2 sumb sumb vcm p1 p1b p1e p2 p2b p2e rst rstb ibb en hold holdb vdd 0 integ1
xloada v1a 0 sky130_fd_pr__cap_mim_m3_1 w=4.400 l=15.945
xloadb v1b 0 sky130_fd_pr__cap_mim_m3_1 w=4.400 l=15.945

.control
set num_threads=1
save v(v1a) v(v1b) v(p2) v(rst) v(vdd)
set wr_singlescale
set wr_vecnames
let tstop = 84*period
tran 5n $&tstop 0 20n
wrdata slice.dat v(v1a) v(v1b) v(p2) v(rst) v(vdd)
.endc

.end
