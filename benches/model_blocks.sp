atimon model parameters: reference, divider ratio, trim steps and comparator thresholds of the macro

* The kit buffers ahead of Xtop are those of benches/monitor.sp, in the same
* order, so that a mismatch sample draws the same devices in both decks.
* tools/model.tcl checks this before it runs either deck.

* SEGMENTS (us)
* 0 calibration connection at the corner supply from 0: code 0 at 1.5, +31 at
* 2.5, -31 at 3.5, the half step on BN at 4.5 and on BP at 5.5, then a search
* of X from 6.5 to 18.5
* 1 supply moves to v_trip over 2 us from 19.2, normal connection from 21
* 2 normal connection at v_trip: code 0 at 22.5, +31 at 23.5, -31 at 24.5,
* a search of X from 25.5 to 37.5, and code 0 at 38.5, where VREF has settled
* at v_trip (it took 9 us at ss_cold)
* 2 each bit alone at v_trip: +1, +2, +4, +8 and +16 from 39.5 to 43.5, and the
* same on the negative array from 44.5 to 48.5
.param t_move=19.2u t_normal=21.003u t_end=49.6u
.param v_trip=1.62

Vsupply vdd 0 PWL(0 {vdd} {t_move} {vdd} {t_move + 2u} {v_trip})
Vsegment segment 0 PWL(0 0 {t_move} 0 {t_move + 1n} 1 {t_move + 3u} 1 {t_move + 3u + 1n} 2)

* BENCH CLOCK AND CONTROLS
* EN is high and PD low from the start, so the operating point holds the
* settled reference and X and INN charged to it.
Bbench vbench 0 V = v(vdd)
Vclk_unit clk_unit 0 PULSE(0 1 0.5u 1n 1n 499n 1u)
Bclk clk_source 0 V = v(vbench) * v(clk_unit)
Ben en_source 0 V = v(vbench)
Bpd pd_source 0 V = 0
Xdrive_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xdrive_pd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* MACRO
Xtop vdd 0 clk en pd dec trim5 trim4 trim3 trim2 trim1 trim0 half cal run gclk vref x inn atimon

