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
let drop_final = op1.v(vdd) - pb_final
if drop_final < 0.5
  echo "biasstart: the operating point holds the bias off ($&drop_final V across its PMOS stack)"
  quit 1
end
let drop_final_mv = drop_final*1e3
echo "drop_final_mv = $&drop_final_mv"

* CASES
* Ramps of 1 us, 5 us, 100 us and 1 ms with PD low, then a 1 us ramp with PD
* high until 4 us after it. Each case runs on 100 us past the ramp or the
* release. The settling is the last time after that point that PB is more
* than 2 mV from its operating point, or zero where PB has settled before it.
set ramps = ( 1u 5u 100u 1m 1u )
set holds = ( 0 0 0 0 1 )
foreach case 1 2 3 4 5
  alterparam tramp = $ramps[$case]
  alterparam pdon = $holds[$case]
  reset
  let start = $ramps[$case] + $holds[$case]*4u
  let span = start + 100u
  let step = span/4000
  tran $&step $&span 0 $&step
  let error = abs(v(pb) - const.pb_final)
  let index = length(error) - 1
  if error[index] > 2m
    let settle_us = 1e3
  else
    while error[index] <= 2m
      let index = index - 1
    end
    let settle_us = (time[index + 1] - start)*1e6
  end
  if settle_us < 0
    let settle_us = 0
  end
  let t30 = start + 30u
  meas tran vdd30 find v(vdd) at=$&t30 > /dev/null
  meas tran pb30 find v(pb) at=$&t30 > /dev/null
  let drop30_mv = (vdd30 - pb30)*1e3
  echo "ramp of $ramps[$case] s, PD high until 4 us after it: $holds[$case]"
  echo "settle_us = $&settle_us"
  echo "drop30_mv = $&drop30_mv"
end
.endc
.end
