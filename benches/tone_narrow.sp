* tone_narrow: whole filter, 1 kHz at 0.4 V peak, narrow range
.include fixture.spice

* clock as a share of the range's nominal clock; the tone and the record scale with it
.param clock=1
.param fclk={128e3*clock} range=0 ftone={1e3*clock} amp=0.4 step=0 ten=1u
.tran 20n {1.75e-3/clock} 0 {500e-9/clock}

* 96 cycles to settle, then 128 measured (one tone period)
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vdd) i(vdd) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
run
wrdata tone.dat v(vout) v(vin) v(vdd) i(vdd)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