* CODES
* Codes change 3 ns after the clock falls, as the logic moves them.
Vsign_unit sign_unit 0 PWL(0 0 2.003u 0 2.004u 1 3.003u 1 3.004u 0 4.003u 0 4.004u 1 5.003u 1 5.004u 0
+ 23.003u 0 23.004u 1 24.003u 1 24.004u 0 39.003u 0 39.004u 1 44.003u 1 44.004u 0)
* Each bit is also stepped alone, because the unit of bit 0 moved X about 15%
* more than a 31st of the full scale at ff_hot.
Vbit0_unit bit0_unit 0 PWL(0 0 2.003u 0 2.004u 1 4.003u 1 4.004u 0 23.003u 0 23.004u 1 25.003u 1 25.004u 0
+ 39.003u 0 39.004u 1 40.003u 1 40.004u 0 44.003u 0 44.004u 1 45.003u 1 45.004u 0)
Vbit1_unit bit1_unit 0 PWL(0 0 2.003u 0 2.004u 1 4.003u 1 4.004u 0 23.003u 0 23.004u 1 25.003u 1 25.004u 0
+ 40.003u 0 40.004u 1 41.003u 1 41.004u 0 45.003u 0 45.004u 1 46.003u 1 46.004u 0)
Vbit2_unit bit2_unit 0 PWL(0 0 2.003u 0 2.004u 1 4.003u 1 4.004u 0 23.003u 0 23.004u 1 25.003u 1 25.004u 0
+ 41.003u 0 41.004u 1 42.003u 1 42.004u 0 46.003u 0 46.004u 1 47.003u 1 47.004u 0)
Vbit3_unit bit3_unit 0 PWL(0 0 2.003u 0 2.004u 1 4.003u 1 4.004u 0 23.003u 0 23.004u 1 25.003u 1 25.004u 0
+ 42.003u 0 42.004u 1 43.003u 1 43.004u 0 47.003u 0 47.004u 1 48.003u 1 48.004u 0)
Vbit4_unit bit4_unit 0 PWL(0 0 2.003u 0 2.004u 1 4.003u 1 4.004u 0 23.003u 0 23.004u 1 25.003u 1 25.004u 0
+ 43.003u 0 43.004u 1 44.003u 1 44.004u 0 48.003u 0 48.004u 1 49.003u 1 49.004u 0)
Vhalf_unit half_unit 0 PWL(0 0 4.003u 0 4.004u 1 6.003u 1 6.004u 0)
Vcal_unit cal_unit 0 PWL(0 1 {t_normal} 1 {t_normal + 1n} 0)
Bdrive_trim5 a_trim5 0 V = v(vdd) * v(sign_unit)
Bdrive_bit4 a_bit4 0 V = v(vdd) * v(bit4_unit)
Bdrive_bit3 a_bit3 0 V = v(vdd) * v(bit3_unit)
Bdrive_bit2 a_bit2 0 V = v(vdd) * v(bit2_unit)
Bdrive_bit1 a_bit1 0 V = v(vdd) * v(bit1_unit)
Bdrive_bit0 a_bit0 0 V = v(vdd) * v(bit0_unit)
Bdrive_half a_half 0 V = v(vdd) * v(half_unit)
Bdrive_cal a_cal 0 V = v(vdd) * v(cal_unit)
Bdrive_run a_run 0 V = v(vdd)
Xbuf_trim5 a_trim5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
Xbuf_trim4 a_bit4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xbuf_trim3 a_bit3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbuf_trim2 a_bit2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbuf_trim1 a_bit1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbuf_trim0 a_bit0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbuf_half a_half 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xbuf_cal a_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xbuf_run a_run 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* SEARCHES OF X
* The bench's searcher of the offset deck sets a 9-bit code, and a current
* pulse from 6 ns to 14 ns after each clock rise puts about 0.1 mV per step on
* X, after PH_RST has opened and before PH_CMP fires. A current adds no load
* to X, where a probe capacitor would move the divider ratio and the kick.
* The thresholds are read from X - INN at each firing, not from the code.
* An equal pulse of the other sign 400 ns after the rise, once the latch has
* decided, takes the charge back. Without it the reset of X to VREF dumped it
* into the reference, which moved by up to 6 mV at ss_cold.
.param probe_step=13.4n
Vwindow window 0 PWL(0 0 6.2u 0 6.201u 1 19.2u 1 19.201u 0 25.2u 0 25.201u 1 38.2u 1 38.201u 0)
Vpulse pulse 0 PULSE(0 1 0.506u 0.5n 0.5n 7.5n 1u)
Vreturn return 0 PULSE(0 1 0.906u 0.5n 0.5n 7.5n 1u)
Awindow [window] [d_arm] to_digital_unit
.model to_digital_unit adc_bridge(in_low=0.5 in_high=0.5)
Ain [gclk dec] [d_clk d_dec] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6)
Asearch [d_clk d_arm d_dec] [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] null searcher
.model searcher d_cosim simulation="ivlng" sim_args=["$ROOT/build/model_search.vvp"]
Asearch_bridge [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [u_c8 u_c7 u_c6 u_c5 u_c4 u_c3 u_c2 u_c1 u_c0] to_unit
.model to_unit dac_bridge(out_low=0 out_high=1)
Bprobe 0 x I = v(window) * (v(pulse) - v(return)) * probe_step
+ * (256 * v(u_c8) + 128 * v(u_c7) + 64 * v(u_c6) + 32 * v(u_c5) + 16 * v(u_c4)
+ + 8 * v(u_c3) + 4 * v(u_c2) + 2 * v(u_c1) + v(u_c0) - 256)

* SOLVER
* The loop decks' settings, with the firing breakpoints from the first clock.
.option trtol=1
Vstep1 step1 0 PULSE(0 1 0.515u 5n 5n 5n 1u)
Vstep2 step2 0 PULSE(0 1 0.535u 5n 5n 5n 1u)
Vstep3 step3 0 PULSE(0 1 0.555u 5n 5n 5n 1u)
Vfall1 fall1 0 PULSE(0 1 1.2n 1n 1n 1n 1u)
Vfall2 fall2 0 PULSE(0 1 5.2n 1n 1n 1n 1u)
Vrise1 rise1 0 PULSE(0 1 0.5012u 1n 1n 1n 1u)
Vrise2 rise2 0 PULSE(0 1 0.5052u 1n 1n 1n 1u)

.save v(vdd) v(segment) v(clk) v(cal) v(xtop.ph_cmp) v(dec) v(x) v(inn) v(vref) v(window)
.tran 100n {t_end}

.control
set num_threads=1
* The thresholds are read to a tenth of a millivolt, as in the offset deck.
option reltol=1e-4
run
wrdata blocks.csv v(vdd) v(segment) v(clk) v(cal) v(xtop.ph_cmp) v(dec) v(x) v(inn) v(vref) v(window)
.endc

.end
