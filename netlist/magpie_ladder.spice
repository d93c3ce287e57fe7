* magpie-ladder: third-order 0.1 dB Chebyshev SC ladder, top level
.subckt magpie_ladder vin vout vcm iref clk range en vdd vss

* control and clocks
xctrl clk en range bias_en hold holdb rst rstb range_q range_qb vdd vss ctrl
xclkgen clk bias_en p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen
xbias iref bias_en range_q ib1 ib2 ib3 vdd vss bias

* anti-alias pole
xaa vin vaa range_q range_qb vdd vss aa

* ladder
xi1 vaa v1 v2 sum1 sum1 vcm p1 p1b p1e p2 p2b p2e rst rstb ib1 bias_en hold holdb vdd vss integ1
xi2 v1 v2 vout sum2 sum2 vcm p1 p1b p1e p2 p2b p2e rst rstb ib2 bias_en hold holdb vdd vss integ2
xi3 v2 vout sum3 sum3 vcm p1 p1b p1e p2 p2b p2e rst rstb ib3 bias_en hold holdb vdd vss integ3

* VCM decoupling, 2 pF
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* estimated wire loads
cw_p1 p1 vss 30f
cw_p1b p1b vss 30f
cw_p1e p1e vss 20f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_p2e p2e vss 20f
cw_rst rst vss 20f
cw_rstb rstb vss 20f
cw_hold hold vss 20f
cw_holdb holdb vss 20f
cw_bias_en bias_en vss 20f
cw_vcm vcm vss 40f
cw_vaa vaa vss 10f
cw_range range_q vss 10f
.ends magpie_ladder
