switch on-resistance at VCM and over the signal swing

.param vcm = {vdd/2}

vsup vdd 0 {vdd}
vmid mid 0 {vcm}

* sw_n at VCM, gate at vdd
xn an bn vdd 0 sw_n
van an mid 0
vbn bn mid 0.01

* sw_tg swept over VCM +- 0.45 V, gate at vdd and gb at vss
vswing at mid 0
xt at bt vdd 0 vdd 0 sw_tg
vbt bt at 0.01

.control
set num_threads=1
op
let ron_n = 0.01/abs(i(vbn))
let ron_n_kohm = ron_n/1e3
let tau_n_ns = ron_n*0.45e-12/1e-9
print ron_n_kohm tau_n_ns

dc vswing -0.45 0.45 0.01
let ron_tg = 0.01/abs(i(vbt))
let ron_tg_worst = vecmax(ron_tg)
let ron_tg_low_kohm = ron_tg[0]/1e3
let ron_tg_mid_kohm = ron_tg[45]/1e3
let ron_tg_high_kohm = ron_tg[90]/1e3
let ron_tg_kohm = ron_tg_worst/1e3
let tau_tg_ns = ron_tg_worst*0.45e-12/1e-9
print ron_tg_low_kohm ron_tg_mid_kohm ron_tg_high_kohm
print ron_tg_kohm tau_tg_ns
.endc
.end
