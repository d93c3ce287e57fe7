model block run: settling of one step of each integrator, narrow then wide range

* Each integrator is simulated twice, its main input held dv above VCM in one copy and dv below in
* the other, so that charge injection and offsets drop out of their difference. Each output
* carries the branch that samples it while it integrates, and each set of three has its own
* clock generator, so that the phase lines carry their real load. Bias is bench current sinks
* at the bias block's nominal currents, because the block takes the reset count to settle.
.include header.spice
.include cells.spice
.include parts.spice

.param range=0
.param fclk={128e3*(1 + 3*range)}
.param period={1/fclk}
.param dv=0.3
.param ib={0.333u*(1 + 3*range)}
.param rst_fall={0.25*period}

* supply, VCM with its source resistance and decoupling
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
xcvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcvcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* clock through 1 kOhm with 1 ns edges, low for the first half period; enable and reset
vck ck_s 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rck ck_s clk 1k
ven en_s 0 {vdd}
ren en_s en 1k
vhold hold_s 0 0
rhold hold_s hold 1k
vholdb holdb_s 0 {vdd}
rholdb holdb_s holdb 1k
vrst rst_s 0 pwl(0 {vdd} {rst_fall} {vdd} {rst_fall + 1n} 0)
rrst rst_s rst 1k
vrstb rstb_s 0 pwl(0 0 {rst_fall} 0 {rst_fall + 1n} {vdd})
rrstb rstb_s rstb 1k

* inputs, dv above and below VCM
vhigh high_s 0 {vdd/2 + dv}
rhigh high_s high 1k
vlow low_s 0 {vdd/2 - dv}
rlow low_s low 1k

* copy a: integrator 1 into C12, integrator 2 into C23, integrator 3 into the 1 pF output load
iib1a ib1a 0 {ib}
iib2a ib2a 0 {ib}
iib3a ib3a 0 {ib}
xclka clk en p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba vdd 0 clkgen
xi1a high v1a vcm sum1a sum1a vcm p1a p1ba p1ea p2a p2ba p2ea rst rstb ib1a en hold holdb vdd 0 integ1
xi2a high v2a vcm sum2a sum2a vcm p1a p1ba p1ea p2a p2ba p2ea rst rstb ib2a en hold holdb vdd 0 integ2
xi3a high v3a sum3a sum3a vcm p1a p1ba p1ea p2a p2ba p2ea rst rstb ib3a en hold holdb vdd 0 integ3
xl1a 0 v1a carr_c12
xl2a 0 v2a carr_c23
xl3a v3a 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* copy b
iib1b ib1b 0 {ib}
iib2b ib2b 0 {ib}
iib3b ib3b 0 {ib}
xclkb clk en p1b p1bb p1eb p1ebb p2b p2bb p2eb p2ebb vdd 0 clkgen
xi1b low v1b vcm sum1b sum1b vcm p1b p1bb p1eb p2b p2bb p2eb rst rstb ib1b en hold holdb vdd 0 integ1
xi2b low v2b vcm sum2b sum2b vcm p1b p1bb p1eb p2b p2bb p2eb rst rstb ib2b en hold holdb vdd 0 integ2
xi3b low v3b sum3b sum3b vcm p1b p1bb p1eb p2b p2bb p2eb rst rstb ib3b en hold holdb vdd 0 integ3
xl1b 0 v1b carr_c12
xl2b 0 v2b carr_c23
xl3b v3b 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1a) v(p2a) v(rst) v(vdd)

* reset falls a quarter into phase 2; the record ends after every integrator's first step and hold
tran 2n 17.578125u 0 40n
wrdata settle_narrow.dat v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1a) v(p2a) v(rst) v(vdd)

alterparam range=1
reset
tran 1n 4.39453125u 0 10n
wrdata settle_wide.dat v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1a) v(p2a) v(rst) v(vdd)
.endc

.end
