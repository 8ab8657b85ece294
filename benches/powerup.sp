atimon power-up: supply ramp with PD low, wake at the end of the ramp, FLAG at the corner supply and at 1.50 V

.include cells/atimon.spice

* SUPPLY PLAN (us)
* VDD ramps from 0 V to the corner supply in 5 with PD low throughout, and EN
* rises at the end of the ramp. FLAG is read at five clock rises of the hold
* from 95, and at six from 102 after a step to 1.50 V over 100 to 101.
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

.save v(vdd) v(ready) v(flag) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xtop.pb)
* SOLVER
.include benches/loop_solver.spice
.tran 100n {t_end}

.control
set num_threads=1
run

* READY
* FLAG moves on falling clock edges, so it is read in the middle of the high
* phase. READY must be high by the first read.
let wrong = 0
meas tran v_ready find v(ready) at=95.75u > /dev/null
if v_ready < 0.9
  echo "powerup: READY is low at 95.75 us"
  let wrong = wrong + 1
end

* FLAG
foreach read 95.75u 96.75u 97.75u 98.75u 99.75u
  meas tran v_flag find v(flag) at=$read > /dev/null
  if v_flag > 0.9
    echo "powerup: FLAG high at $read, VDD at the corner supply"
    let wrong = wrong + 1
  end
end
foreach read 102.75u 103.75u 104.75u 105.75u 106.75u 107.75u
  meas tran v_flag find v(flag) at=$read > /dev/null
  if v_flag < 0.75
    echo "powerup: FLAG low at $read, VDD at 1.50 V"
    let wrong = wrong + 1
  end
end

* CODE
* TRIM5 selects the positive array and TRIM4 to TRIM0 are the magnitude.
let magnitude = 0
foreach bit 4 3 2 1 0
  meas tran v_bit find v(trim$bit) at=107.75u > /dev/null
  let magnitude = 2*magnitude + (v_bit gt 0.75)
end
meas tran v_sign find v(trim5) at=107.75u > /dev/null
let code = magnitude
if v_sign < 0.75
  let code = -magnitude
end
meas tran vdd_read find v(vdd) at=94.5u > /dev/null
meas tran pb_read find v(xtop.pb) at=94.5u > /dev/null
let pb_drop = vdd_read - pb_read

echo "flag_wrong = $&wrong"
echo "code = $&code"
echo "pb_drop_v = $&pb_drop"
.endc

.end
