atimon power: supply current in normal mode and in power-down with the clock running

.include cells/atimon.spice
.include build/atimon_cal_gates.spice

.param t_wake=2.2u t_pd=112u t_end=132u t_firing=70u

Vsupply vdd 0 {vdd}

* BENCH CLOCK AND CONTROLS
* Kit buffers on a supply of their own drive the pins, so only the macro and
* its logic draw from Vsupply. The clock keeps running in power-down.
Vbench vbench 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Ven en_source 0 PWL(0 0 {t_wake} 0 {t_wake + 1n} {vdd} {t_pd} {vdd} {t_pd + 1n} 0)
Vpd pd_source 0 PWL(0 {vdd} {t_wake} {vdd} {t_wake + 1n} 0 {t_pd} 0 {t_pd + 1n} {vdd})
Xdrive_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xdrive_pd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* MACRO AND SYNTHESISED LOGIC
Xtop vdd 0 clk en pd dec trim5 trim4 trim3 trim2 trim1 trim0 half cal run gclk vref x inn atimon
Xlogic vdd 0 gclk en pd dec trim0 trim1 trim2 trim3 trim4 trim5 half cal run ready flag atimon_cal_gates
Cready ready 0 5f
Cflag flag 0 5f

.save i(vsupply) v(ready) v(flag) v(run)
* SOLVER
.include benches/loop_solver.spice
.option klu
.tran 100n {t_end}

.control
set num_threads=1
run

* The rows are at tt alone, so READY is judged at half of 1.8 V.
meas tran t_ready when v(ready)=0.9 rise=1
let t_start = t_ready + 1u
* NORMAL-MODE WINDOW
* Twenty cycles read 0.47% below a hundred (runs/power) and save half the run.
let n_normal = 20
let t_stop = t_ready + (n_normal + 1)*1u
meas tran i_down avg i(vsupply) from=122u to=132u
let ipd_na = -i_down * 1e9
echo "ipd_na = $&ipd_na"

if t_stop > 112u
  echo "power: READY at $&t_ready s leaves fewer than $&n_normal normal cycles"
else
  meas tran i_normal avg i(vsupply) from=$&t_start to=$&t_stop
  let iavg_ua = -i_normal * 1e6
  echo "iavg_ua = $&iavg_ua"
end
.endc

.end
