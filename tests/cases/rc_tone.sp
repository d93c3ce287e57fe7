RC lowpass tone record for the wrdata reader test
vdd vdd 0 dc 1.8
rload vdd 0 10k
vin vin 0 sin(0.9 0.2 8k)
r1 vin vout 10k
c1 vout 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2u 1.2m 0 2u
wrdata rc_tone.txt v(vout) v(vin) v(vdd) i(vdd)
.endc
.end
