.subckt strongarm VDD VSS INP INN CLKC OUTP OUTN

* CLOCK INVERTER
XMCKP CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fast fall, turns the tail on
XMCKN CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the tail gate

* TAIL
XMT TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short and wide for decision time at ss 1.4 V

* INPUT PAIR
XM1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ WL 12 um2, 2.4 mV pair sigma estimated from the kit's matching
XM2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ WL 12 um2, 2.4 mV pair sigma estimated from the kit's matching

* LATCH
* The pmos pair must be low-vt to regenerate at 1.4 V and 0 C. Its mismatch
* reaches the input at about a quarter, so it is sized for area as well.
XM3 OUTP OUTN DP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ WL 5 um2, 1.6 mV at the input, estimated
XM4 OUTN OUTP DN VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ WL 5 um2, 1.6 mV at the input, estimated
XM5 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset divided by preamp gain
XM6 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset divided by preamp gain

* RESET
XMR1 DP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not minimum, kit inflates small nfet mismatch
XMR2 DN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not minimum, kit inflates small nfet mismatch
XMR3 OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMR4 OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* WIRE ESTIMATES
CWT TAIL VSS 3f
CWDP DP VSS 1f
CWDN DN VSS 1f
CWOP OUTP VSS 2f
CWON OUTN VSS 2f
CWCK CLKB VSS 1f

.ends strongarm
