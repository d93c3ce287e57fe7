* edge_wide: whole filter at the -3 dB frequency, 18.89 kHz, wide range
.include fixture.spice

* clock as a share of the range's nominal clock; the tone and the record scale with it
.param clock=1
.param fclk={512e3*clock} range=1 ftone={18.89e3*clock} amp=0.4 step=0 ten=1u
.tran 20n {437.5e-6/clock} 0 {125e-9/clock}

* 96 cycles to settle, then 128 measured
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) v(vin) v(vdd) i(vdd) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
run
wrdata tone.dat v(vout) v(vin) v(vdd) i(vdd)
wrdata enable.dat v(vout) v(vcm) v(en) v(xdut.rst)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
