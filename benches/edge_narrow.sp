* edge_narrow: whole filter at the -3 dB frequency, 4.72 kHz, narrow range
.include fixture.spice
.param fclk=128e3 range=0 ftone=4.72e3 amp=0.4 step=0 ten=1u

* 96 cycles to settle, then 128 measured (4.7 tone periods)
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vdd) i(vdd) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n 1.75m 0 500n
wrdata tone.dat v(vout) v(vin) v(vdd) i(vdd)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
