* Known-answer netlist of the area tests
.subckt pair A B VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XM2 B A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends pair

.subckt wide A VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=5 ; five fingers of 2 um
.ends wide

.subckt top A B VSS VDD
Xpair A B VSS pair
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=2
+ L=3
Xinv A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_1
.ends top

.subckt garbled A VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=one L=1
.ends garbled

.subckt no_length A VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=1
.ends no_length

.subckt unknown_kit A VSS VDD
Xbuf A VSS VSS VDD VDD A sky130_fd_sc_hd__buf_16
.ends unknown_kit

.subckt empty A
.ends empty
