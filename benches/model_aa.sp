model block run: resistance and capacitance of the anti-alias pole, narrow and wide range

* Read at 10 kHz, near the middle of the band that the pole shapes: R from the drop across the
* block over its input current, C from the current over the output's rate of change.
.include header.spice
.include cells.spice
.include parts.spice

vdd vdd 0 {vdd}
vwide wide 0 0
vwideb wideb 0 {vdd}
vsource source 0 dc {vdd/2} ac 1
vsense source vin 0
xaa vin vout wide wideb vdd 0 aa

.control
set num_threads=1
op
let supply = v(vdd)
set hi = "$&supply"

ac lin 1 1e4 1e4
let r_narrow = real((v(vin) - v(vout))/i(vsense))
let c_aa_narrow = imag(i(vsense)/v(vout))/(2*pi*1e4)
print r_narrow c_aa_narrow

alter @vwide[dc] = $hi
alter @vwideb[dc] = 0
ac lin 1 1e4 1e4
let r_wide = real((v(vin) - v(vout))/i(vsense))
let c_aa_wide = imag(i(vsense)/v(vout))/(2*pi*1e4)
print r_wide c_aa_wide
.endc

.end
