* psrr_narrow: whole filter with VIN held at VCM and a 1 kHz tone on VDD, narrow range
.include fixture.spice
.param fclk=128e3 range=0 ftone=1e3 amp=0 step=0 ten=1u

* Only the supply source carries the tone. VCM, VIN and the logic inputs take their levels from
* the vdd parameter and IREF is an ideal current source, so all of them stay clean, as the SoC's
* reference and drivers would be.
.param ripple=20m fripple=1e3
.csparam supply_v={vdd}
.csparam ripple_v={ripple}
.csparam ripple_hz={fripple}

* 96 cycles to settle, then 128 measured (one period of the supply tone)
.param cycles=224
.csparam stop_s={cycles/fclk}

.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
alter @vdd[sin] = [ $&supply_v $&ripple_v $&ripple_hz 0 0 0 ]
save v(vout) v(vin) v(vdd) v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n $&stop_s 0 500n
wrdata psrr.dat v(vout) v(vin) v(vdd)
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
.endc
.end
