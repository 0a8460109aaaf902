FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = essfot_logic
export DESIGN_NICKNAME = essfot_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/essfot_logic.sv $(RTL_DIR)/calibrator.sv \
                       $(RTL_DIR)/sequencer.sv $(RTL_DIR)/ramp_toggle.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 125000

# CORNERS
export CORNERS = slow fast

# FLOORPLAN
# The platform's power ring needs a core of about 100 um.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING AND FILL
# Decap cells break rule M1.b next to some cells, so the fill is filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
