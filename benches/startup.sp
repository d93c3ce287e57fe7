* startup: EN rising with a 0.2 V input step, narrow range
.include fixture.spice
.param fclk=128e3 range=0 ftone=1e3 amp=0 step=0.2 ten=10u

.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n 1.2m 0 500n
wrdata startup.dat v(vout) v(vcm)
wrdata enable.dat v(vout) v(vcm) v(en) v(xdut.rst)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
