current_design atimon_cal

# CLOCK
# CLK is the 1 MHz bench clock after the clock gate.
create_clock -name clk -period 1000 [get_ports clk]

# DECISION
# DEC is launched by the comparator after the rising edge, once phasegen's
# settling delay (24.6 ns to 38.9 ns) and the 10 ns decision have passed, and is
# sampled on the falling edge. 100 ns is about twice the latest decision.
set_input_delay -clock clk -max 100 [get_ports dec]
set_input_delay -clock clk -min 20 [get_ports dec]

# ENABLE AND POWER-DOWN
# EN and PD clear the registers asynchronously and are released while the
# clock gate holds CLK low, and the two-stage synchroniser times the release.
set_false_path -from [get_ports {en pd}]

# OUTPUTS
# The outputs move on the falling edge. TRIM, HALF, CAL and RUN are used from
# the next rising edge, when the phases start and PH_STEP drives the trim
# plates, and 100 ns of the half period is left to the plate drivers and the
# phase generator. The code may change while the plates return to rest, so no
# hold is needed. FLAG and READY get the same budget.
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs] ;# plate-driver and phase-generator gates with their wires

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
