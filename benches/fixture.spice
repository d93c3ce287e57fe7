* Whole-filter fixture: the core with a tone, a steady clock, EN rising once and RANGE held,
* each through its source impedance with real edges
.include core.spice

* clock: low first, so phase 2 comes first, and high for duty of each period
.param duty=0.5
vclk clk_s 0 pulse(0 {vdd} {(1-duty)/fclk} 1n 1n {duty/fclk-1n} {1/fclk})
rclk clk_s clk 1k

* enable and range
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_s en 1k
vrange range_s 0 {range*vdd}
rrange range_s range 1k

* signal: a tone about VCM, and a step at EN for the start-up bench
vsig sig_s 0 sin({vdd/2} {amp} {ftone})
vstep sig sig_s pwl(0 0 {ten} 0 {ten+1n} {step})
rsig sig vin 1k
