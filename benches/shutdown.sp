* shutdown: whole filter with EN low from power-up, raised with a tone running, then dropped again
.include core.spice
.param fclk=128e3 ftone=1e3 amp=0.4 ten=40u toff=301u

vclk clk_s 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
ren en_s en 1k
vrange range_s 0 0
rrange range_s range 1k
vsig sig_s 0 sin({vdd/2} {amp} {ftone})
rsig sig_s vin 1k

* held levels over the last 16 us of the first EN low, and current and levels over
* 10 whole cycles once the second has settled (359.375 to 437.5 us)
.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) v(vdd) i(vdd) i(viref) v(xdut.v1) v(xdut.v2) v(xdut.sum1) v(xdut.sum2) v(xdut.sum3)
+ v(xdut.xi1.plate) v(xdut.xi2.plate) v(xdut.xi3.plate) v(xdut.p1) v(xdut.p2)
+ v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)
tran 20n 437.5u 0 500n
wrdata logic.dat v(clk) v(en) v(range) v(xdut.bias_en) v(xdut.hold) v(xdut.rst) v(xdut.range_q)

let supply = -i(vdd) - i(viref)
wrdata shutdown.dat v(vout) v(vcm) v(xdut.v1) v(xdut.v2) v(xdut.sum1) supply
meas tran supply_avg avg supply from=359.375u to=437.5u
let shutdown_ua = supply_avg * 1e6
print shutdown_ua

* worst distance from VCM of every held node, in both windows
let park = 0
foreach node vout xdut.v1 xdut.v2 xdut.sum1 xdut.sum2 xdut.sum3 xdut.xi1.plate xdut.xi2.plate xdut.xi3.plate
  let away = abs(v($node) - v(vcm))
  meas tran early max away from=24u to=40u
  meas tran late max away from=359.375u to=437.5u
  if early gt park
    let park = early
  end
  if late gt park
    let park = late
  end
end
let park_mv = park * 1e3
print park_mv

* phases parked in phase 1: p1 high and p2 low all through both windows
meas tran supply_v avg v(vdd) from=24u to=40u
meas tran p1_early min v(xdut.p1) from=24u to=40u
meas tran p1_late min v(xdut.p1) from=359.375u to=437.5u
meas tran p2_early max v(xdut.p2) from=24u to=40u
meas tran p2_late max v(xdut.p2) from=359.375u to=437.5u
let parked_ok = (p1_early gt 0.9*supply_v) and (p1_late gt 0.9*supply_v) and (p2_early lt 0.1*supply_v) and (p2_late lt 0.1*supply_v)
print parked_ok
.endc
.end
