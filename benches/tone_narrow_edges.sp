* tone_narrow_edges: whole filter, 1 kHz at 0.4 V peak, narrow range, CLK with slow edges
.include core.spice
.param fclk=128e3 range=0 ftone=1e3 amp=0.4 ten=1u

* fixture.spice with the clock's edge time as a parameter, and EN, RANGE and VIN as there
.param tedge=20n
vclk clk_s 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_s en 1k
vrange range_s 0 {range*vdd}
rrange range_s range 1k
vsig sig_s 0 sin({vdd/2} {amp} {ftone})
rsig sig_s vin 1k

* 96 cycles to settle, then 128 measured (one tone period)
.param cycles=224
.csparam stop_s={cycles/fclk}

.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vdd) i(vdd) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n $&stop_s 0 500n
wrdata tone.dat v(vout) v(vin) v(vdd) i(vdd)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
