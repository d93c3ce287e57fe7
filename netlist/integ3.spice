* Integrator 3: the output node and the second termination
* Integrates on phase 1, so VOUT is held through phase 2. sum and inn are joined above, as in integ1.
.subckt integ3 v2 v3 sum inn vcm p1 p1b p1e p2 p2b p2e rst rstb ibias en hold holdb vdd vss

* amplifier and integrating capacitor
xota vcm inn v3 ibias en vdd vss ota_out
xci sum v3 carr_ci3
xreset sum v3 rst rstb vdd vss sw_tg

* output clamp: with the bias off the amplifier's output floats anywhere between the rails,
* so a transmission gate holds it at VCM from EN low until the eighth counted edge, when the
* amplifier has started and settled in reset. The reset switch is a transmission gate too, so
* that it holds the integrating capacitor at any level.
xclamp v3 vcm hold holdb vdd vss sw_hold

* As the bias starts, the second stage pushes its current into the clamp before its first stage
* has settled. With one clamp VOUT moved 35 mV in edge_wide at ss_cold, so VOUT has three in
* parallel, about 1.1 kOhm at ss_cold.
xclamp2 v3 vcm hold holdb vdd vss sw_hold
xclamp3 v3 vcm hold holdb vdd vss sw_hold

* shared virtual-ground plate, released first on the early phases
xplate_sum plate sum p1e vss sw_n
xplate_cm plate vcm p2e vss sw_n

* from integrator 2, non-inverting: samples v2 in phase 2
xc23 plate f23_bot carr_c23
xf23_sig f23_bot v2 p2 p2b vdd vss sw_tg
xf23_cm f23_bot vcm p1 vss sw_n

* termination, inverting: v3 in phase 1
xct3 plate t3_bot carr_ct3
xt3_sig t3_bot v3 p1 p1b vdd vss sw_tg
xt3_cm t3_bot vcm p2 vss sw_n

* estimated wire loads
cw_sum sum vss 8f
cw_plate plate vss 12f
cw_f23 f23_bot vss 4f
cw_t3 t3_bot vss 4f
cw_out v3 vss 25f
.ends integ3
