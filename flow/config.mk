# Nanrail trim logic on sky130hd
export DESIGN_NAME = nanrail_trim_sar
export DESIGN_NICKNAME = nanrail_trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/nanrail_trim_sar.sv)
export SDC_FILE = $(abspath $(DESIGN_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# Repair at both corners
# The kit has no view at 110 C or at 1.98 V, so the nearest ones are used (ss at 1.60 V and 100 C, ff at 1.95 V and -40 C).
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
