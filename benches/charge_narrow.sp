* charge_narrow: whole filter, charge drawn from VIN and VCM at each clock edge, 1 kHz at 0.4 V peak, narrow range
.include fixture.spice
.param fclk=128e3 range=0 ftone=1e3 amp=0.4 step=0 ten=1u

* 32 cycles through the reset count, then 128 measured (one tone period)
.param cycles=160
.csparam stop_s={cycles/fclk}

.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(clk) i(vsig) i(vcm_source) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n $&stop_s 0 500n
wrdata charge.dat v(clk) i(vsig) i(vcm_source) v(xdut.rst)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
