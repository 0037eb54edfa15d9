# Sequencer on ihp-sg13g2 with the stock flow, read from the project's own folders
export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export ORGION_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(ORGION_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(ORGION_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both Liberty corners, so that setup and hold are repaired where they bind
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# A core of about 120 um, because the power ring needs 100 um or more
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35

# Liberty allows a fanout of 8, which the tree leaves must respect
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so fill with plain fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
