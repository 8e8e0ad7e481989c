export DESIGN_NAME = cal_sar
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../../rtl/cal_sar.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# a fixed core, because utilisation alone gives a die narrower than the kit's power straps
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.55

# repair at both ends of the kit's Liberty set; each lies outside the chip's 1.7 to 1.9 V and -20 to 85 C
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired with room for the 5% derate that the final timing applies
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5
