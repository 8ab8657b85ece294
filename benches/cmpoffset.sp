* input-referred offset of strongarm alone, by bisection on the precharged input difference

.param vref=0.141 od=0 first=0

* SUPPLIES
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* PHASES
* Two cycles of 50 ns. Both inputs are precharged while RST is high and float
* on their 1 pF from 2 ns before CLKC rises, as in the macro (INN on C_H).
* The first cycle decides on od = first and sets the state that the second,
* judged cycle starts from.
VRST RSTI 0 PULSE({vdd} 0 10n 0.5n 0.5n 30n 50n)
VCLK CLKI 0 PULSE(0 {vdd} 12n 0.5n 0.5n 24.5n 50n)
XBRST RSTI 0 0 VDRV VDRV RST sky130_fd_sc_hd__buf_2
XBCLK CLKI 0 0 VDRV VDRV CLKC sky130_fd_sc_hd__buf_2

* PRECHARGE LEVELS
VREF REF 0 {vref}
VPRE PREP 0 PWL(0 {vref+first} 40n {vref+first} 41n {vref+od})
XSP INP RST PREP 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN INN RST REF 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CX INP 0 1p
CH INN 0 1p

* DEVICE UNDER TEST, with the latch that it drives in the macro as its load
XCMP VDD 0 INP INN CLKC OUTP OUTN strongarm
XLAT VDD 0 OUTP OUTN Q QB srlatch

.control
set num_threads=1
option reltol=1e-4
* OUTP wins when INP - INN is below the offset.
let lo = -0.1
let hi = 0.1
let k = 0
while k < 15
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
let vos_mv = 1000*(lo + hi)/2
echo "vos_mv = $&vos_mv"
.endc

.end
