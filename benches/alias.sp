* alias: anti-alias pole in AC at the first alias band, both ranges, with the first integrator's
* sampling branch as its load
.include ../build/ladder/arrays.spice

* clock as a share of each range's nominal clock (0.8 to 1.2 over the envelope)
.param clock=1
.csparam f_alias_narrow={124.6e3*clock}
.csparam f_alias_wide={498.4e3*clock}
.csparam f_edge_narrow={3.4e3*clock}
.csparam f_edge_wide={13.6e3*clock}
.csparam fs_narrow={128e3*clock}
.csparam fs_wide={512e3*clock}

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

* R and Cin for the sampling load R fs Cin, from a source with a current sense
vsource source 0 dc {vdd/2} ac 1
vsense_narrow source rin_narrow 0
xaa_r_narrow rin_narrow rout_narrow 0 high vdd 0 aa
vsense_wide source rin_wide 0
xaa_r_wide rin_wide rout_wide high 0 vdd 0 aa
vsense_cin source cin_top 0
xc_cin cin_top vcm carr_cin

.control
set num_threads=1
set fn = "$&f_alias_narrow"
set fw = "$&f_alias_wide"
set en = "$&f_edge_narrow"
set ew = "$&f_edge_wide"

ac lin 1 $fn $fn
let alias_narrow_db = -db(v(out_narrow)/v(vin))
print alias_narrow_db
ac lin 1 $fw $fw
let alias_wide_db = -db(v(out_wide)/v(vin))
print alias_wide_db

ac lin 1 $en $en
let aa_droop_narrow_db = -db(v(out_narrow)/v(vin))
print aa_droop_narrow_db
ac lin 1 $ew $ew
let aa_droop_wide_db = -db(v(out_wide)/v(vin))
print aa_droop_wide_db

* R at 10 kHz from the drop across the block, Cin from its current
ac lin 1 1e4 1e4
let r_narrow = real((v(rin_narrow) - v(rout_narrow))/i(vsense_narrow))
let r_wide = real((v(rin_wide) - v(rout_wide))/i(vsense_wide))
let cin = imag(i(vsense_cin)/v(cin_top))/(2*pi*1e4)
let load_narrow = r_narrow*fs_narrow*abs(cin)
let load_wide = r_wide*fs_wide*abs(cin)
print r_narrow r_wide cin load_narrow load_wide
.endc
.end
