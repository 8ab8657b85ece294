* trim span of the DAC at the comparator input

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
XREF VDD VSS PD VREF ref3t

* CLOCK AND CONTROL
* Cycle 1 runs at zero, 2 at +31, 3 at -31, 4 and 5 at zero with the half step on BN and BP.
* Codes change 3 ns after CLK falls, while PH_STEP may still be high.
VCLKIN clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
XCLK clkin VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
VRUN run 0 {vdd}
RRUN run RUN 2k
VCAL cal 0 {vdd}
RCAL cal CAL 2k
VT5 t5 0 pwl(0 {vdd} 3.003u {vdd} 3.004u 0 4.003u 0 4.004u {vdd} 5.003u {vdd} 5.004u 0)
RT5 t5 TRIM5 2k
VBITS bits 0 pwl(0 0 2.003u 0 2.004u {vdd} 4.003u {vdd} 4.004u 0)
RT4 bits TRIM4 2k
RT3 bits TRIM3 2k
RT2 bits TRIM2 2k
RT1 bits TRIM1 2k
RT0 bits TRIM0 2k
VHALF half 0 pwl(0 0 4.003u 0 4.004u {vdd})
RHALF half HALF 2k

* DUT
XPG VDD VSS CLK RUN PH_RST PH_RSTB PH_STEP PH_STEPB PH_CMP PH_CMPB phasegen
XDIV VDD VSS VREF X INN CAL PH_RST PH_RSTB PH_STEP PH_STEPB scdiv
XDAC VDD VSS X TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_RST PH_RSTB PH_STEP PH_STEPB trimdac

* COMPARATOR LOAD
* The comparator stays in reset, as it is while the shift forms on X.
XBIAS VDD VSS PD PB cmpbias
XCMP VDD VSS X INN VSS PB OUTP OUTN strongarm
CCLK PH_CMP VSS 20f ; comparator clock input, estimated

.control
set num_threads=1
save v(X) v(XDAC.BP) v(XDAC.BN)

* CORNER SUPPLY
tran 1n 6.05u
linearize v(X) v(XDAC.BP) v(XDAC.BN)
let zero = v(X)[1950]
let pos = v(X)[2950]
let neg = v(X)[3950]
let span_pos_mv = 1000*(pos - zero)
let span_neg_mv = 1000*(zero - neg)
let half_bn_mv = 1000*(v(X)[4950] - zero)
let half_bp_mv = 1000*(v(X)[5950] - zero)
let bp = v(XDAC.BP)[1000,6049]
let bn = v(XDAC.BN)[1000,6049]
let bp_lo = vecmin(bp)
let bp_hi = vecmax(bp)
let bn_lo = vecmin(bn)
let bn_hi = vecmax(bn)
setplot const
let corner_pos = tran2.span_pos_mv
let corner_neg = tran2.span_neg_mv

* 1.4 V
alterparam vdd=1.4
reset
tran 1n 6.05u
linearize v(X) v(XDAC.BP) v(XDAC.BN)
let zero = v(X)[1950]
let span_pos_1v4_mv = 1000*(v(X)[2950] - zero)
let span_neg_1v4_mv = 1000*(zero - v(X)[3950])
let bp = v(XDAC.BP)[1000,6049]
let bn = v(XDAC.BN)[1000,6049]
let bp_min_v = min(vecmin(bp), tran2.bp_lo)
let bp_max_v = max(vecmax(bp), tran2.bp_hi)
let bn_min_v = min(vecmin(bn), tran2.bn_lo)
let bn_max_v = max(vecmax(bn), tran2.bn_hi)
let span_pos_mv = tran2.span_pos_mv
let span_neg_mv = tran2.span_neg_mv
let half_bn_mv = tran2.half_bn_mv
let half_bp_mv = tran2.half_bp_mv
let span_mv = min(min(span_pos_mv, span_neg_mv), min(span_pos_1v4_mv, span_neg_1v4_mv))
let lsb_mv_1v4 = min(span_pos_1v4_mv, span_neg_1v4_mv)/31

* FIGURES
print span_mv span_pos_mv span_neg_mv span_pos_1v4_mv span_neg_1v4_mv lsb_mv_1v4
print bp_min_v bp_max_v bn_min_v bn_max_v half_bn_mv half_bp_mv
.endc
.end
