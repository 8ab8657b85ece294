.subckt cmpbias VDD VSS PD PB

* BETA MULTIPLIER
* Each PMOS side is a stack of eight 0.8/0.99 devices. Members of L = 2.5 or more
* drift from the 0.5 um tail over temperature, and members of W = 1 or less at
* L = 0.5 over the sf and fs corners. Against the forty-device stack it
* replaced, the tail current of this stack spreads by 1.14 over the corners.
XMP1_1 P1_1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ PB side, L in the tail's own bin
XMP1_2 P1_2 PB P1_1 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP1_3 P1_3 PB P1_2 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP1_4 P1_4 PB P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP1_5 P1_5 PB P1_4 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP1_6 P1_6 PB P1_5 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP1_7 P1_7 PB P1_6 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP1_8 PB PB P1_7 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2_1 P2_1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matches the PB side
XMP2_2 P2_2 PB P2_1 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2_3 P2_3 PB P2_2 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2_4 P2_4 PB P2_3 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2_5 P2_5 PB P2_4 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2_6 P2_6 PB P2_5 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2_7 P2_7 PB P2_6 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP2_8 NB PB P2_7 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.99 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
XMN2 PB NB NR VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight times XMN1
XR NR VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=140 $ about 0.77 Mohm, for about 35 uA of tail at ss_cold

* HOLD CAPACITANCE
XMC VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 3.4 pF to VDD, takes the tail's kick

* START-UP
* KICK is held low in power-down, and XCK keeps it near VSS while VDD ramps
* with PD low and XMSR off. XMSB injects into NB until the running bias pulls
* PB down and XMSC charges KICK to VDD.
XMSA SU PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the start-up path only while awake
XMSB NB KICK SU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, long to leak little once off
XMSC KICK PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCK KICK VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, so a ramp lifts KICK by under 5% of VDD
XMSR KICK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* POWER-DOWN
XMPN NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds NB at VSS, long for low leakage
XMPP PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds PB at VDD so the tail is off
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends cmpbias
