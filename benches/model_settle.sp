model block run: settling of one step of each integrator, at the clock and ten times slower

* Each integrator takes its first step after reset twice in the same circuit, at the range's clock
* and at a clock ten times slower, so that offsets, charge injection and mismatch are alike in both
* runs. Copies a and b hold their inputs dv above and below VCM. Every output drifts by 1 to 2 V/s,
* alike in both copies, and their difference keeps the slow run from counting that drift as a loss.
.include header.spice
.include cells.spice
.include parts.spice

* At ngspice's default reltol of 1e-3 the held levels move by up to 3e-4 of the step with the step
* limit, which is larger than what the integrators leave unsettled.
.option reltol=1e-4

.include operating.spice
.param range=0 slow=1
.param fclk={128e3*clock*(1 + 3*range)/slow}
.param period={1/fclk}
.param dv=0.3
.csparam narrow_stop={17.578125e-6/clock}
.csparam narrow_step={40e-9/clock}
.csparam wide_stop={4.39453125e-6/clock}
.csparam wide_step={10e-9/clock}
.param rst_fall={0.25*period}

* supply, VCM with its source resistance and decoupling
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rvcm vcm_s vcm 1k
xcvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcvcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* clock through 1 kOhm with 1 ns edges, low first and high for duty of the period; enable and reset
vck ck_s 0 pulse(0 {vdd} {(1 - duty)*period} 1n 1n {duty*period - 1n} {period})
rck ck_s clk 1k
ven en_s 0 {vdd}
ren en_s en 1k
vrange range_s 0 {range*vdd}
rrange range_s range_q 1k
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

* copy a: bias block and clock generator of its own, integrator 1 into C12, integrator 2 into
* C23, integrator 3 into the 2 pF output load
irefa vdd irefa {iref}
xbiasa irefa en range_q ib1a ib2a ib3a vdd 0 bias
xclka clk en p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba vdd 0 clkgen
xi1a high v1a vcm sum1a sum1a vcm p1a p1ba p1ea p2a p2ba p2ea rst rstb ib1a en hold holdb vdd 0 integ1
xi2a high v2a vcm sum2a sum2a vcm p1a p1ba p1ea p2a p2ba p2ea rst rstb ib2a en hold holdb vdd 0 integ2
xi3a high v3a sum3a sum3a vcm p1a p1ba p1ea p2a p2ba p2ea rst rstb ib3a en hold holdb vdd 0 integ3
xl1a 0 v1a carr_c12
xl2a 0 v2a carr_c23
xl3a1 v3a 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xl3a2 v3a 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* copy b
irefb vdd irefb {iref}
xbiasb irefb en range_q ib1b ib2b ib3b vdd 0 bias
xclkb clk en p1b p1bb p1eb p1ebb p2b p2bb p2eb p2ebb vdd 0 clkgen
xi1b low v1b vcm sum1b sum1b vcm p1b p1bb p1eb p2b p2bb p2eb rst rstb ib1b en hold holdb vdd 0 integ1
xi2b low v2b vcm sum2b sum2b vcm p1b p1bb p1eb p2b p2bb p2eb rst rstb ib2b en hold holdb vdd 0 integ2
xi3b low v3b sum3b sum3b vcm p1b p1bb p1eb p2b p2bb p2eb rst rstb ib3b en hold holdb vdd 0 integ3
xl1b 0 v1b carr_c12
xl2b 0 v2b carr_c23
xl3b1 v3b 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xl3b2 v3b 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1ea) v(p2ea) v(p1eb) v(p2eb) v(rst) v(vdd)

* reset falls a quarter into phase 2; each record ends after every integrator's first step and hold
tran 2n $&narrow_stop 0 $&narrow_step
wrdata settle_narrow.dat v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1ea) v(p2ea) v(p1eb) v(p2eb) v(rst) v(vdd)

alterparam slow=10
reset
let slow_stop = 10*narrow_stop
let slow_step = 10*narrow_step
tran 2n $&slow_stop 0 $&slow_step
wrdata settle_narrow_slow.dat v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1ea) v(p2ea) v(p1eb) v(p2eb) v(rst) v(vdd)

alterparam range=1
alterparam slow=1
reset
tran 1n $&wide_stop 0 $&wide_step
wrdata settle_wide.dat v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1ea) v(p2ea) v(p1eb) v(p2eb) v(rst) v(vdd)

alterparam slow=10
reset
let slow_stop = 10*wide_stop
let slow_step = 10*wide_step
tran 1n $&slow_stop 0 $&slow_step
wrdata settle_wide_slow.dat v(v1a) v(v1b) v(v2a) v(v2b) v(v3a) v(v3b) v(p1ea) v(p2ea) v(p1eb) v(p2eb) v(rst) v(vdd)
.endc

.end
