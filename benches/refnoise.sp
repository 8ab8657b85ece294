* ref3t output noise integrated over the whole band of its dominant pole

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

* OPERATING POINT OF THE CLOSED FORM
* The devices' own names are read, so this part needs the schematic netlist of ref3t.
let m1_gm = @m.xref.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_gds = @m.xref.xm1.msky130_fd_pr__nfet_01v8[gds]
let m1_n = 1 + @m.xref.xm1.msky130_fd_pr__nfet_01v8[gmbs]/m1_gm
let m1_w = @m.xref.xm1.msky130_fd_pr__nfet_01v8[w]
let m1_l = @m.xref.xm1.msky130_fd_pr__nfet_01v8[l]
let m2_gm = @m.xref.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let m2_gds = @m.xref.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let m2_n = 1 + @m.xref.xm2.msky130_fd_pr__nfet_01v8_lvt[gmbs]/m2_gm
let m2_w = @m.xref.xm2.msky130_fd_pr__nfet_01v8_lvt[w]
let m2_l = @m.xref.xm2.msky130_fd_pr__nfet_01v8_lvt[l]

* M3 STACK
* M3 is four devices in series with their gates on VG. Its gm and n are those of the member at
* the drain end, which is saturated. Its gds is the conductance that the whole stack presents
* at VG with the gate moving with the source, reduced member by member from the drain end, and
* includes the body effect, which is most of it.
let drain_gm = @m.xref.xm3d.msky130_fd_pr__nfet_03v3_nvt[gm]
let drain_gds = @m.xref.xm3d.msky130_fd_pr__nfet_03v3_nvt[gds]
let drain_gmbs = @m.xref.xm3d.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let sum = drain_gm + drain_gds + drain_gmbs
let gain = drain_gm/sum
let offset = -1/sum
let upper_gm = @m.xref.xm3c.msky130_fd_pr__nfet_03v3_nvt[gm]
let upper_gds = @m.xref.xm3c.msky130_fd_pr__nfet_03v3_nvt[gds]
let sum = upper_gm + upper_gds + @m.xref.xm3c.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let gain = (upper_gm + upper_gds*gain)/sum
let offset = (upper_gds*offset - 1)/sum
let lower_gm = @m.xref.xm3b.msky130_fd_pr__nfet_03v3_nvt[gm]
let lower_gds = @m.xref.xm3b.msky130_fd_pr__nfet_03v3_nvt[gds]
let sum = lower_gm + lower_gds + @m.xref.xm3b.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let gain = (lower_gm + lower_gds*gain)/sum
let offset = (lower_gds*offset - 1)/sum
let source_gds = @m.xref.xm3.msky130_fd_pr__nfet_03v3_nvt[gds]
let source_gmbs = @m.xref.xm3.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let m3_gm = drain_gm
let m3_gds = -(source_gds*(gain - 1) - source_gmbs)/(1 - source_gds*offset)
let m3_n = 1 + drain_gmbs/drain_gm
let m3_w = @m.xref.xm3.msky130_fd_pr__nfet_03v3_nvt[w]
let m3_l = @m.xref.xm3.msky130_fd_pr__nfet_03v3_nvt[l] + @m.xref.xm3b.msky130_fd_pr__nfet_03v3_nvt[l]
let m3_l = m3_l + @m.xref.xm3c.msky130_fd_pr__nfet_03v3_nvt[l] + @m.xref.xm3d.msky130_fd_pr__nfet_03v3_nvt[l]
let kelvin = $temp + 273.15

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

* C_L is the capacitance of VREF's admittance two decades below the pole.
let index = 0
while real(frequency[index]) < fp_hz/100
  let index = index + 1
end
let admittance = 1/v(vref)
let cload_f = imag(admittance[index])/(2*pi*real(frequency[index]))
let fstop = 1000*fp_hz

* NOISE
* The lower limit of 1 mHz stands in for the 0+ of the closed form and is also the start of its
* flicker integral. The upper limit of 1000 f_P takes in the whole one-pole band, where the
* white part beyond it is 0.06% of the power.
noise v(vref) iprobe dec 20 1m $&fstop 1
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
echo "fp_hz = $&ac1.fp_hz"

