atimon power-up: supply ramp with PD low, wake at the end of the ramp, FLAG at the corner supply and at 1.50 V

.include cells/atimon.spice

* SUPPLY PLAN (us)
* VDD ramps from 0 V to the corner supply in 5 with PD low throughout, and EN
* rises at the end of the ramp. READY rises near 90, VDD steps to 1.50 V over
* 100 to 101, and the run ends seven clock rises later.
.param t_ramp=5u t_step=100u t_end=108u t_firing=70u
Vsupply vdd 0 PWL(0 0 {t_ramp} {vdd} {t_step} {vdd} {t_step + 1u} 1.50 {t_end} 1.50)

* BENCH CLOCK AND CONTROLS
* Kit buffers on their own copy of the supply drive the pins.
Bbench vbench 0 V = v(vdd)
Vclk_unit clk_unit 0 PULSE(0 1 0.5u 1n 1n 499n 1u)
Ven_unit en_unit 0 PWL(0 0 {t_ramp} 0 {t_ramp + 1n} 1)
Vlow pd_source 0 0
Bclk clk_source 0 V = v(vbench) * v(clk_unit)
Ben en_source 0 V = v(vbench) * v(en_unit)
Xdrive_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xdrive_pd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* MACRO
Xtop vdd 0 clk en pd dec trim5 trim4 trim3 trim2 trim1 trim0 half cal run gclk vref x inn atimon

* CALIBRATION LOGIC IN ICARUS
Ain [gclk en pd dec] [d_clk d_en d_pd d_dec] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6)
Alogic [d_clk d_en d_pd d_dec] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_run d_ready d_flag] null calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/atimon_cal.vvp"]
Aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_run d_ready d_flag]
+ [u_trim5 u_trim4 u_trim3 u_trim2 u_trim1 u_trim0 u_half u_cal u_run u_ready u_flag] to_unit
.model to_unit dac_bridge(out_low=0 out_high=1)

* KIT OUTPUT BUFFERS AND READ BACK
.include benches/logic_pins.spice

.save v(vdd) v(clk) v(en) v(ready) v(flag) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* SOLVER
.include benches/loop_solver.spice
.tran 100n {t_end}

.control
set num_threads=1
run
wrdata powerup.csv v(vdd) v(clk) v(en) v(ready) v(flag) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
