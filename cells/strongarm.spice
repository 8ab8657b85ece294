.subckt strongarm VDD VSS INP INN CLKC OUTP OUTN

* CLOCK INVERTER
XMCKP CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fast fall, turns the tail on
XMCKN CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the tail gate

* DELAYED RESET CLOCK
* CLKBD falls through a long NMOS, so MR1 and MR2 hold DP and DN at VSS while
* the tail turns on and the pair forms its channel; the drain share of that
* charge then comes from VSS, and DP and DN stay above -0.2 V. CLKBD rises fast,
* so the reset of DP and DN starts with the tail's.
XMDP CLKBD CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum pair of the clock PMOS
XMDN CLKBD CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slow fall of CLKBD

* TAIL
XMT TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrower than the old 6: less pair overdrive at ff_hot, and the drawn cell still decides within 10 ns at ss_cold

* INPUT PAIR
XM1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ WL 12 um2: 2.4 mV of input sigma for the pair, the largest term at every corner
XM2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ WL 12 um2: 2.4 mV of input sigma for the pair, the largest term at every corner

* LATCH
* The pmos pair must be low-vt to regenerate at 1.4 V and 0 C (a regular-vt
* pair of 2/1 took 38 ns at ss_cold). Both pairs are sized for the drawn
* cell, whose wiring doubled the decision time of the first sizes at ss_cold.
XM3 OUTP OUTN DP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short for regeneration with the drawn wiring; 2.4 mV (tt) and 3.0 mV (ff_hot) of input sigma for the pair
XM4 OUTN OUTP DN VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short for regeneration with the drawn wiring; 2.4 mV (tt) and 3.0 mV (ff_hot) of input sigma for the pair
XM5 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-vt, joins the regeneration earlier at 1.4 V and 0 C; 0.8 mV of input sigma for the pair at ff_hot (10 mV at 1/0.5)
XM6 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-vt, joins the regeneration earlier at 1.4 V and 0 C; 0.8 mV of input sigma for the pair at ff_hot (10 mV at 1/0.5)

* RESET
XMR1 DP CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the pair's drain charge at ff_hot; held on after the tail, its mismatch gives 3.3 mV of input sigma for the pair at ff_hot
XMR2 DN CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the pair's drain charge at ff_hot; held on after the tail, its mismatch gives 3.3 mV of input sigma for the pair at ff_hot
XMR3 OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMR4 OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends strongarm