* FLICKER CONSTANTS
* Each device's flicker and channel generators see the same gain to VREF, so their ratio at 1 Hz
* gives its flicker current, taken against the closed form's thermal current 2kTn gm and written
* as the K_F of eq. (14) of the reference paper.
setplot noise1
let index = 0
while real(frequency[index]) < 0.999
  let index = index + 1
end
let flicker = onoise.m.xref.xm1.msky130_fd_pr__nfet_01v8.1overf[index]^2
let thermal = onoise.m.xref.xm1.msky130_fd_pr__nfet_01v8.id[index]^2
let ratio = flicker/thermal
let m1_kf = ratio*real(frequency[index])*2*boltz*op1.kelvin*op1.m1_n*op1.m1_w*op1.m1_l/op1.m1_gm
let flicker = onoise.m.xref.xm2.msky130_fd_pr__nfet_01v8_lvt.1overf[index]^2
let thermal = onoise.m.xref.xm2.msky130_fd_pr__nfet_01v8_lvt.id[index]^2
let ratio = flicker/thermal
let m2_kf = ratio*real(frequency[index])*2*boltz*op1.kelvin*op1.m2_n*op1.m2_w*op1.m2_l/op1.m2_gm
let flicker = onoise.m.xref.xm3.msky130_fd_pr__nfet_03v3_nvt.1overf[index]^2 + onoise.m.xref.xm3b.msky130_fd_pr__nfet_03v3_nvt.1overf[index]^2
let flicker = flicker + onoise.m.xref.xm3c.msky130_fd_pr__nfet_03v3_nvt.1overf[index]^2 + onoise.m.xref.xm3d.msky130_fd_pr__nfet_03v3_nvt.1overf[index]^2
let thermal = onoise.m.xref.xm3.msky130_fd_pr__nfet_03v3_nvt.id[index]^2 + onoise.m.xref.xm3b.msky130_fd_pr__nfet_03v3_nvt.id[index]^2
let thermal = thermal + onoise.m.xref.xm3c.msky130_fd_pr__nfet_03v3_nvt.id[index]^2 + onoise.m.xref.xm3d.msky130_fd_pr__nfet_03v3_nvt.id[index]^2
let ratio = flicker/thermal
let m3_kf = ratio*real(frequency[index])*2*boltz*op1.kelvin*op1.m3_n*op1.m3_w*op1.m3_l/op1.m3_gm

* OPERATING-POINT FILE
* tools/noise.tcl reads refnoise.op from the run folder.
echo "temperature_k = $&op1.kelvin" > refnoise.op
echo "cload_f = $&ac1.cload_f" >> refnoise.op
echo "m1.gm = $&op1.m1_gm" >> refnoise.op
echo "m1.gds = $&op1.m1_gds" >> refnoise.op
echo "m1.n = $&op1.m1_n" >> refnoise.op
echo "m1.kf = $&m1_kf" >> refnoise.op
echo "m1.w = $&op1.m1_w" >> refnoise.op
echo "m1.l = $&op1.m1_l" >> refnoise.op
echo "m2.gm = $&op1.m2_gm" >> refnoise.op
echo "m2.gds = $&op1.m2_gds" >> refnoise.op
echo "m2.n = $&op1.m2_n" >> refnoise.op
echo "m2.kf = $&m2_kf" >> refnoise.op
echo "m2.w = $&op1.m2_w" >> refnoise.op
echo "m2.l = $&op1.m2_l" >> refnoise.op
echo "m3.gm = $&op1.m3_gm" >> refnoise.op
echo "m3.gds = $&op1.m3_gds" >> refnoise.op
echo "m3.n = $&op1.m3_n" >> refnoise.op
echo "m3.kf = $&m3_kf" >> refnoise.op
echo "m3.w = $&op1.m3_w" >> refnoise.op
echo "m3.l = $&op1.m3_l" >> refnoise.op
.endc
.end
