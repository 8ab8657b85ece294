* ref3t start-up from power-down release with the wait load

* SUPPLY AND POWER-DOWN
vsupply vdd 0 {vdd}
vpdin pdin 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xdrive pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* The reference has its own supply source, so its current is read apart from the buffer and the load.
vsupref vddref 0 {vdd}
xref vddref 0 pd vref ref3t

* WAIT STATE
vcal cal 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
vstep step 0 0
vstepb stepb 0 {vdd}
vtrim trim 0 0
vclkc clkc 0 0

* WAIT LOAD
* In the wait X is reset to VREF and INN follows it, so C_X, the trim bridges and C_H all charge from the reference.
xdiv vdd 0 vref x inn cal rst rstb step stepb scdiv
xdac vdd 0 x trim trim trim trim trim trim trim rst rstb step stepb trimdac
xbias vdd 0 pd pb cmpbias
xcmp vdd 0 x inn clkc pb outp outn strongarm

.control
set num_threads=1

* FINAL VALUE
* The operating point takes the DC value of vpdin, so PD is low here.
op

* START-UP
* Settling spans five decades over the corners, so the run grows tenfold until VREF has settled,
* always with a thousand steps per run.
set settled = 0
foreach span 10u 100u 1m 10m 100m 1
  if $settled = 0
    let step = $span/1000
    tran $&step $span 0 $&step
    let error = abs(v(vref) - op1.v(vref))
    let last = length(error) - 1
    if error[last] < 0.1m
      set settled = 1
    end
  end
end
if $settled = 0
  echo "refstart: VREF has not settled within 1 s"
  quit 1
end

* SETTLING TIME
let index = last
while error[index] <= 0.5m
  let index = index - 1
end
let before = error[index]
let after = error[index + 1]
let tcross = time[index] + (time[index + 1] - time[index])*(before - 0.5m)/(before - after)
let settle_us = (tcross - 2.001u)*1e6
let vref_final_mv = op1.v(vref)*1000
let overshoot_mv = (vecmax(v(vref)) - v(vref)[last])*1000

* REFERENCE CURRENT
* Trapezoidal integration makes the source current alternate from step to step,
* so both currents are averages of the charge drawn, in power-down from 1 us to 2 us
* and when on over the last tenth of the run.
let charge = integ(-i(vsupref))
let index = 0
while time[index] < 1u
  let index = index + 1
end
let start = index
while time[index] < 2u
  let index = index + 1
end
let ref_pd_na = (charge[index] - charge[start])/(time[index] - time[start])*1e9
let index = last
while time[index] > 0.9*time[last]
  let index = index - 1
end
let ref_on_na = (charge[last] - charge[index])/(time[last] - time[index])*1e9

echo "settle_us = $&settle_us"
echo "vref_final_mv = $&vref_final_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "ref_pd_na = $&ref_pd_na"
echo "ref_on_na = $&ref_on_na"
.endc
.end
