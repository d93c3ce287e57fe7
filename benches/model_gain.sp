model block run: DC gain of each integrator's amplifier, narrow and wide range

* Each amplifier is biased by the bias block and closed at DC through 1 TOhm from its output to
* its inverting input, which a 1 F capacitor ties to the test source above 1 uHz, so at 0.1 Hz
* the output reads the open-loop gain at the operating point that the loop sets.
.include header.spice
.include cells.spice
.include parts.spice
.include operating.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ven en 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vrange range 0 0
iref vdd iref {iref}
xbias iref en range ib1 ib2 ib3 vdd 0 bias

* every switch open, summing nodes held near VCM for the operating point
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vtest test vcm dc 0 ac 1

xi1 vcm v1 vcm sum1 inn1 vcm p1 p1b p1e p2 p2b p2e rst rstb ib1 en hold holdb vdd 0 integ1
rsum1 sum1 vcm 1g
rfb1 v1 inn1 1t
cfb1 inn1 test 1

xi2 vcm v2 vcm sum2 inn2 vcm p1 p1b p1e p2 p2b p2e rst rstb ib2 en hold holdb vdd 0 integ2
rsum2 sum2 vcm 1g
rfb2 v2 inn2 1t
cfb2 inn2 test 1

xi3 vcm v3 sum3 inn3 vcm p1 p1b p1e p2 p2b p2e rst rstb ib3 en hold holdb vdd 0 integ3
rsum3 sum3 vcm 1g
rfb3 v3 inn3 1t
cfb3 inn3 test 1

.control
set num_threads=1
op
let supply = v(vdd)
set hi = "$&supply"
ac lin 1 0.1 0.1
let gain1_narrow = abs(v(v1))/abs(v(inn1))
let gain2_narrow = abs(v(v2))/abs(v(inn2))
let gain3_narrow = abs(v(v3))/abs(v(inn3))
print gain1_narrow gain2_narrow gain3_narrow

alter @vrange[dc] = $hi
ac lin 1 0.1 0.1
let gain1_wide = abs(v(v1))/abs(v(inn1))
let gain2_wide = abs(v(v2))/abs(v(inn2))
let gain3_wide = abs(v(v3))/abs(v(inn3))
print gain1_wide gain2_wide gain3_wide
.endc

.end
