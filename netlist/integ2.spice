* Integrator 2: the ladder's inductor, fed from integrators 1 and 3
* Integrates on phase 2. sum and inn are joined above, as in integ1.
.subckt integ2 v1 v2 v3 sum inn vcm p1 p1b p1e p2 p2b p2e rst rstb ibias en hold holdb vdd vss

* amplifier and integrating capacitor
xota vcm inn v2 ibias en vdd vss ota
xci sum v2 carr_ci2
xreset sum v2 rst rstb vdd vss sw_tg

* output clamp: with the bias off the amplifier's output floats anywhere between the rails,
* so a transmission gate holds it at VCM from EN low until the eighth counted edge, when the
* amplifier has started and settled in reset. The reset switch is a transmission gate too, so
* that it holds the integrating capacitor at any level.
xclamp v2 vcm hold holdb vdd vss sw_hold

* shared virtual-ground plate, released first on the early phases
xplate_sum plate sum p2e vss sw_n
xplate_cm plate vcm p1e vss sw_n

* from integrator 1, non-inverting: samples v1 in phase 1
xc12 plate f12_bot carr_c12
xf12_sig f12_bot v1 p1 p1b vdd vss sw_tg
xf12_cm f12_bot vcm p2 vss sw_n

* from integrator 3, inverting: v3 in phase 2
xc32 plate f32_bot carr_c32
xf32_sig f32_bot v3 p2 p2b vdd vss sw_tg
xf32_cm f32_bot vcm p1 vss sw_n

* estimated wire loads
cw_sum sum vss 8f
cw_plate plate vss 12f
cw_f12 f12_bot vss 4f
cw_f32 f32_bot vss 4f
cw_out v2 vss 15f
.ends integ2
