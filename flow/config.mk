export DESIGN_NAME = laitra_logic
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/laitra_logic.sdc

# CORNERS
# The kit has no view at the specification's ss (1.71 V, 125 C) or ff (1.89 V, -40 C), so these
# take a lower and a higher supply in their place.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The 10 um ring between die and core keeps the met3 pins away from the grid's vias at the core
# edge. With a 1 um ring a pin beside a VDD via kept a spacing fault through 27 router iterations.
export DIE_AREA = 0 0 185 185
export CORE_AREA = 10 10 175 175
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/logic_clock.tcl

# REPAIR
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1
