* Integrator 1: input branch, first termination and the feedback from integrator 2
* Integrates on phase 1. sum and inn are joined above; they are split so that the loop can be
* broken at the amplifier's gate.
.subckt integ1 vin v1 v2 sum inn vcm p1 p1b p1e p2 p2b p2e rst rstb ibias en hold holdb vdd vss

* amplifier and integrating capacitor
xota vcm inn v1 ibias en vdd vss ota
xci sum v1 carr_ci1
xreset sum v1 rst rstb vdd vss sw_tg

* output clamp: with the bias off the amplifier's output floats anywhere between the rails,
* so a transmission gate holds it at VCM from EN low until the eighth counted edge, when the
* amplifier has started and settled in reset. The reset switch is a transmission gate too, so
* that it holds the integrating capacitor at any level.
xclamp v1 vcm hold holdb vdd vss sw_hold

* shared virtual-ground plate, released first on the early phases
xplate_sum plate sum p1e vss sw_n
xplate_cm plate vcm p2e vss sw_n

* input, non-inverting: samples vin in phase 2
xcin plate in_bot carr_cin
xin_sig in_bot vin p2 p2b vdd vss sw_tg
xin_cm in_bot vcm p1 vss sw_n

* termination, inverting: v1 in phase 1
xct1 plate t1_bot carr_ct1
xt1_sig t1_bot v1 p1 p1b vdd vss sw_tg
xt1_cm t1_bot vcm p2 vss sw_n

* from integrator 2, inverting: v2 in phase 1
xc21 plate f21_bot carr_c21
xf21_sig f21_bot v2 p1 p1b vdd vss sw_tg
xf21_cm f21_bot vcm p2 vss sw_n

.ends integ1
