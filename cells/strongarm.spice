.subckt strongarm VDD VSS INP INN CLKC PB OUTP OUTN

* CLOCK INVERTER
XMCKP CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fast fall, turns the source switch on
XMCKN CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the 20 um source switch

* DELAYED RESET CLOCK
* CLKBD falls through a long NMOS, so MR1 and MR2 hold DP and DN at VSS while
* the tail and the pair form their channels, and DP and DN stay above -0.2 V.
* A longer hold moves the offset with VDD: at L = 2 the reset's mismatch drifted
* 0.035 mV per mV between 1.95 V and 1.62 V at ff_hot, against 0.001 at 1.3.
XMDP CLKBD CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum pair of the clock PMOS
XMDN CLKBD CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall of CLKBD

* TAIL
* The tail's gate stays at PB from cmpbias and CLKB switches its source, so PB
* carries no gate charge per cycle and the tail current does not follow VDD.
XMS SRC CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, drops a few mV
XMT TAIL PB SRC VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 35 uA at ss_cold, L for output resistance, W keeps vdsat low at 1.4 V

* INPUT PAIR
* Low-vt, because a regular pair sits 1.1 V above its 0.14 V inputs at ss and
* 0 C and leaves the tail no headroom at 1.4 V. L = 1 keeps the pair out of
* triode while DP and DN rise to the latch's threshold, which sets how much of
* the latch's mismatch moves with VDD.
XM1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 um2 for 3.3 mV of pair sigma
XM2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 um2 for 3.3 mV of pair sigma

* LATCH
XM3 OUTP OUTN DP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low-vt for 1.4 V; 10 um wide for 1.8 mV of input sigma at ff_hot, and C on DP against the dip
XM4 OUTN OUTP DN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low-vt for 1.4 V; 10 um wide for 1.8 mV of input sigma at ff_hot, and C on DN against the dip
XM5 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-vt, regenerates at 1.4 V and 0 C
XM6 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-vt, regenerates at 1.4 V and 0 C

* RESET
XMR1 DP CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow, injects less of its own channel charge into DP at ff, 0 C
XMR2 DN CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow, injects less of its own channel charge into DN at ff, 0 C
XMR3 OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMR4 OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends strongarm
