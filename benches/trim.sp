* trim span and code steps of the DAC at the comparator input

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
XREF VDD VSS PD VREF ref3t

* CLOCK AND CONTROL
* One code per clock cycle, read where PH_CMP rises: 0 warm-up, 1 zero,
* 2 at +31, 3 at -31, 4 and 5 at zero with the half step on BN and on BP,
* 6 to 10 each bit of the positive array alone, 11 to 15 each bit of the
* negative array alone. Codes change 3 ns after CLK falls, as the logic's do,
* while PH_STEP may still be high.
VCLKIN clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
XCLK clkin VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
VRUN run 0 {vdd}
RRUN run RUN 2k
VCAL cal 0 {vdd}
RCAL cal CAL 2k
VT5 t5 0 pwl(0 {vdd} 3.003u {vdd} 3.004u 0 4.003u 0 4.004u {vdd} 5.003u {vdd} 5.004u 0
+ 6.003u 0 6.004u {vdd} 11.003u {vdd} 11.004u 0)
RT5 t5 TRIM5 2k
VT4 t4 0 pwl(0 0 2.003u 0 2.004u {vdd} 4.003u {vdd} 4.004u 0
+ 10.003u 0 10.004u {vdd} 11.003u {vdd} 11.004u 0 15.003u 0 15.004u {vdd})
RT4 t4 TRIM4 2k
VT3 t3 0 pwl(0 0 2.003u 0 2.004u {vdd} 4.003u {vdd} 4.004u 0
+ 9.003u 0 9.004u {vdd} 10.003u {vdd} 10.004u 0 14.003u 0 14.004u {vdd} 15.003u {vdd} 15.004u 0)
RT3 t3 TRIM3 2k
VT2 t2 0 pwl(0 0 2.003u 0 2.004u {vdd} 4.003u {vdd} 4.004u 0
+ 8.003u 0 8.004u {vdd} 9.003u {vdd} 9.004u 0 13.003u 0 13.004u {vdd} 14.003u {vdd} 14.004u 0)
RT2 t2 TRIM2 2k
VT1 t1 0 pwl(0 0 2.003u 0 2.004u {vdd} 4.003u {vdd} 4.004u 0
+ 7.003u 0 7.004u {vdd} 8.003u {vdd} 8.004u 0 12.003u 0 12.004u {vdd} 13.003u {vdd} 13.004u 0)
RT1 t1 TRIM1 2k
VT0 t0 0 pwl(0 0 2.003u 0 2.004u {vdd} 4.003u {vdd} 4.004u 0
+ 6.003u 0 6.004u {vdd} 7.003u {vdd} 7.004u 0 11.003u 0 11.004u {vdd} 12.003u {vdd} 12.004u 0)
RT0 t0 TRIM0 2k
VHALF half 0 pwl(0 0 4.003u 0 4.004u {vdd} 6.003u {vdd} 6.004u 0)
RHALF half HALF 2k

* UNDRAWN BLOCKS
* The DAC's own configuration lists drawn cells only, so the reference, the
* phases, the divider and the comparator's bias are read in from their
* schematics here. Where they are cells of the configuration, as in the
* macro's, that copy is used instead.
.include ../cells/ref3t.spice
.include ../cells/phasegen.spice
.include ../cells/scdiv.spice
.include ../cells/cmpbias.spice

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
* A bit step is read to a few microvolts. The 20 ns step limit keeps the
* flat part of each cycle cheap, and the figures agree with a 1 ns limit to
* 0.01%.
option reltol=1e-4
save v(X) v(XDAC.BP) v(XDAC.BN) v(PH_CMP) v(VDD)

* CORNER SUPPLY
* X is read where PH_CMP rises, as the comparator would read it. Read later
* in the cycle, the reset switches' leakage at 85 C had moved the half step
* on BN by 5%.
tran 1n 16.05u 0 20n
let read = vector(16)
let early = vector(16)
let middle = 0.5*v(VDD)[0]
let k = 0
while k < 16
  let edge = k + 1
  meas tran tcmp when v(PH_CMP)=$&middle rise=$&edge
  meas tran xcmp find v(X) at=tcmp
  meas tran xearly find v(X) at=tcmp-5n
  let read[k] = xcmp
  let early[k] = xearly
  let k = k + 1
end
let zero = read[1]
let span_pos_mv = 1000*(read[2] - zero)
let span_neg_mv = 1000*(zero - read[3])
let half_bn_mv = 1000*(read[4] - zero)
let half_bp_mv = 1000*(read[5] - zero)
let pos0 = 1000*(read[6] - zero)
let pos1 = 1000*(read[7] - zero)
let pos2 = 1000*(read[8] - zero)
let pos3 = 1000*(read[9] - zero)
let pos4 = 1000*(read[10] - zero)
let neg0 = 1000*(zero - read[11])
let neg1 = 1000*(zero - read[12])
let neg2 = 1000*(zero - read[13])
let neg3 = 1000*(zero - read[14])
let neg4 = 1000*(zero - read[15])
let settle_uv = 1e6*max(abs(read[2] - early[2]), abs(read[3] - early[3]))
meas tran bp_lo min v(XDAC.BP) from=1u to=16.05u
meas tran bp_hi max v(XDAC.BP) from=1u to=16.05u
meas tran bn_lo min v(XDAC.BN) from=1u to=16.05u
meas tran bn_hi max v(XDAC.BN) from=1u to=16.05u

