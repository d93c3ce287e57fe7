* Control logic: the synthesised gate netlist of rtl/ctrl.sv run in Icarus through d_cosim
.subckt ctrl clk en range_in bias_en hold holdb rst rstb range_q range_qb vdd vss

* input buffers, so that each pin loads its source like a kit gate
xin_clk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xin_en en vss vss vdd vdd en_buf sky130_fd_sc_hd__buf_1
xin_range range_in vss vss vdd vdd range_buf sky130_fd_sc_hd__buf_1

* gates in Icarus; the ports follow the module's order
aadc [clk_buf en_buf range_buf] [clk_d en_d range_d] ctrl_adc
alogic [clk_d en_d range_d] [bias_en_d hold_d holdb_d rst_d rstb_d range_q_d range_qb_d] ctrl_logic
adac [bias_en_d hold_d holdb_d rst_d rstb_d range_q_d range_qb_d]
+ [bias_en_a hold_a holdb_a rst_a rstb_a range_q_a range_qb_a] ctrl_dac

* output drivers, so that the loads see a kit gate's output stage
xout_bias_en bias_en_a vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xout_hold hold_a vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xout_holdb holdb_a vss vss vdd vdd holdb sky130_fd_sc_hd__buf_2
xout_rst rst_a vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xout_rstb rstb_a vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
xout_range_q range_q_a vss vss vdd vdd range_q sky130_fd_sc_hd__buf_2
xout_range_qb range_qb_a vss vss vdd vdd range_qb sky130_fd_sc_hd__buf_2

* the buffers switch at mid-supply, so the bridges do too
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"]
.ends
