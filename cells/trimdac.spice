.subckt trimdac VDD VSS X TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_RST PH_RSTB PH_STEP PH_STEPB

* SIGN
XMP0 TRIM5B TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static
XMN0 TRIM5B TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static

* POSITIVE ARRAY DRIVERS
XMPP0a pn0 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP0b pn0 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP0c pn0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP0a pn0 PH_STEP pn0_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP0b pn0_1 TRIM5 pn0_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP0c pn0_2 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP0o plus0 pn0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN0o plus0 pn0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

XMPP1a pn1 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP1b pn1 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP1c pn1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP1a pn1 PH_STEP pn1_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP1b pn1_1 TRIM5 pn1_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP1c pn1_2 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP1o plus1 pn1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN1o plus1 pn1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

XMPP2a pn2 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP2b pn2 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP2c pn2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP2a pn2 PH_STEP pn2_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP2b pn2_1 TRIM5 pn2_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP2c pn2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP2o plus2 pn2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMN2o plus2 pn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

XMPP3a pn3 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP3b pn3 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP3c pn3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP3a pn3 PH_STEP pn3_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP3b pn3_1 TRIM5 pn3_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP3c pn3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP3o plus3 pn3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 16 units, 1.5 ns at ss
XMN3o plus3 pn3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

XMPP4a pn4 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP4b pn4 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPP4c pn4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP4a pn4 PH_STEP pn4_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP4b pn4_1 TRIM5 pn4_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNP4c pn4_2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMP4o plus4 pn4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 32 units, 1.5 ns at ss
XMN4o plus4 pn4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* NEGATIVE ARRAY DRIVERS
XMPN0a minus0 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN0b minus0 TRIM5B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN0c minus0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN0a minus0 PH_STEP minus0_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN0b minus0_1 TRIM5B minus0_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN0c minus0_2 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

XMPN1a minus1 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN1b minus1 TRIM5B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN1c minus1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN1a minus1 PH_STEP minus1_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN1b minus1_1 TRIM5B minus1_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN1c minus1_2 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

XMPN2a minus2 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN2b minus2 TRIM5B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN2c minus2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN2a minus2 PH_STEP minus2_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN2b minus2_1 TRIM5B minus2_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNN2c minus2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

XMPN3a minus3 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN3b minus3 TRIM5B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN3c minus3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; holds 16 units while BN steps
XMNN3a minus3 PH_STEP minus3_1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 16 units through a stack of three
XMNN3b minus3_1 TRIM5B minus3_2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 16 units through a stack of three
XMNN3c minus3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 16 units through a stack of three

XMPN4a minus4 PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN4b minus4 TRIM5B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPN4c minus4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; holds 32 units while BN steps
XMNN4a minus4 PH_STEP minus4_1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 32 units through a stack of three
XMNN4b minus4_1 TRIM5B minus4_2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 32 units through a stack of three
XMNN4c minus4_2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 32 units through a stack of three

* HALF-LSB DRIVERS
* While the positive array is searched the half plate pulls BN down, and
* while the negative one is searched it pushes BP up.
XMPHNa halfminus PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPHNb halfminus HALF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPHNc halfminus TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNHNa halfminus PH_STEP halfminus_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNHNb halfminus_1 HALF halfminus_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNHNc halfminus_2 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPHPa halfplusn PH_STEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPHPb halfplusn HALF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPHPc halfplusn TRIM5B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNHPa halfplusn PH_STEP halfplusn_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNHPb halfplusn_1 HALF halfplusn_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNHPc halfplusn_2 TRIM5B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMPHo halfplus halfplusn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMNHo halfplus halfplusn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* BRIDGE RESET
XMNRP BP PH_RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, least injection
XMPRN BN PH_RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, least injection

* POSITIVE ARRAY ON BP
* Unit instances in this cell are typed out by tools/units.tcl.
XCBP0_0 BP plus0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP0_1 BP plus0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP1_0 BP plus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP1_1 BP plus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP1_2 BP plus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP1_3 BP plus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_0 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_1 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_2 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_3 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_4 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_5 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_6 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP2_7 BP plus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_0 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_1 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_2 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_3 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_4 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_5 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_6 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_7 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_8 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_9 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_10 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_11 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_12 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_13 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_14 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP3_15 BP plus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_0 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_1 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_2 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_3 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_4 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_5 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_6 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_7 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_8 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_9 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_10 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_11 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_12 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_13 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_14 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_15 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_16 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_17 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_18 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_19 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_20 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_21 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_22 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_23 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_24 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_25 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_26 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_27 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_28 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_29 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_30 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBP4_31 BP plus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPH BP halfplus sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* BP LOAD
* Grounded units set the LSB to 2.0 mV at 1.4 V. One unit more or less moves
* it by about 1%, and one unit of C_X by about 0.5% the other way.
XCBPG0 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG1 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG2 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG3 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG4 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG5 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG6 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG7 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG8 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG9 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG10 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG11 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG12 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG13 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG14 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG15 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG16 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBPG17 BP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* BP TO X
* Twelve units against a C_X of about 1.8 pF, and the load units above trim
* the LSB down to 2.0 mV.
XCSBP0 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP1 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP2 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP3 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP4 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP5 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP6 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP7 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP8 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP9 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP10 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBP11 X BP sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* NEGATIVE ARRAY ON BN
XCBN0_0 BN minus0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN0_1 BN minus0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN1_0 BN minus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN1_1 BN minus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN1_2 BN minus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN1_3 BN minus1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_0 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_1 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_2 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_3 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_4 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_5 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_6 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN2_7 BN minus2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_0 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_1 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_2 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_3 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_4 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_5 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_6 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_7 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_8 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_9 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_10 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_11 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_12 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_13 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_14 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN3_15 BN minus3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_0 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_1 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_2 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_3 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_4 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_5 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_6 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_7 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_8 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_9 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_10 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_11 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_12 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_13 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_14 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_15 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_16 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_17 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_18 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_19 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_20 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_21 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_22 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_23 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_24 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_25 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_26 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_27 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_28 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_29 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_30 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBN4_31 BN minus4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNH BN halfminus sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* BN LOAD
* One unit more than BP, because the BP buses and the route round the ring
* put more wiring on BP and the two arrays must step alike.
XCBNG0 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG1 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG2 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG3 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG4 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG5 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG6 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG7 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG8 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG9 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG10 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG11 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG12 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG13 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG14 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG15 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG16 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG17 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCBNG18 BN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* BN TO X
XCSBN0 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN1 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN2 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN3 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN4 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN5 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN6 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN7 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN8 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN9 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN10 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCSBN11 X BN sky130_fd_pr__cap_mim_m3_1 W=2 L=2

.ends trimdac
