# ctrl to sky130_fd_sc_hd, for the transistor-level benches
yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/ctrl.sv
synth -top ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants and feed-throughs become cells, so the netlist has no assign
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

tee -o build/ctrl/stat.txt stat
write_verilog -noattr -noexpr build/ctrl/ctrl.v
