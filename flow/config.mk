# Stock ORFS flow for the sequencer on ihp-sg13g2

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(FLOW_DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners, with hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 holds for the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers only. The platform's list adds decap cells, which go in after detailed routing and are never
# checked against it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
