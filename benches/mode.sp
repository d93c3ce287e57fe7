* mode: whole filter with a 4 kHz tone, RANGE and the clock switched narrow to wide and back,
* then EN dropped and raised
.include core.spice
.param ftone=4e3 amp=0.4 ten=1u
+ tnarrow=7.8125u t1={72*tnarrow+50n} t2={112*tnarrow+50n} t3={196*tnarrow+50n} t4={201*tnarrow+50n}

* Both clocks fall together at every narrow period, and the switch-over comes 50 ns after such
* an edge, so the kit mux passes no runt pulse. The wide clock runs only for its 160 periods,
* so that its edges do not cut the time steps of the narrow stretches.
vnarrow narrow 0 pulse(0 {vdd} {tnarrow/2} 1n 1n {tnarrow/2-1n} {tnarrow})
vwide wide 0 pulse(0 {vdd} {t1-50n+tnarrow/8} 1n 1n {tnarrow/8-1n} {tnarrow/4} 160)
vselect select 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t2} {vdd} {t2+1n} 0)
vbench bench_vdd 0 {vdd}
xmux narrow wide select 0 0 bench_vdd bench_vdd clk_s sky130_fd_sc_hd__mux2_1
rclk clk_s clk 1k

* RANGE follows the clock, EN falls and rises again five narrow periods later
vrange range_s 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t2} {vdd} {t2+1n} 0)
rrange range_s range 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {t3} {vdd} {t3+1n} 0 {t4} 0 {t4+1n} {vdd})
ren en_s en 1k

vsig sig_s 0 sin({vdd/2} {amp} {ftone})
rsig sig_s vin 1k

* each stretch ends in 125 us of settled tone (half a period) that the recovery is judged against
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n 2375u 0 500n
wrdata mode.dat v(vout) v(vcm)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
