TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TRIM_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd
export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/trim_search.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing is far from binding at 1 MHz, so synthesis aims at area.
export ABC_AREA = 1

# CORNERS
# The supply range is 1.7 to 1.9 V over -40 to 85 C. The slow view at 1.6 V
# and 100 C and the fast one at 1.95 V and -40 C lie outside it on both sides.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# RUN
export OR_SEED = 1
