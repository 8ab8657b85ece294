atimon monitor: wake, calibrate, hold at 1.80 V, ramp through the trip point

.include cells/atimon.spice

* SEGMENTS (us)
* 0 standby, wake at 2.2 at the corner supply, 1 hold at 1.80 V from 102,
* 2 ramp from 1.75 V at 5 mV per clock to 1.70 V, just below the top of the
* trip window, and on at 1 mV per clock from 124, 3 hold at 1.40 V from the
* third clock after FLAG sets on the ramp (or from 295 at the latest, below
* the bottom of the window). A trip inside the window is read to 1 mV.
.param t_wake=2.2u t_hold=102u t_ramp=114u t_fine=124u t_low=295u t_end=305u t_firing=70u
.param v_ramp_end={1.70 - 1e-3 * (295 - 124 - 1)}

Vplan plan 0 PWL(0 {vdd} {t_hold} {vdd} {t_hold + 1u} 1.80 {t_ramp - 1u} 1.80 {t_ramp} 1.75
+ {t_fine} 1.70 {t_low - 1u} {v_ramp_end} {t_low} 1.40 {t_end} 1.40)
Vplan_segment plan_segment 0 PWL(0 0 {t_hold} 0 {t_hold + 1n} 1 {t_ramp - 1n} 1 {t_ramp} 2 {t_low - 1n} 2 {t_low} 3 {t_end} 3)
Bsupply vdd 0 V = v(plan) + v(u_low) * (1.40 - v(plan))
Bsegment segment 0 V = v(u_low) > 0.5 ? 3 : v(plan_segment)

* EARLY END OF THE RAMP
* Three clocks after FLAG first sets on the ramp the supply moves to 1.40 V
* over 1 us, and the run stops 10 us later.
Aarmed [plan_segment] [d_armed] armed_level
.model armed_level adc_bridge(in_low=1.5 in_high=1.5)
Atrip [d_flag d_armed] d_trip trip_and
.model trip_and d_and(rise_delay=1n fall_delay=1n)
Aseen d_seen1 d_clk d_trip d_low_zero d_seen1 null seen_flop
Adelay1 d_seen1 d_clk d_low_zero d_low_zero d_seen2 null seen_flop
Adelay2 d_seen2 d_clk d_low_zero d_low_zero d_seen3 null seen_flop
Adelay3 d_seen3 d_clk d_low_zero d_low_zero d_seen4 null seen_flop
.model seen_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
Alow d_low_zero logic_zero
.model logic_zero d_pulldown
Alow_bridge [d_seen4] [u_low] to_slow_unit
.model to_slow_unit dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1u)
Btimer 0 timer I = v(u_low) > 0.99 ? 100n : 0
Ctimer timer 0 1p
Rtimer timer 0 1e12

* BENCH CLOCK AND CONTROLS
* Kit buffers on their own copy of the supply drive the pins.
Bbench vbench 0 V = v(vdd)
Vclk_unit clk_unit 0 PULSE(0 1 0.5u 1n 1n 499n 1u)
Ven_unit en_unit 0 PWL(0 0 {t_wake} 0 {t_wake + 1n} 1)
Bclk clk_source 0 V = v(vbench) * v(clk_unit)
Ben en_source 0 V = v(vbench) * v(en_unit)
Bpd pd_source 0 V = v(vbench) * (1 - v(en_unit))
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

.save v(timer) v(vdd) v(segment) v(clk) v(en) v(ready) v(flag) v(run) v(vref) v(xtop.ph_cmp) v(cal) v(xtop.pb)
* SOLVER
.include benches/loop_solver.spice
.tran 100n {t_end}

.control
set num_threads=1
stop when v(timer) > 1
run
wrdata monitor.csv v(vdd) v(segment) v(clk) v(en) v(ready) v(flag) v(run) v(vref) v(xtop.ph_cmp) v(cal) v(xtop.pb)
.endc

.end
