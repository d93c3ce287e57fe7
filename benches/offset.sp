* offset: whole filter with no input, wide range, short record
.include fixture.spice
.param fclk=512e3 range=1 ftone=1e3 amp=0 step=0 ten=1u

* 18 cycles of reset and 102 to settle, then the last 32 averaged
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n 234.4u 0 125n
wrdata offset.dat v(vout) v(vcm)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
