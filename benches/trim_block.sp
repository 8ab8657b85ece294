* trim span of the drawn DAC alone, with the divider and comparator loads as kit devices

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS vrefs 0 0.15
XRREF vrefs VREF VSS sky130_fd_pr__res_high_po W=0.35 L=20 ; about 20 kohm source

* PHASES
* Edges as phasegen gives them at tt, counted from a clock that rises at 0.5 us
* and falls at 1 us: PH_RST opens at once and PH_STEP rises 3 ns later, PH_STEP
* falls 3 ns after the clock falls and PH_RST closes 3 ns after that.
VRST rsti 0 pulse({vdd} 0 0.5u 0.2n 0.2n 0.5058u 1u)
VRSTB rstbi 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5058u 1u)
VSTEP stepi 0 pulse(0 {vdd} 0.503u 0.2n 0.2n 0.4998u 1u)
VSTEPB stepbi 0 pulse({vdd} 0 0.503u 0.2n 0.2n 0.4998u 1u)
XBRST rsti VSS VSS VDD VDD PH_RST sky130_fd_sc_hd__buf_2
XBRSTB rstbi VSS VSS VDD VDD PH_RSTB sky130_fd_sc_hd__buf_2
XBSTEP stepi VSS VSS VDD VDD PH_STEP sky130_fd_sc_hd__buf_2
XBSTEPB stepbi VSS VSS VDD VDD PH_STEPB sky130_fd_sc_hd__buf_2

* CODES
* Cycle 1 runs at zero, 2 at +31, 3 at -31, 4 and 5 at zero with the half step on BN and BP.
* Codes change 3 ns after the clock falls, as the logic's do, while PH_STEP may still be high.
VT5 t5 0 pwl(0 {vdd} 3.003u {vdd} 3.004u 0 4.003u 0 4.004u {vdd} 5.003u {vdd} 5.004u 0)
VBITS bits 0 pwl(0 0 2.003u 0 2.004u {vdd} 4.003u {vdd} 4.004u 0)
VHALF half 0 pwl(0 0 4.003u 0 4.004u {vdd})
XBT5 t5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_2
XBBITS bits VSS VSS VDD VDD TRIMS sky130_fd_sc_hd__buf_2
XBHALF half VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2

* DUT
XDAC VDD VSS X TRIM5 TRIMS TRIMS TRIMS TRIMS TRIMS HALF PH_RST PH_RSTB PH_STEP PH_STEPB trimdac

* DIVIDER LOAD
* X is reset to VREF as in calibration, through a switch of MN7's size, and
* C_A's plate is held at VDD, as scdiv holds it through calibration. The
* normal-mode reset switch MN4 is off, and loads X with its junction.
XMRX X PH_RST VREF VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; MN7 of scdiv
XMRG X VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; MN4 of scdiv, off
XBPLATE VDD VSS VSS VDD VDD plate sky130_fd_sc_hd__buf_2

* C_A, 9 UNITS
* Unit instances of C_A and C_B are typed out by tools/units.tcl.
XCA0 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA1 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA2 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA3 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA4 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA5 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA6 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA7 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA8 X plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* C_B, 75 UNITS
* The 64 coarse and 11 fine units of scdiv, all on VSS, and its 10 fF wire
* estimate on X.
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
CWX X VSS 10f

* COMPARATOR LOAD
* Input device of strongarm with its source and drain at VDD, which gives the
* inverted channel and the largest gate capacitance on X.
XMIN VDD X VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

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
