atimon offset: search on the real reference, then the comparator threshold in both connections near the trip

* SEGMENTS (us)
* 0 wake at 2.2 and search, READY at 31.0
* 1 final code in the calibration connection at the wake supply, from 31.2
* 2 supply moves to v_trip over 2 us, from 36.2
* 3 search of X in the calibration connection, from 40.2
* 4 normal connection from the clock fall at 53, X at the lowest code
* 5 search of X in the normal connection, from 59.2
* 6 clock stopped with PH_RST closed, so VREF settles, from 72.25
* PD is low from the start, so the operating point holds the reference
* settled with X and INN on VREF, and the bench's logic waits 12 cycles
* instead of 72 (the monitor judges the start-up).
.param t_wake=2.2u t_tight=15u t_rest=31.2u t_move=36.2u t_cal=40.2u t_normal=53u t_search=59.2u
.param t_pause=72.25u t_end=92.25u t_firing=10u
.param v_trip=1.62

Vsupply vdd 0 PWL(0 {vdd} {t_move} {vdd} {t_move + 2u} {v_trip})
* Steps where the solver's tolerance tightens, before the first firing
Vtight tight 0 PWL(0 0 {t_tight} 0 {t_tight + 1n} 1)
Vsegment segment 0 PWL(0 0 {t_rest} 0 {t_rest + 1n} 1 {t_move} 1 {t_move + 1n} 2 {t_cal} 2 {t_cal + 1n} 3
+ {t_normal} 3 {t_normal + 1n} 4 {t_search} 4 {t_search + 1n} 5 {t_pause} 5 {t_pause + 1n} 6)

* BENCH CLOCK AND CONTROLS
* Kit buffers on their own copy of the supply drive the pins. The clock
* stops in its low phase.
Bbench vbench 0 V = v(vdd)
Vclk_unit clk_unit 0 PULSE(0 1 0.5u 1n 1n 499n 1u)
Vclock_on clock_on 0 PWL(0 1 {t_pause} 1 {t_pause + 1n} 0)
Ven_unit en_unit 0 PWL(0 0 {t_wake} 0 {t_wake + 1n} 1)
Bclk clk_source 0 V = v(vbench) * v(clk_unit) * v(clock_on)
Ben en_source 0 V = v(vbench) * v(en_unit)
Bpd pd_source 0 V = 0
Xdrive_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xdrive_pd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* MACRO
Xgate_en pd en 0 0 vdd vdd gate sky130_fd_sc_hd__and2b_1
Xgate clk gate 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
Xref vdd 0 pd vref ref3t
Xphase vdd 0 gclk run ph_rst ph_rstb ph_step ph_stepb ph_cmp ph_cmpb phasegen
Xdiv vdd 0 vref x inn cal ph_rst ph_rstb ph_step ph_stepb scdiv
Xtrim vdd 0 x trim5 trim4 trim3 trim2 trim1 trim0 half ph_rst ph_rstb ph_step ph_stepb trimdac
Xbias vdd 0 pd pb cmpbias
Xcmp vdd 0 x inn ph_cmp pb outp outn strongarm
Xlatch vdd 0 outp outn dec decb srlatch
Cw_gclk gclk 0 10f
Cw_cmp ph_cmp 0 5f
Cw_dec dec 0 10f

