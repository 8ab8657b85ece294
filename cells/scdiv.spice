.subckt scdiv VDD VSS VREF X INN CAL PH_RST PH_RSTB PH_STEP PH_STEPB

* MODE DECODE
XMP1 CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static
XMN1 CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static

* X TO VSS IN NORMAL MODE
XMP2 gnd1 PH_RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP3 resetgnd CAL gnd1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN2 resetgnd PH_RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN3 resetgnd CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN4 X resetgnd VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as MN7, so X takes a like charge in both modes

* X TO VREF IN CALIBRATION
XMP4 ref1 PH_RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP5 resetref CALB ref1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN5 resetref PH_RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN6 resetref CALB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN7 X resetref VREF VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice a minimum device, so its dummy can be half

* VREF DUMMIES
* Each switch on VREF has a dummy of half its size, with both ends on VREF,
* that closes as the switch opens. VREF then takes no charge when the hold
* opens, and does not sit low through the evaluation. A dip there raised VREF
* by about half of it through the reset phase, where INN samples it.
XMP11 refb resetref VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN15 refb resetref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN16 VREF refb VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of MN7
XMP12 holdb resethold VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN17 holdb resethold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN8 VREF holdb VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of MN11

* HOLD OF VREF ON INN
* The spare NOR input is grounded so that the INN switch opens with the X switches.
XMP6 hold1 PH_RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP7 resethold VSS hold1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN9 resethold PH_RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN10 resethold VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, matches the NOR load
XMN11 INN resethold VREF VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as MN7, so INN and X take a like charge
XCH INN VSS sky130_fd_pr__cap_mim_m3_1 W=29.35 L=29.35 ; 1.74 pF, so INN carries what X carries when the comparator fires

* C_A PLATE DRIVER
* The plate sits at VDD through every evaluation in both connections, and at
* VSS only while X is reset in normal mode. With the plate on VSS in
* calibration, the normal-mode threshold sat 0.25 mV below the calibration
* one at tt and 0.22 mV below at ss_cold.
XMP8 plate1 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP9 platen CAL plate1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN12 platen PH_STEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN13 platen CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP10 plate platen VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 ; holds the plate through the kick, 0.1 ns into C_A
XMN14 plate platen VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; half of XMP10

* C_A, 17 UNITS
* Unit instances in this cell are typed out by tools/units.tcl.
* The capacitor corner moves the trip by VREF times the non-MIM capacitance
* on X over C_A, so C_A is sized for that move and C_B then centres k.
XCA0 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA1 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA2 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA3 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA4 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA5 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA6 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA7 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA8 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA9 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA10 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA11 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA12 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA13 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA14 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA15 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA16 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* C_B COARSE, 144 UNITS
XCB0 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB1 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB4 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB5 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB6 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB7 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB8 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB9 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB10 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB11 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB12 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB13 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB14 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB15 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB16 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB17 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB18 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB19 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB20 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB21 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB22 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB23 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB24 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB25 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB26 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB27 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB28 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB29 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB30 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB31 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB32 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB33 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB34 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB35 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB36 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB37 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB38 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB39 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB40 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB41 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB42 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB43 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB44 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB45 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB46 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB47 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB48 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB49 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB50 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB51 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB52 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB53 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB54 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB55 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB56 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB57 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB58 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB59 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB60 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB61 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB62 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB63 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB64 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB65 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB66 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB67 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB68 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB69 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB70 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB71 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB72 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB73 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB74 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB75 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB76 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB77 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB78 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB79 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB80 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB81 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB82 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB83 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB84 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB85 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB86 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB87 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB88 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB89 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB90 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB91 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB92 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB93 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB94 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB95 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB96 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB97 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB98 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB99 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB100 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB101 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB102 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB103 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB104 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB105 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB106 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB107 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB108 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB109 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB110 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB111 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB112 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB113 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB114 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB115 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB116 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB117 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB118 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB119 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB120 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB121 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB122 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB123 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB124 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB125 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB126 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB127 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB128 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB129 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB130 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB131 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB132 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB133 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB134 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB135 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB136 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB137 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB138 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB139 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB140 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB141 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB142 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB143 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* C_B FINE, 1 UNIT
* One unit moves k by about 0.5 %, or the trip point by about 9 mV.
XCF0 X VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* WIRE LOADS
* The estimate on X grows with the side of the array, which doubled in units.
CWX X VSS 14f
CWI INN VSS 5f
CWP plate VSS 4f
.ends scdiv
