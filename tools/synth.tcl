# yosys -c tools/synth.tcl
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
read_slang rtl/atimon_cal.sv
hierarchy -check -top atimon_cal
synth -top atimon_cal -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
write_verilog -noattr build/atimon_cal_gates_sim.v
splitnets -ports
opt_clean -purge
stat -liberty $lib

file mkdir build
write_verilog -noattr build/atimon_cal_gates.v
write_json build/atimon_cal_gates.json