* SEARCHES OF X
* One unit capacitor steps X with PH_STEP by a plate voltage p, about 8.7 mV
* per volt at X. In each connection the bench's searcher, which runs in the
* same Icarus simulation as the logic, sets p from a 9-bit code, one trial a
* clock: the lowest code (about 25.6 mV below the resting X - INN), the
* highest (25.5 mV above), then a successive approximation in steps down to
* 0.0115 V (0.1 mV), and then the step above its result and the result in
* turn. So each finds a threshold up to 15 mV either side of the rest point
* with 10 mV to spare, in 13 firings where a ramp took 48. The comparator's
* offset at ff_hot changed by more than 3 mV between the wake at 1.95 V and
* v_trip. The normal search is armed six cycles after the change of
* connection and rests at the lowest code until then, because VREF takes about
* four cycles to recover from the change (INN sat 0.27 mV low in the first
* normal cycle at ss_cold, and 0.06 mV in the fifth).
.param search_lsb=0.0115
Vwindow_cal window_cal 0 PWL(0 0 {t_cal} 0 {t_cal + 1n} 1 {t_normal} 1 {t_normal + 1n} 0)
Vwindow_normal window_normal 0 PWL(0 0 {t_normal} 0 {t_normal + 1n} 1 {t_pause} 1 {t_pause + 1n} 0)
Vmove_normal move_normal 0 PWL(0 0 {t_search} 0 {t_search + 1n} 1 {t_pause} 1 {t_pause + 1n} 0)
Awindows [window_cal move_normal] [d_window_cal d_move_normal] to_digital_unit
.model to_digital_unit adc_bridge(in_low=0.5 in_high=0.5)
Aarm [d_window_cal d_move_normal] d_arm or_gate
.model or_gate d_or(rise_delay=1n fall_delay=1n)
Asearch_bridge [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [u_c8 u_c7 u_c6 u_c5 u_c4 u_c3 u_c2 u_c1 u_c0] to_unit
Bplate plate 0 V = (v(window_cal) + v(window_normal)) * search_lsb
+ * (256 * v(u_c8) + 128 * v(u_c7) + 64 * v(u_c6) + 32 * v(u_c5) + 16 * v(u_c4)
+ + 8 * v(u_c3) + 4 * v(u_c2) + 2 * v(u_c1) + v(u_c0) - 256) * v(ph_step) / v(vdd)
Xperturb x plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* CALIBRATION LOGIC AND SEARCHER IN ICARUS
* The divider keeps its calibration connection until t_normal, after the
* logic has left it. CAL falls on a falling clock edge, as the logic moves it.
Ain [gclk en pd dec] [d_clk d_en d_pd d_dec] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6)
Alogic [d_clk d_en d_pd d_dec d_arm] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_run d_ready d_flag
+ d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] null calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/offset_bench.vvp"]
Vkeep_cal keep_cal 0 PWL(0 1 {t_normal} 1 {t_normal + 1n} 0)
Akeep_bridge [keep_cal] [d_keep_cal] to_digital_unit
Acal_or [d_cal d_keep_cal] d_cal_divider or_gate
Aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal_divider d_run d_ready]
+ [u_trim5 u_trim4 u_trim3 u_trim2 u_trim1 u_trim0 u_half u_cal u_run u_ready] to_unit
.model to_unit dac_bridge(out_low=0 out_high=1)

* KIT OUTPUT BUFFERS
Bdrive_trim5 a_trim5 0 V = v(vdd) * v(u_trim5)
Bdrive_trim4 a_trim4 0 V = v(vdd) * v(u_trim4)
Bdrive_trim3 a_trim3 0 V = v(vdd) * v(u_trim3)
Bdrive_trim2 a_trim2 0 V = v(vdd) * v(u_trim2)
Bdrive_trim1 a_trim1 0 V = v(vdd) * v(u_trim1)
Bdrive_trim0 a_trim0 0 V = v(vdd) * v(u_trim0)
Bdrive_half a_half 0 V = v(vdd) * v(u_half)
Bdrive_cal a_cal 0 V = v(vdd) * v(u_cal)
Bdrive_run a_run 0 V = v(vdd) * v(u_run)
Xbuf_trim5 a_trim5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
Xbuf_trim4 a_trim4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xbuf_trim3 a_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbuf_trim2 a_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbuf_trim1 a_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbuf_trim0 a_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbuf_half a_half 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xbuf_cal a_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xbuf_run a_run 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* READ BACK
* READY leaves the macro and loads nothing in it, so no kit buffer
* drives it.
Bready ready 0 V = v(vdd) * v(u_ready)

.save v(tight) v(vdd) v(segment) v(ready) v(ph_rst) v(ph_cmp) v(dec) v(x) v(inn) v(vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* SOLVER
.include benches/loop_solver.spice
.tran 100n {t_end}

.control
set num_threads=1
* The offset is read to a tenth of a millivolt, and at the default reltol the
* same sample gave decisions that disagreed by several millivolts between the
* search and the ramp. The comparator cannot fire before RUN rises, about
* 16 us after the wake, so the wait runs at the default reltol and everything
* from t_tight on at reltol=1e-4; tools/offset.tcl fails if a firing comes
* before TIGHT rises. Seed 1 at tt gave the same figures, to the microvolt, as
* a run at reltol=1e-4 throughout.
stop when v(tight) > 0.5
run
delete all
option reltol=1e-4
resume
wrdata offset.csv v(tight) v(vdd) v(segment) v(ready) v(ph_rst) v(ph_cmp) v(dec) v(x) v(inn) v(vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
