clock generator with its switch loads

.param fclk = 512e3
.param duty = 0.5
.param clk_start_high = 0
.param period = {1/fclk}
.param clk_v1 = {clk_start_high*vdd}
.param clk_v2 = {vdd - clk_v1}
.param en_fall = {5.75*period}

* supplies, clkgen on its own source for the current figure
vsup vdd 0 {vdd}
vclk vclkgen 0 {vdd}

* fclk as a node voltage, so that the control block can read it
vrate rate 0 {fclk}

* bench clock through 1 kOhm with 1 ns edges, first rising edge at one period, high for duty
* of the period
vck ckdrive 0 pulse({clk_v1} {clk_v2} {period - clk_start_high*period/2} 1n 1n {duty*period - 1n} {period})
rck ckdrive clk 1k

* en high for the timing figures, then low from 5.75 periods, in the middle of a phase 2.
* At 128 kHz en_fall lies past the end of the run.
ven endrive 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall + 1n} 0)
ren endrive en 1k

xdut clk en p1 p1b p1e p1eb p2 p2b p2e p2eb vclkgen 0 clkgen

* switch terminals on a 0.9 V node and on 150 fF plates
vcm vcmsrc 0 0.9
rcm vcmsrc vcm 1k
xcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=1
xplate plate 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=9 MF=1

* phase 1 loads
xtg11 vcm plate p1 p1b vdd 0 sw_tg
xtg12 vcm plate p1 p1b vdd 0 sw_tg
xtg13 vcm plate p1 p1b vdd 0 sw_tg
xtg14 vcm plate p1 p1b vdd 0 sw_tg
xn11 vcm plate p1 0 sw_n
xn12 vcm plate p1 0 sw_n
xn13 vcm plate p1 0 sw_n
xe11 vcm plate p1e 0 sw_n
xe12 vcm plate p1e 0 sw_n
xe13 vcm plate p1e 0 sw_n

* phase 2 loads
xtg21 vcm plate p2 p2b vdd 0 sw_tg
xtg22 vcm plate p2 p2b vdd 0 sw_tg
xtg23 vcm plate p2 p2b vdd 0 sw_tg
xtg24 vcm plate p2 p2b vdd 0 sw_tg
xn21 vcm plate p2 0 sw_n
xn22 vcm plate p2 0 sw_n
xn23 vcm plate p2 0 sw_n
xe21 vcm plate p2e 0 sw_n
xe22 vcm plate p2e 0 sw_n
xe23 vcm plate p2e 0 sw_n

* estimated wiring
cw1 p1 0 10f
cw2 p1b 0 10f
cw3 p1e 0 10f
cw4 p1eb 0 10f
cw5 p2 0 10f
cw6 p2b 0 10f
cw7 p2e 0 10f
cw8 p2eb 0 10f

.control
set num_threads=1
save p1 p1b p1e p1eb p2 p2b p2e p2eb clk en i(vclk) rate vdd

* read fclk and vdd from the circuit
op
let period_s = 1/v(rate)
let half_v = v(vdd)/2
let stop_s = 8*period_s
let park_from = 6.25*period_s
set tpark = "$&park_from"
let t0 = 3*period_s
let after_p1 = t0 + period_s/4
let after_p2 = t0 + 3*period_s/4
let before_p1 = t0 - period_s/4
set half = "$&half_v"
set stop = "$&stop_s"
set tp = "$&period_s"
set ta = "$&after_p1"
set tb = "$&after_p2"
set tc = "$&before_p1"
set t2 = "$&t0"

* run at fclk, first clock edge at one period
tran 0.1n $stop 0 0.5n

* a failed measure keeps -1, which fails every figure below
let p1_fall = -1
let p1b_rise = -1
let p1e_fall = -1
let p1eb_rise = -1
let p2_rise = -1
let p2b_fall = -1
let p2e_rise = -1
let p2eb_fall = -1
let p2_fall = -1
let p2b_rise = -1
let p2e_fall = -1
let p2eb_rise = -1
let p1_rise = -1
let p1b_fall = -1
let p1e_rise = -1
let p1eb_fall = -1
let p1_rise_first = -1
let p2_rise_first = -1
let clk_fall = -1
let iavg = 0

