atimon offset: search on the real reference, then a slow perturbation of X in the calibration connection

* SEGMENTS (us)
* 0 wake at 2.2 and search on VREF, then the final code at rest, 1 ramp of
* the perturbation of X from 110
.param t_wake=2.2u t_ramp=110u t_end=152u
.param ramp_low=-0.46 ramp_rate=22.9e3

Vsupply vdd 0 {vdd}
Vsegment segment 0 PWL(0 0 {t_ramp - 1n} 0 {t_ramp} 1 {t_end} 1)

* BENCH CLOCK AND CONTROLS
Vbench vbench 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Ven en_source 0 PWL(0 0 {t_wake} 0 {t_wake + 1n} {vdd})
Vpd pd_source 0 PWL(0 {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
Xdrive_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xdrive_pd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* MACRO
* The divider stays in its calibration connection after the search, because
* its CAL pin is tied high here.
Xgate_en pd en 0 0 vdd vdd gate sky130_fd_sc_hd__and2b_1
Xgate clk gate 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
Xref vdd 0 pd vref ref3t
Xphase vdd 0 gclk run ph_rst ph_rstb ph_step ph_stepb ph_cmp ph_cmpb phasegen
Xdiv vdd 0 vref x inn vdd ph_rst ph_rstb ph_step ph_stepb scdiv
Xtrim vdd 0 x trim5 trim4 trim3 trim2 trim1 trim0 half ph_rst ph_rstb ph_step ph_stepb trimdac
Xcmp vdd 0 x inn ph_cmp outp outn strongarm
Xlatch vdd 0 outp outn dec decb srlatch
Cw_gclk gclk 0 10f
Cw_cmp ph_cmp 0 5f
Cw_dec dec 0 10f

* PERTURBATION OF X
* One unit capacitor steps X with PH_STEP by a share of the bench ramp, from
* about -4 mV at 0.2 mV per clock at X. INN keeps its own hold capacitor throughout.
Vramp ramp 0 PWL(0 0 {t_ramp - 1n} 0 {t_ramp} {ramp_low} {t_end} {ramp_low + ramp_rate * (t_end - t_ramp)})
Bplate plate 0 V = v(ramp) * v(ph_step) / v(vdd)
Xperturb x plate sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* CALIBRATION LOGIC IN ICARUS
Ain [gclk en pd dec] [d_clk d_en d_pd d_dec] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6)
Alogic [d_clk d_en d_pd d_dec] [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_run d_ready d_flag] null calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/atimon_cal.vvp"]
Aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_run d_ready]
+ [u_trim5 u_trim4 u_trim3 u_trim2 u_trim1 u_trim0 u_half u_run u_ready] to_unit
.model to_unit dac_bridge(out_low=0 out_high=1)

* KIT OUTPUT BUFFERS
Bdrive_trim5 a_trim5 0 V = v(vdd) * v(u_trim5)
Bdrive_trim4 a_trim4 0 V = v(vdd) * v(u_trim4)
Bdrive_trim3 a_trim3 0 V = v(vdd) * v(u_trim3)
Bdrive_trim2 a_trim2 0 V = v(vdd) * v(u_trim2)
Bdrive_trim1 a_trim1 0 V = v(vdd) * v(u_trim1)
Bdrive_trim0 a_trim0 0 V = v(vdd) * v(u_trim0)
Bdrive_half a_half 0 V = v(vdd) * v(u_half)
Bdrive_run a_run 0 V = v(vdd) * v(u_run)
Bdrive_ready a_ready 0 V = v(vdd) * v(u_ready)
Xbuf_trim5 a_trim5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
Xbuf_trim4 a_trim4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xbuf_trim3 a_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbuf_trim2 a_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbuf_trim1 a_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbuf_trim0 a_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbuf_half a_half 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xbuf_run a_run 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
Xbuf_ready a_ready 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2

.save v(vdd) v(segment) v(ready) v(ph_cmp) v(dec) v(x) v(inn) v(vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* SOLVER
.include benches/loop_solver.spice
* The offset is read to a tenth of a millivolt, and at the default reltol the
* same sample gave decisions that disagreed by several millivolts between the
* search and the ramp.
.option reltol=1e-4
.tran 100n {t_end}

.control
set num_threads=1
run
wrdata offset.csv v(vdd) v(segment) v(ready) v(ph_cmp) v(dec) v(x) v(inn) v(vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
