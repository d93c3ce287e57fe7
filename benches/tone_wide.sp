* tone_wide: whole filter, 4.08 kHz (0.3 times the ripple edge) at 0.4 V peak, wide range
.include fixture.spice

* clock as a share of the range's nominal clock; the tone and the record scale with it
.param clock=1
.param fclk={512e3*clock} range=1 ftone={4.08e3*clock} amp=0.4 step=0 ten=1u
.tran 20n {437.5e-6/clock} 0 {125e-9/clock}

* 96 cycles to settle, then 128 measured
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
