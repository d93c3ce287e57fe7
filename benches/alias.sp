* alias: anti-alias pole in AC at the first alias band, both ranges, with the first integrator's
* sampling branch as its load
.include ../build/ladder/arrays.spice

* a 1 k source, as in the whole-filter benches
vdd vdd 0 {vdd}
vsig sig 0 dc {vdd/2} ac 1
rsig sig vin 1k
vcm vcm 0 {vdd/2}
vhigh high 0 {vdd}

* narrow and wide, each loaded by the input branch in its sampling state
xaa_narrow vin out_narrow 0 high vdd 0 aa
xsw_narrow out_narrow bot_narrow high 0 vdd 0 sw_tg
xc_narrow plate_narrow bot_narrow carr_cin
xcm_narrow plate_narrow vcm high 0 sw_n

xaa_wide vin out_wide high 0 vdd 0 aa
xsw_wide out_wide bot_wide high 0 vdd 0 sw_tg
xc_wide plate_wide bot_wide carr_cin
xcm_wide plate_wide vcm high 0 sw_n

.control
set num_threads=1
ac lin 3 124.6k 498.4k
let narrow = -db(v(out_narrow)/v(vin))
let wide = -db(v(out_wide)/v(vin))
let alias_narrow_db = narrow[0]
let alias_wide_db = wide[2]
print alias_narrow_db alias_wide_db
ac lin 4 3.4k 13.6k
let droop_narrow = -db(v(out_narrow)/v(vin))
let droop_wide = -db(v(out_wide)/v(vin))
let aa_droop_narrow_db = droop_narrow[0]
let aa_droop_wide_db = droop_wide[3]
print aa_droop_narrow_db aa_droop_wide_db
.endc
.end