* phase 1 ends, phase 2 starts
meas tran p1_fall when v(p1)=$half fall=1 td=$ta > /dev/null
meas tran p1b_rise when v(p1b)=$half rise=1 td=$ta > /dev/null
meas tran p1e_fall when v(p1e)=$half fall=1 td=$ta > /dev/null
meas tran p1eb_rise when v(p1eb)=$half rise=1 td=$ta > /dev/null
meas tran p2_rise when v(p2)=$half rise=1 td=$ta > /dev/null
meas tran p2b_fall when v(p2b)=$half fall=1 td=$ta > /dev/null
meas tran p2e_rise when v(p2e)=$half rise=1 td=$ta > /dev/null
meas tran p2eb_fall when v(p2eb)=$half fall=1 td=$ta > /dev/null

* phase 2 ends, phase 1 starts
meas tran p2_fall when v(p2)=$half fall=1 td=$tb > /dev/null
meas tran p2b_rise when v(p2b)=$half rise=1 td=$tb > /dev/null
meas tran p2e_fall when v(p2e)=$half fall=1 td=$tb > /dev/null
meas tran p2eb_rise when v(p2eb)=$half rise=1 td=$tb > /dev/null
meas tran p1_rise when v(p1)=$half rise=1 td=$tb > /dev/null
meas tran p1b_fall when v(p1b)=$half fall=1 td=$tb > /dev/null
meas tran p1e_rise when v(p1e)=$half rise=1 td=$tb > /dev/null
meas tran p1eb_fall when v(p1eb)=$half fall=1 td=$tb > /dev/null

* clk falling at the pin
meas tran clk_fall when v(clk)=$half fall=1 td=$ta > /dev/null

* phase starts for the widths
meas tran p1_rise_first when v(p1)=$half rise=1 td=$tc > /dev/null
meas tran p2_rise_first when v(p2)=$half rise=1 td=$ta > /dev/null

meas tran iavg avg i(vclk) from=$tp to=$t2 > /dev/null

let measured = 1
let measured = measured*(p1_fall gt 0)
let measured = measured*(p1b_rise gt 0)
let measured = measured*(p1e_fall gt 0)
let measured = measured*(p1eb_rise gt 0)
let measured = measured*(p2_rise gt 0)
let measured = measured*(p2b_fall gt 0)
let measured = measured*(p2e_rise gt 0)
let measured = measured*(p2eb_fall gt 0)
let measured = measured*(p2_fall gt 0)
let measured = measured*(p2b_rise gt 0)
let measured = measured*(p2e_fall gt 0)
let measured = measured*(p2eb_rise gt 0)
let measured = measured*(p1_rise gt 0)
let measured = measured*(p1b_fall gt 0)
let measured = measured*(p1e_rise gt 0)
let measured = measured*(p1eb_fall gt 0)
let measured = measured*(p1_rise_first gt 0)
let measured = measured*(p2_rise_first gt 0)
let measured = measured*(clk_fall gt 0)
let measured = measured*(iavg lt 0)

* two-input max and min as sums, since let has neither
let hi_a = (p1_fall + p1b_rise + abs(p1_fall - p1b_rise))/2
let hi_b = (p1e_fall + p1eb_rise + abs(p1e_fall - p1eb_rise))/2
let end1 = (hi_a + hi_b + abs(hi_a - hi_b))/2
let lo_a = (p2_rise + p2b_fall - abs(p2_rise - p2b_fall))/2
let lo_b = (p2e_rise + p2eb_fall - abs(p2e_rise - p2eb_fall))/2
let start2 = (lo_a + lo_b - abs(lo_a - lo_b))/2
let hi_a = (p2_fall + p2b_rise + abs(p2_fall - p2b_rise))/2
let hi_b = (p2e_fall + p2eb_rise + abs(p2e_fall - p2eb_rise))/2
let end2 = (hi_a + hi_b + abs(hi_a - hi_b))/2
let lo_a = (p1_rise + p1b_fall - abs(p1_rise - p1b_fall))/2
let lo_b = (p1e_rise + p1eb_fall - abs(p1e_rise - p1eb_fall))/2
let start1 = (lo_a + lo_b - abs(lo_a - lo_b))/2

