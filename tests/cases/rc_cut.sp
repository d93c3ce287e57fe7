RC lowpass tone record cut short, as ngspice leaves one when a transient aborts
vdd vdd 0 dc 1.8
rload vdd 0 10k
vin vin 0 sin(0.9 0.2 8k)
r1 vin vout 10k
c1 vout 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the breakpoint interrupts the 1.2 ms run at 0.6 ms and ngspice still exits 0
stop when time > 0.6m
tran 2u 1.2m 0 2u
wrdata rc_cut.txt v(vout) v(vin) v(vdd) i(vdd)
.endc
.end
