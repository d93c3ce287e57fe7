ota input offset in unity feedback

* The bias is an ideal sink on the ibias pin so that no bench device adds mismatch of its own.

.param range=0
.param wide={range}
.param ib={0.333u*(1 + 3*wide)}

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ven en 0 {vdd}
iref ibias 0 {ib}
xdut vcm out out ibias en vdd 0 ota

.control
set num_threads=1
op

* The load's share is the drain-current difference that the mirror forces on the pair, over
* the pair's gm. The rest is the pair's own offset plus any systematic part.
let vos = 1e3*(v(out) - v(vcm))
let id_diode = @m.xdut.xmn3.msky130_fd_pr__nfet_01v8_lvt[id]
let id_mirror = @m.xdut.xmn4.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_pair = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let load = 1e3*(id_mirror - id_diode)/gm_pair
let pair = vos - load
echo "vos_mv = $&vos"
echo "vos_load_mv = $&load"
echo "vos_pair_mv = $&pair"
.endc

.end
