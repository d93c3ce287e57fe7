model block run: charge-transfer capacitance of every branch, each integrator in static switch states

* Each branch is driven at its bottom-plate port and the charge is read at the summing node, held
* at VCM by an ammeter, so only what a phase transfers is counted: bottom-plate strays and the
* wiring of the drawn slice to its own ports drop out, coupling into the summing node stays in.
.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ven en 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* switch states, set by the control block
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0

* amplifiers idle with a small bias, outputs held by the drives
ib1 ib1 0 0.333u
ib2 ib2 0 0.333u
ib3 ib3 0 0.333u

* integrator 1
vd_in1 in1 vcm dc 0 ac 0
vd_v1a v1a vcm dc 0 ac 0
vd_v2a v2a vcm dc 0 ac 0
vs1 sum1 vcm 0
xi1 in1 v1a v2a sum1 vcm vcm p1 p1b p1e p2 p2b p2e rst rstb ib1 en hold holdb vdd 0 integ1

* integrator 2
vd_v1b v1b vcm dc 0 ac 0
vd_v2b v2b vcm dc 0 ac 0
vd_v3b v3b vcm dc 0 ac 0
vs2 sum2 vcm 0
xi2 v1b v2b v3b sum2 vcm vcm p1 p1b p1e p2 p2b p2e rst rstb ib2 en hold holdb vdd 0 integ2

* integrator 3
vd_v2c v2c vcm dc 0 ac 0
vd_v3c v3c vcm dc 0 ac 0
vs3 sum3 vcm 0
xi3 v2c v3c sum3 vcm vcm p1 p1b p1e p2 p2b p2e rst rstb ib3 en hold holdb vdd 0 integ3

.control
set num_threads=1
op
let supply = v(vdd)
set hi = "$&supply"

* p1e and p2: Cin, C23 and Ci2 (its plate at VCM)
alter @vp1e[dc] = $hi
alter @vp2[dc] = $hi
alter @vp2b[dc] = 0
alter @vd_in1[acmag] = 1
alter @vd_v2c[acmag] = 1
alter @vd_v2b[acmag] = 1
ac lin 1 1e3 1e3
let cap_cin = abs(imag(i(vs1)))/(2*pi*1e3)
let cap_c23 = abs(imag(i(vs3)))/(2*pi*1e3)
let cap_ci2 = abs(imag(i(vs2)))/(2*pi*1e3)
let leak_1 = abs(real(i(vs1)))/abs(imag(i(vs1)))
print cap_cin cap_c23 cap_ci2 leak_1
alter @vd_in1[acmag] = 0
alter @vd_v2c[acmag] = 0
alter @vd_v2b[acmag] = 0

* p1e and p1: C21, Ci3 + Ct3, then Ci1 + Ct1
alter @vp2[dc] = 0
alter @vp2b[dc] = $hi
alter @vp1[dc] = $hi
alter @vp1b[dc] = 0
alter @vd_v2a[acmag] = 1
alter @vd_v3c[acmag] = 1
ac lin 1 1e3 1e3
let cap_c21 = abs(imag(i(vs1)))/(2*pi*1e3)
let cap_ci3ct3 = abs(imag(i(vs3)))/(2*pi*1e3)
print cap_c21 cap_ci3ct3
alter @vd_v2a[acmag] = 0
alter @vd_v3c[acmag] = 0
alter @vd_v1a[acmag] = 1
ac lin 1 1e3 1e3
let cap_ci1ct1 = abs(imag(i(vs1)))/(2*pi*1e3)
print cap_ci1ct1
alter @vd_v1a[acmag] = 0

* p2e and p1: C12
alter @vp1e[dc] = 0
alter @vp2e[dc] = $hi
alter @vd_v1b[acmag] = 1
ac lin 1 1e3 1e3
let cap_c12 = abs(imag(i(vs2)))/(2*pi*1e3)
print cap_c12
alter @vd_v1b[acmag] = 0

* p2e and p2: Ci1 and Ci3 (plates at VCM), C32
alter @vp1[dc] = 0
alter @vp1b[dc] = $hi
alter @vp2[dc] = $hi
alter @vp2b[dc] = 0
alter @vd_v1a[acmag] = 1
alter @vd_v3c[acmag] = 1
alter @vd_v3b[acmag] = 1
ac lin 1 1e3 1e3
let cap_ci1 = abs(imag(i(vs1)))/(2*pi*1e3)
let cap_ci3 = abs(imag(i(vs3)))/(2*pi*1e3)
let cap_c32 = abs(imag(i(vs2)))/(2*pi*1e3)
print cap_ci1 cap_ci3 cap_c32
.endc

.end
