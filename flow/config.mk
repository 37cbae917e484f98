# legpll logic on the stock asap7 flow

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = legpll_logic
export DESIGN_NICKNAME = legpll_logic

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DESIGN_DIR)/../logic/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# synthesis at the slow corner, repair and timing at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# pins on the edges that face their neighbours
export IO_CONSTRAINTS = $(FLOW_DESIGN_DIR)/pins.tcl

# hold repair aims 20 ps past the fast corner's requirement
export HOLD_SLACK_MARGIN = 20

# make lvs is not used: the platform sets no CDL_FILE, so the flow's cdl.tcl stops before LVS starts
