* stop: whole filter at four times the ripple edge, 13.6 kHz narrow and 54.4 kHz wide
.include fixture.spice
.param fclk=128e3 range=0 ftone=13.6e3 amp=0.4 step=0 ten=1u

* 64 cycles to settle, then 64 measured, in each range
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vdd) i(vdd) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.rst) v(xdut.range_q)
tran 20n 1m 0 500n
wrdata stop_narrow.dat v(vout) v(vin) v(vdd) i(vdd)
wrdata logic_narrow.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.rst) v(xdut.range_q)
alterparam fclk=512e3
alterparam range=1
alterparam ftone=54.4e3
reset
tran 20n 250u 0 125n
wrdata stop_wide.dat v(vout) v(vin) v(vdd) i(vdd)
wrdata logic_wide.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.rst) v(xdut.range_q)
.endc
.end
