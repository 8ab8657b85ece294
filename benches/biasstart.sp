* cmpbias start-up from a supply ramp, with PD held low or released after it

.param tramp=1u pdon=0 tpd=4u

* SUPPLY
* The operating point takes the DC value, so it holds the running bias at the
* corner's supply, and every transient starts from 0 V.
VDD VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* PINS
* PD and the comparator's clock come from kit buffers on the same supply. With
* pdon = 1, PD is high from the start until tpd after the ramp.
Bpd PDIN 0 V = {pdon} * v(VDD) * (time < {tramp + tpd})
VLOW LOW 0 0
XBPD PDIN 0 0 VDD VDD PD sky130_fd_sc_hd__buf_2
XBCLK LOW 0 0 VDD VDD CLKC sky130_fd_sc_hd__buf_2
VIN IN 0 0.15

* TAIL BIAS
* The comparator's own configuration lists drawn cells only, so the bias is
* read in from its schematic here. Where it is a cell of the configuration,
* as in the macro's, that copy is used instead.
.include ../cells/cmpbias.spice

* DEVICE UNDER TEST
XBIAS VDD 0 PD PB cmpbias
XCMP VDD 0 IN IN CLKC PB OUTP OUTN strongarm

.control
set num_threads=1
op
setplot const
let pb_final = op1.v(pb)

* CASES
* Ramps of 1 us, 5 us, 100 us and 1 ms with PD low, then a 1 us ramp with PD
* high until 4 us after it, each run on 100 us past the ramp or the release.
* tools/biasstart.tcl reads PB's settling in each table against the
* operating point, which goes into the table as the column pb_op.
set ramps = ( 1u 5u 100u 1m 1u )
set holds = ( 0 0 0 0 1 )
foreach case 1 2 3 4 5
  alterparam tramp = $ramps[$case]
  alterparam pdon = $holds[$case]
  reset
  let span = $ramps[$case] + $holds[$case]*4u + 100u
  let step = span/4000
  tran $&step $&span 0 $&step
  let pb_op = 0*v(pb) + const.pb_final
  wrdata biasstart_{$case}.csv v(vdd) v(pd) v(pb) pb_op
end
.endc
.end
