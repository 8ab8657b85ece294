* atimon top level
.subckt atimon VDD VSS CLK EN PD DEC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF CAL RUN GCLK VREF X INN

* CLOCK GATE
Xgate_en PD EN VSS VSS VDD VDD GATE sky130_fd_sc_hd__and2b_1
Xgate CLK GATE VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1

* ANALOG CORE
Xref VDD VSS PD VREF ref3t
Xphase VDD VSS GCLK RUN PH_RST PH_RSTB PH_STEP PH_STEPB PH_CMP PH_CMPB phasegen
Xdiv VDD VSS VREF X INN CAL PH_RST PH_RSTB PH_STEP PH_STEPB scdiv
Xtrim VDD VSS X TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_RST PH_RSTB PH_STEP PH_STEPB trimdac
Xbias VDD VSS PD PB cmpbias
Xcmp VDD VSS X INN PH_CMP PB OUTP OUTN strongarm
Xlatch VDD VSS OUTP OUTN DEC DECB srlatch

* WIRE ESTIMATES
Cw_gclk GCLK VSS 10f
Cw_cmp PH_CMP VSS 5f
Cw_dec DEC VSS 10f
Cw_vref VREF VSS 5f
.ends atimon
