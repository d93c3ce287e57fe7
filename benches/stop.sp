* stop: whole filter at four times the ripple edge, 13.6 kHz narrow, then 54.4 kHz wide
.include core.spice
.param amp=0.4 ten=1u tnarrow=7.8125u tswitch=1m

* The narrow stretch runs 128 cycles. EN then falls on a clock edge, the clock, RANGE and the
* tone change 50 ns later, and EN rises again 1.5 us after that for 128 wide cycles, so that
* each range starts from reset as it would on its own. ngspice cannot run the logic's d_cosim
* again after a reset, so both ranges are one transient.
vnarrow narrow 0 pulse(0 {vdd} {tnarrow/2} 1n 1n {tnarrow/2-1n} {tnarrow})
vwide wide 0 pulse(0 {vdd} {tswitch+tnarrow/8} 1n 1n {tnarrow/8-1n} {tnarrow/4})
vselect select 0 pwl(0 0 {tswitch+50n} 0 {tswitch+51n} {vdd})
vbench bench_vdd 0 {vdd}
xmux narrow wide select 0 0 bench_vdd bench_vdd clk_s sky130_fd_sc_hd__mux2_1
rclk clk_s clk 1k

vrange range_s 0 pwl(0 0 {tswitch+50n} 0 {tswitch+51n} {vdd})
rrange range_s range 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {tswitch} {vdd} {tswitch+1n} 0 {tswitch+1.5u} 0 {tswitch+1.501u} {vdd})
ren en_s en 1k

bsig sig_s 0 v = {vdd/2} + {amp} * sin(2 * pi * (time < {tswitch+50n} ? 13.6e3 : 54.4e3) * time)
rsig sig_s vin 1k

* 64 cycles to settle, then 64 measured, in each range
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n 1.25m 0 125n
wrdata stop.dat v(vout) v(vin)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