* gaps from the last line of one phase to the first line of the other
let gap12 = start2 - end1
let gap21 = start1 - end2

* early phases lead, and rise with or after their phase
let lead1 = p1_fall - p1e_fall
let lead2 = p2_fall - p2e_fall
let rise1 = p1e_rise - p1_rise
let rise2 = p2e_rise - p2_rise
let late_rise = (rise1 + rise2 - abs(rise1 - rise2))/2

* phase 1 ending after clk falls, which a switched load on VOUT must wait out
let p1_end = p1_fall - clk_fall

let width1 = p1_fall - p1_rise_first
let width2 = p2_fall - p2_rise_first

* phases never overlap, start-up included
let lo1 = (v(p1) + v(p2) - abs(v(p1) - v(p2)))/2
let lo2 = (2*v(vdd) - v(p1b) - v(p2b) - abs(v(p1b) - v(p2b)))/2
let overlap1 = vecmax(lo1)
let overlap2 = vecmax(lo2)
let overlap = (overlap1 + overlap2 + abs(overlap1 - overlap2))/2

* each phase's figures are printed under one name, so the sign-off judges both
let gap12_ns = measured*gap12/1e-9 - (1 - measured)*999
let gap21_ns = measured*gap21/1e-9 - (1 - measured)*999
let lead1_ns = measured*lead1/1e-9 - (1 - measured)*999
let lead2_ns = measured*lead2/1e-9 - (1 - measured)*999
let width1_pct = measured*100*width1/$tp
let width2_pct = measured*100*width2/$tp
let early_rise_ns = measured*late_rise/1e-9 - (1 - measured)*999
let p1_end_ns = measured*p1_end/1e-9 - (1 - measured)*999
let clkgen_ua_512k = -iavg/1e-6
let start_overlap_v = overlap
echo "gap_ns = $&gap12_ns"
echo "gap_ns = $&gap21_ns"
echo "lead_ns = $&lead1_ns"
echo "lead_ns = $&lead2_ns"
echo "width_pct = $&width1_pct"
echo "width_pct = $&width2_pct"
print early_rise_ns p1_end_ns clkgen_ua_512k start_overlap_v

* parked with en low while clk keeps toggling: phase 1 lines high, phase 2 lines low
let parked = time ge $tpark
let full = v(vdd)[0]
let park_high = full
foreach line p1 p1e p2b p2eb
  let level = vecmin(parked*v($line) + (1 - parked)*full)
  let park_high = (park_high + level - abs(park_high - level))/2
end
let park_low = 0
foreach line p2 p2e p1b p1eb
  let level = vecmax(parked*v($line))
  let park_low = (park_low + level + abs(park_low - level))/2
end
let clk_swing = vecmax(parked*v(clk)) + vecmax(parked*(full - v(clk))) - full
let parked_ok = (park_high gt 0.9*full)*(park_low lt 0.1*full)*(clk_swing gt 0.5*full)
print parked_ok park_high park_low

* supply current at 128 kHz
alterparam fclk = 128e3
reset
op
let period_s = 1/v(rate)
let t0 = 3*period_s
let stop_s = 3*period_s
set stop = "$&stop_s"
set tp = "$&period_s"
set t2 = "$&t0"
tran 0.2n $stop 0 2n
let iavg = 0
meas tran iavg avg i(vclk) from=$tp to=$t2 > /dev/null
let clkgen_ua_128k = -iavg/1e-6
print clkgen_ua_128k
.endc
.end
