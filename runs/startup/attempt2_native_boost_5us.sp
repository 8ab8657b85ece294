* ref3t start-up with a wait-only boost into VG, from power-down release with the wait load
.param wboost=25 lboost=0.5 tb=5u

* SUPPLY AND POWER-DOWN
vsupply vdd 0 {vdd}
vpdin pdin 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xdrive pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* The reference has its own supply source, so its current is read apart from the buffer and the load.
vsupref vddref 0 {vdd}
xref vddref 0 pd vref boostb ref3t_boost
vboostb boostb 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 {2.001u + tb} 0 {2.002u + tb} {vdd})
.subckt ref3t_boost VDD VSS PD VREF BOOSTB

* CORE
* M3 is the kit's native device, because the 1.8 V devices pass only picoamps at Vgs = 0.
* The native device is binned only up to L = 0.9, so M3 is a stack of four with their gates on VG.
XM3D DRAIN VG TAP2 VSS sky130_fd_pr__nfet_03v3_nvt w=25 l=0.9 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ stack member, longest binned L
XM3C TAP2 VG TAP1 VSS sky130_fd_pr__nfet_03v3_nvt w=25 l=0.9 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ stack member, longest binned L
XM3B TAP1 VG TAP VSS sky130_fd_pr__nfet_03v3_nvt w=25 l=0.9 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ stack member, longest binned L
XM3 TAP VG VG VSS sky130_fd_pr__nfet_03v3_nvt w=25 l=0.9 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ W=25 for 18 nA at fs 0 C 1.4 V, settles the wait load in 47 us
XM2 VG VG VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ W/L=1000, M1 ratio kept from the zero-TC sweep, twice the area with M1
XM1 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.16 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ L=0.16 where ss and ff shift VREF least, W=200 for 0.48% VREF sigma

* WAIT BOOST
XMBS BMID BOOSTB DRAIN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN BMID VG VG VSS sky130_fd_pr__nfet_03v3_nvt w={wboost} l={lboost} nf=1 ad={0.29*wboost} as={0.29*wboost} pd={2*wboost+0.58} ps={2*wboost+0.58}

* POWER-DOWN
XMH DRAIN PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 2.4 uA at ff and 85 C in triode, L=0.5 for low leakage
XMC VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off leakage far below M1's current

* C_REF
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ two 0.3 pF plates, 0.52 pF at cap low
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends ref3t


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
xcmp vdd 0 x inn clkc outp outn strongarm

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
