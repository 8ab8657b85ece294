* attempt 4 of runs/residual: replica-biased tail with a source switch, schematic study, not used by any bench
.subckt strongarm VDD VSS INP INN CLKC PD OUTP OUTN

* CLOCK INVERTER
XMCKP CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ unchanged
XMCKN CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unchanged, now drives the 20 um source switch

* DELAYED RESET CLOCK
XMDP CLKBD CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unchanged
XMDN CLKBD CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unchanged

* TAIL
* The tail gate is held at PB and never switched, so the bias does not pay for
* its 0.85 pF every cycle. CLKB switches the tail's source instead. The swing of
* SRC is about the tail's overdrive, which does not depend on VDD.
XMS SRC CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, its drop and the VDD dependence of its on-resistance stay at a few mV
XMT TAIL PB SRC VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ regular-vt L=0.5 for output resistance, W=200 keeps vdsat near 0.1 V so it stays saturated at 1.62 V ff_hot (64 uA)

* INPUT PAIR
XM1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unchanged
XM2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unchanged

* LATCH
XM3 OUTP OUTN DP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unchanged
XM4 OUTN OUTP DN VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unchanged
XM5 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unchanged
XM6 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unchanged

* RESET
XMR1 DP CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unchanged
XMR2 DN CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unchanged
XMR3 OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unchanged
XMR4 OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unchanged

* TAIL BIAS
* Beta multiplier whose PMOS diode is also the tail's replica, so PB sits a fixed
* Vsg below VDD. The current (54 nA at tt) is set by XMN1, XMN2 and XR.
* The diode is a stack of short devices rather than one 0.42/5, because a stack
* with the tail's length follows the tail's threshold over corners. The tail
* current at ss_cold is then 0.45 of that at ff_hot, against 0.23 for the 0.42/5.
XMP1A MP1_1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ten in series, the replica diode
XMP1B MP1_2 PB MP1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1C MP1_3 PB MP1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1D MP1_4 PB MP1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1E MP1_5 PB MP1_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1F MP1_6 PB MP1_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1G MP1_7 PB MP1_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1H MP1_8 PB MP1_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1I MP1_9 PB MP1_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1J PB PB MP1_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2A MP2_1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMP1
XMP2B MP2_2 PB MP2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2C MP2_3 PB MP2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2D MP2_4 PB MP2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2E MP2_5 PB MP2_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2F MP2_6 PB MP2_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2G MP2_7 PB MP2_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2H MP2_8 PB MP2_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2I MP2_9 PB MP2_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2J NB PB MP2_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for output resistance
XMN2 PB NB NR VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight times XMN1
XR NR VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=200 $ about 1.1 Mohm for 54 nA at tt
XCD0 VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF to VDD with XCD1, takes the kick of the tail's gate-source charge
XCD1 VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* START-UP
* KICK is held low in power-down. At wake XMSB injects into NB until the
* running bias pulls PB down and XMSC charges KICK to VDD.
XMSA SU PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the start-up path only while awake
XMSB NB KICK SU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, long enough to leak little once off
XMSC KICK PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ five times the diode W/L, charges KICK quickly once the bias runs
XMSR KICK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* POWER-DOWN
XMPN NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds NB at VSS, L=1 for low leakage
XMPP PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds PB at VDD so the tail is off
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends strongarm
