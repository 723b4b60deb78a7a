# sequencer flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# design and kit
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
# The power ring sits 4.5 to 16.5 um outside the core, so the core is placed 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# clock tree
# Liberty's fanout limit of 8 holds on clock nets too, so each leaf cluster drives 8 registers at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# Decap cells placed after detailed routing break its rules, so fill uses filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
