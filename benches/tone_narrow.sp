* tone_narrow: whole filter, 1 kHz at 0.4 V peak, narrow range
.include fixture.spice
.param fclk=128e3 range=0 ftone=1e3 amp=0.4 step=0 ten=1u

* 96 cycles to settle, then 128 measured (one tone period)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(vdd) i(vdd)
tran 20n 1.75m 0 500n
wrdata tone.dat v(vout) v(vin) v(vdd) i(vdd)
.endc
.end
