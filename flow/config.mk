export DESIGN_NAME = atimon_cal
export PLATFORM = sky130hd

ATIMON_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(ATIMON_FLOW)/../rtl/atimon_cal.sv
export SDC_FILE = $(ATIMON_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is set by hand because a core sized from utilisation alone would be
# narrower than two pitches of the stock grid's met4 and met5 straps (27.14 um
# and 27.2 um) for about 100 cells.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
