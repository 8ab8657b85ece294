* divider ratio k = X / VDD in the normal connection, for the spread's contributors

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
XREF VDD VSS PD VREF ref3t

* CLOCK AND CONTROL
* Normal mode at code zero, two cycles. X is read late in the second one.
VCLKIN clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
XCLK clkin VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
VRUN run 0 {vdd}
RRUN run RUN 2k
RCAL VSS CAL 2k
RTRIM VSS TRIM 2k

* DUT
XPG VDD VSS CLK RUN PH_RST PH_RSTB PH_STEP PH_STEPB PH_CMP PH_CMPB phasegen
XDIV VDD VSS VREF X INN CAL PH_RST PH_RSTB PH_STEP PH_STEPB scdiv
XDAC VDD VSS X TRIM TRIM TRIM TRIM TRIM TRIM TRIM PH_RST PH_RSTB PH_STEP PH_STEPB trimdac

* COMPARATOR LOAD
* The comparator stays in reset, so X carries no kick.
XBIAS VDD VSS PD PB cmpbias
XCMP VDD VSS X INN VSS PB OUTP OUTN strongarm

.control
set num_threads=1
save v(X) v(VDD)
tran 1n 2u
meas tran x_v find v(X) at=1.9u
meas tran vsup find v(VDD) at=1.9u
let ratio_k = x_v / vsup
let x_mv = 1000 * x_v
print ratio_k x_mv
.endc
.end
