* ref3t output noise integrated to the dominant pole

* SUPPLY AND POWER-DOWN
vsupply vdd 0 {vdd}
vpdin pdin 0 0
xdrive pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xref vdd 0 pd vref ref3t

* LOAD
* Only the switch junctions and wiring stay on VREF between resets (estimated 20 fF).
* C_H is left off because it hangs on VREF only while PH_RST is high, and without it the noise is highest.
cload vref 0 20f

* PROBE
iprobe 0 vref dc 0 ac 1

* KLU gives wrong .noise results, so the sparse solver is selected.
.option sparse

.control
set num_threads=1
op

* DOMINANT POLE
ac dec 20 1m 1g
let impedance = vm(vref)
let limit = impedance[0]/sqrt(2)
let last = length(impedance) - 1
let index = 0
while impedance[index] > limit
  let index = index + 1
  if index = last
    echo "refnoise: output impedance has no pole below 1 GHz"
    quit 1
  end
end
let below = impedance[index - 1]
let above = impedance[index]
let fbelow = real(frequency[index - 1])
let fabove = real(frequency[index])
let fp_hz = fbelow*(fabove/fbelow)^((below - limit)/(below - above))

* NOISE
* The lower limit of 1 mHz stands in for the 0+ of the closed-form integral. The simulated PSD
* keeps its own roll-off up to f_P, so vn_uv is about 0.8 of the noise integrated to 1 GHz.
noise v(vref) iprobe dec 20 1m $&fp_hz
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
echo "fp_hz = $&ac1.fp_hz"
.endc
.end