* CODE STEPS
* The step into a code with t trailing zeros is bit t less every bit below it,
* so five steps cover all 31 of an array.
let sum_pos = pos0 + pos1 + pos2 + pos3 + pos4
let sum_neg = neg0 + neg1 + neg2 + neg3 + neg4
let mean_pos = sum_pos/31
let mean_neg = sum_neg/31
let steps_pos = vector(5)
let steps_neg = vector(5)
let steps_pos[0] = pos0
let steps_pos[1] = pos1 - pos0
let steps_pos[2] = pos2 - pos1 - pos0
let steps_pos[3] = pos3 - pos2 - pos1 - pos0
let steps_pos[4] = pos4 - pos3 - pos2 - pos1 - pos0
let steps_neg[0] = neg0
let steps_neg[1] = neg1 - neg0
let steps_neg[2] = neg2 - neg1 - neg0
let steps_neg[3] = neg3 - neg2 - neg1 - neg0
let steps_neg[4] = neg4 - neg3 - neg2 - neg1 - neg0
let step_pos_max = vecmax(steps_pos)/mean_pos
let step_neg_max = vecmax(steps_neg)/mean_neg
let step_pos_min = vecmin(steps_pos)/mean_pos
let step_neg_min = vecmin(steps_neg)/mean_neg

* HALF PLATES
* The half step on BN is taken while the positive array is searched, and the
* one on BP while the negative array is.
let half_bn_ratio = -half_bn_mv/(mean_pos/2)
let half_bp_ratio = half_bp_mv/(mean_neg/2)

* 1.4 V
alterparam vdd=1.4
reset
tran 1n 4.05u 0 20n
meas tran tzero when v(PH_CMP)=0.7 rise=2
meas tran tpos when v(PH_CMP)=0.7 rise=3
meas tran tneg when v(PH_CMP)=0.7 rise=4
meas tran xzero find v(X) at=tzero
meas tran xpos find v(X) at=tpos
meas tran xneg find v(X) at=tneg
let span_pos_1v4_mv = 1000*(xpos - xzero)
let span_neg_1v4_mv = 1000*(xzero - xneg)
meas tran bp_lo min v(XDAC.BP) from=1u to=4.05u
meas tran bp_hi max v(XDAC.BP) from=1u to=4.05u
meas tran bn_lo min v(XDAC.BN) from=1u to=4.05u
meas tran bn_hi max v(XDAC.BN) from=1u to=4.05u
let bp_min_v = min(bp_lo, tran1.bp_lo)
let bp_max_v = max(bp_hi, tran1.bp_hi)
let bn_min_v = min(bn_lo, tran1.bn_lo)
let bn_max_v = max(bn_hi, tran1.bn_hi)
let span_pos_mv = tran1.span_pos_mv
let span_neg_mv = tran1.span_neg_mv
let half_bn_mv = tran1.half_bn_mv
let half_bp_mv = tran1.half_bp_mv
let span_mv = min(min(span_pos_mv, span_neg_mv), min(span_pos_1v4_mv, span_neg_1v4_mv))
let lsb_mv_1v4 = min(span_pos_1v4_mv, span_neg_1v4_mv)/31
let bit0_pos_lsb = tran1.pos0/tran1.mean_pos
let bit0_neg_lsb = tran1.neg0/tran1.mean_neg
let step_max_ratio = max(tran1.step_pos_max, tran1.step_neg_max)
let step_min_ratio = min(tran1.step_pos_min, tran1.step_neg_min)
let step_pos_max = tran1.step_pos_max
let step_neg_max = tran1.step_neg_max
let half_bn_ratio = tran1.half_bn_ratio
let half_bp_ratio = tran1.half_bp_ratio
let settle_uv = tran1.settle_uv
let half_ratio_min = min(half_bn_ratio, half_bp_ratio)
let half_ratio_max = max(half_bn_ratio, half_bp_ratio)

* FIGURES
print span_mv span_pos_mv span_neg_mv span_pos_1v4_mv span_neg_1v4_mv lsb_mv_1v4
print bp_min_v bp_max_v bn_min_v bn_max_v half_bn_mv half_bp_mv
print step_max_ratio step_min_ratio step_pos_max step_neg_max bit0_pos_lsb bit0_neg_lsb
print half_ratio_min half_ratio_max half_bn_ratio half_bp_ratio settle_uv
.endc
.end
