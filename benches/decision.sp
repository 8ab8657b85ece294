* decision time of strongarm and srlatch, CLKC to Q at 5 mV overdrive

.param vref=0.15 od=5m

* SUPPLIES
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* PHASES
* INP and INN are precharged while RST is high, and RST falls 10 ns before
* CLKC rises, so both inputs float on their 1 pF during the evaluation.
VRST RSTI 0 PULSE({vdd} 0 40n 1n 1n 115n 200n)
VCLK CLKI 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
XBRST RSTI 0 0 VDRV VDRV RST sky130_fd_sc_hd__buf_2
XBCLK CLKI 0 0 VDRV VDRV CLKC sky130_fd_sc_hd__buf_2

* PRECHARGE LEVELS
* cycle 1 sets Q low, cycle 2 must raise it, cycle 3 must lower it again
VREF REF 0 {vref}
VPRE PREP 0 PWL(0 {vref+od} 175n {vref+od} 176n {vref-od} 375n {vref-od} 376n {vref+od})

* INPUT NODES
XSP INP RST PREP 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN INN RST REF 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
CX INP 0 1p
CH INN 0 1p

* TAIL BIAS
* The comparator's own configuration lists drawn cells only, so the bias is
* read in from its schematic here. Where it is a cell of the configuration,
* as in the macro's, that copy is used instead.
.include ../cells/cmpbias.spice

* DEVICE UNDER TEST
VPD PD 0 0
XBIAS VDD 0 PD PB cmpbias
XCMP VDD 0 INP INN CLKC PB OUTP OUTN strongarm
XLAT VDD 0 OUTP OUTN Q QB srlatch

* LOAD OF Q
* DEC in the macro drives one input each of these four kit gates
* (build/atimon_cal_gates.spice) and carries the 10 fF wire estimate of
* cells/atimon.spice. The other inputs are tied so that each gate switches.
XLMUX 0 Q VDD 0 0 VDD VDD LMUX sky130_fd_sc_hd__mux2_1
XLXNOR Q 0 0 0 VDD VDD LXNOR sky130_fd_sc_hd__xnor2_1
XLXOR Q 0 0 0 VDD VDD LXOR sky130_fd_sc_hd__xor2_1
XLNAND Q VDD 0 0 VDD VDD LNAND sky130_fd_sc_hd__nand2_1
CWDEC Q 0 10f

* TAIL REPLICA
* A second bias drives a copy of the tail held in saturation, which gives the
* tail's vdsat at this corner without loading PB.
XBIASR VDD 0 PD PBR cmpbias
XMTR DTR PBR VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
VDTR DTR 0 0.7

.control
set num_threads=1
option reltol=1e-4
op
setplot const
let vdsat = @m.xmtr.msky130_fd_pr__pfet_01v8[vdsat]
tran 10p 600n

* CROSSINGS
meas tran vsup find v(vdd) at=1n > /dev/null
let half = vsup/2
let fail = 1
let tclk2 = fail
let tclk3 = fail
let tq2 = fail
let tq3 = fail
meas tran tclk2 when v(clkc)=$&half rise=2 > /dev/null
meas tran tclk3 when v(clkc)=$&half rise=3 > /dev/null
meas tran tq2 when v(q)=$&half rise=1 from=200n > /dev/null
meas tran tq3 when v(q)=$&half fall=1 from=400n > /dev/null

* DP AND DN
* lowest voltage of the pair's drains over the run; below about -0.3 V their
* junctions conduct
meas tran dpmin min v(xcmp.dp) > /dev/null
meas tran dnmin min v(xcmp.dn) > /dev/null
let dpdn_min_v = dpmin
if dnmin < dpmin
  let dpdn_min_v = dnmin
end

* TAIL MARGIN
* The pair integrates until the first of OUTP and OUTN reaches a tenth of VDD.
* TAIL rises throughout, so the tail's Vsd is smallest there.
let tenth = vsup/10
let tend = fail
meas tran tendp when v(outp)=$&tenth rise=1 from=$&tclk2 > /dev/null
meas tran tendn when v(outn)=$&tenth rise=1 from=$&tclk2 > /dev/null
let tend = tendp
if tendn < tendp
  let tend = tendn
end
meas tran vsrc find v(xcmp.src) at=$&tend > /dev/null
meas tran vtail find v(xcmp.tail) at=$&tend > /dev/null
let tail_margin_v = vsrc - vtail - vdsat

* DECISIONS
meas tran q1 find v(q) at=240n > /dev/null
meas tran q2 find v(q) at=440n > /dev/null
meas tran q3 find v(q) at=590n > /dev/null
let right = (q1 lt 0.1*vsup) & (q2 gt 0.9*vsup) & (q3 lt 0.1*vsup)

let tdec_rise_ns = 1e9*(tq2 - tclk2)
let tdec_fall_ns = 1e9*(tq3 - tclk3)
let tdec_ns = tdec_rise_ns
if tdec_fall_ns > tdec_rise_ns
  let tdec_ns = tdec_fall_ns
end
if right = 0
  let tdec_ns = 1e9
  echo wrong decision: Q is $&q1 $&q2 $&q3 V at the end of the three cycles
end
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "tdec_ns = $&tdec_ns"
echo "dpdn_min_v = $&dpdn_min_v"
echo "tail_vdsat_v = $&vdsat"
echo "tail_margin_v = $&tail_margin_v"
.endc

.end
