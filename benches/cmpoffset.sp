* input-referred offset of strongarm alone, by bisection on the precharged input difference

.param vref=0.141 od=0 first=0 supply={vdd}

* SUPPLIES
VDD VDD 0 {supply}
VDRV VDRV 0 {supply}

* PHASES
* Two cycles of 50 ns. Both inputs are precharged while RST is high and float
* on their 1 pF from 2 ns before CLKC rises, as in the macro (INN on C_H).
* The first cycle decides on od = first and sets the state that the second,
* judged cycle starts from.
VRST RSTI 0 PULSE({supply} 0 10n 0.5n 0.5n 30n 50n)
VCLK CLKI 0 PULSE(0 {supply} 12n 0.5n 0.5n 24.5n 50n)
XBRST RSTI 0 0 VDRV VDRV RST sky130_fd_sc_hd__buf_2
XBCLK CLKI 0 0 VDRV VDRV CLKC sky130_fd_sc_hd__buf_2

* PRECHARGE LEVELS
VREF REF 0 {vref}
VPRE PREP 0 PWL(0 {vref+first} 40n {vref+first} 41n {vref+od})
XSP INP RST PREP 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN INN RST REF 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CX INP 0 1p
CH INN 0 1p

* TAIL BIAS
* The comparator's own configuration lists drawn cells only, so the bias is
* read in from its schematic here. Where it is a cell of the configuration,
* as in the macro's, that copy is used instead.
.include ../cells/cmpbias.spice

* DEVICE UNDER TEST, with the latch that it drives in the macro as its load
VPD PD 0 0
XBIAS VDD 0 PD PB cmpbias
XCMP VDD 0 INP INN CLKC PB OUTP OUTN strongarm
XLAT VDD 0 OUTP OUTN Q QB srlatch

.control
set num_threads=1
option reltol=1e-4
* OUTP wins when INP - INN is below the offset.
* The offset is found at the corner's supply, where the search wakes, and
* again at 1.62 V for the same sample.
op
setplot const
let wake = op1.v(vdd)
let vos = vector(2)
let lo = -0.1
let hi = 0.1
let steps = 15
let j = 0
while j < 2
  if j = 0
    alterparam supply = $&wake
  else
    alterparam supply = 1.62
  end
  let k = 0
  while k < steps
    let mid = (lo + hi)/2
    alterparam od = $&mid
    reset
    tran 10p 90n
    meas tran vop find v(outp) at=88n > /dev/null
    meas tran von find v(outn) at=88n > /dev/null
    if vop > von
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  let vos[j] = 1000*(lo + hi)/2
* The drift is small, so the second search starts 2 mV either side of the
* first offset and takes 9 steps to the same 8 uV. An end that is never
* moved means the offset lies outside that window.
  let lo = vos[0]/1000 - 0.002
  let hi = vos[0]/1000 + 0.002
  let steps = 9
  let j = j + 1
end
let edge = 0.002 - 8e-6
if abs(vos[1] - vos[0]) > 1000*edge
  echo "cmpoffset: the offset at 1.62 V lies 2 mV or more from the offset at the corner's supply"
  quit 1
end
let vos_mv = vos[0]
let drift_mv = vos[0] - vos[1]
echo "vos_mv = $&vos_mv"
echo "drift_mv = $&drift_mv"
.endc

.end
