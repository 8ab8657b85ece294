* divider ratio k = X / VDD in the normal connection, and the capacitor corner's share of C_X

* SUPPLY AND REFERENCE
VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
XREF VDD VSS PD VREF ref3t

* CLOCK AND CONTROL
* Normal mode at code zero, three cycles. X is read late in the second one,
* and the third one takes the known charge.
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

* KNOWN CHARGE
* 21 fC into the floating X in the third cycle, 1 uA for 20 ns with 1 ns edges.
IQ 0 X pwl(0 0 2.7u 0 2.701u 1u 2.721u 1u 2.722u 0)

* UNIT COUNTS
* These must follow the cells. Each bridge counts as its twelve series units
* in series with the units on BP (62 of the array, the half plate and 18 load
* units) or on BN (one load unit more).
.csparam units_ca = 17
.csparam units_mim = {17 + 145 + 12 * 81 / (12 + 81) + 12 * 82 / (12 + 82)}
* The kit's 2 um unit with nominal capacitors: 2 fF/um2 with 0.15 um added to each side.
.csparam unit_nominal = {2e-15 * 2.15 * 2.15}

.control
set num_threads=1
save v(X) v(VDD) v(VREF) v(PH_STEP)
tran 1n 3u

* RATIO AS SAMPLED
meas tran x_v find v(X) at=1.9u
meas tran vsup find v(VDD) at=1.9u
let ratio_k = x_v / vsup
let x_mv = 1000 * x_v
print ratio_k x_mv

* PLATE STEP ALONE
* X is read where PH_STEP starts to rise, after the reset switch has injected
* its charge, so the step gives C_A / C_X without that offset.
meas tran x_start find v(X) when v(PH_STEP)=0.02 rise=1 td=1.4u
meas tran vref_v find v(VREF) at=1.9u
let step_k = (x_v - x_start) / vsup
let inject_mv = 1000 * x_start
let trip_div_v = vref_v / step_k
print step_k inject_mv trip_div_v

* C_X FROM THE KNOWN CHARGE
* The drift of the floating X before the charge is taken out of the step.
meas tran x_early find v(X) at=2.6u
meas tran x_before find v(X) at=2.69u
meas tran x_after find v(X) at=2.8u
let drift = (x_before - x_early) / 0.09u
let x_rise = x_after - x_before - drift * 0.11u
let cx_ff = 21e-15 / x_rise * 1e15
let ca_ff = step_k * cx_ff
let unit_ff = ca_ff / units_ca
let mim_ff = unit_ff * units_mim
let share_pct = 100 * (cx_ff - mim_ff) / cx_ff
print cx_ff ca_ff unit_ff mim_ff share_pct

* TRIP SHIFT OF THE CAPACITOR CORNER
* The part of C_X that is not MIM does not follow the corner, so the trip
* moves by its share times the unit's change against nominal capacitors.
let cap_shift_mv = 1000 * trip_div_v * share_pct / 100 * (1 - unit_ff * 1e-15 / unit_nominal)
print cap_shift_mv
.endc
.end
