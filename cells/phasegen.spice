.subckt phasegen VDD VSS CLK RUN PH_RST PH_RSTB PH_STEP PH_STEPB PH_CMP PH_CMPB

* CLOCK GATE BY RUN
XMP1 clkn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static after RUN
XMP2 clkn RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN1 clkn CLK gate1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN2 gate1 RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* RESET PHASE
* PH_RST closes only after PH_STEP has fallen and the step gap has passed.
XMP3 rstn clkn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP4 rstn stepd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN3 rstn clkn gate2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN4 gate2 stepd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP5 PH_RST rstn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; about 15 fF of switch gates
XMN5 PH_RST rstn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, 2x weaker PMOS
XMP6 PH_RSTB PH_RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; about 15 fF of switch gates
XMN6 PH_RSTB PH_RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* RESET GAP
* Every gap PMOS sits on the output side of its switch. On the rail side its channel
* charge reached the output at once and the gap did not grow with L.
XMP7 rstdn PH_RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN7 rstdn PH_RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP8 rstd VSS rsttop VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; starved rise, gap about 2 ns at ff
XMP9 rsttop rstdn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN9 rstd rstdn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* STEP PHASE
* PH_STEP rises after the reset gap and falls after the compare gap.
XMP10 hold clkn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP11 hold cmpd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN10 hold clkn gate3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN11 gate3 cmpd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP12 stepn rstd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP13 stepn hold VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN12 stepn rstd gate4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN13 gate4 hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP14 PH_STEP stepn VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; about 30 fF of plate-driver gates
XMN14 PH_STEP stepn VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 ; half the PMOS
XMP15 PH_STEPB PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; about 10 fF
XMN15 PH_STEPB PH_STEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* STEP GAP
XMP16 stepdn PH_STEPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN16 stepdn PH_STEPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP17 stepd VSS steptop VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; starved rise, gap about 2 ns at ff
XMP18 steptop stepdn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN18 stepd stepdn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* SETTLING DELAY
* The delay is an RC from PH_STEP, because a starved-PMOS delay varied 4.8 times between
* ss at 1.4 V and ff at 1.95 V and the RC varies 1.6 times. The long detector gates are most of the C.
XRD PH_STEP delay VSS sky130_fd_pr__res_high_po W=0.35 L=900 ; about 0.9 Mohm, 29 ns at tt
XMN20 delay PH_STEPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, clears the node
XMP21 delayn delay VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long, gate is the delay C
XMN21 delayn delay VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, low crowbar on the slow edge

* COMPARE PHASE
XMP22 cmptop clkn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP23 cmp delayn cmptop VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN22 cmp clkn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN23 cmp delayn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP24 PH_CMPB cmp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN24 PH_CMPB cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP25 PH_CMP PH_CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; comparator clock, about 25 fF
XMN25 PH_CMP PH_CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; fast fall ends evaluation

* COMPARE GAP
XMP26 cmpdn PH_CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN26 cmpdn PH_CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP27 cmpd VSS cmptop2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; starved rise, gap about 2 ns at ff
XMP28 cmptop2 cmpdn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN28 cmpd cmpdn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* WIRE LOADS
CW1 PH_RST VSS 5f
CW2 PH_RSTB VSS 5f
CW3 PH_STEP VSS 8f
CW4 PH_STEPB VSS 5f
CW5 PH_CMP VSS 5f
.ends phasegen
