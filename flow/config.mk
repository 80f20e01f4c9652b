# dubcp_logic on the stock IHP SG13G2 flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = dubcp_logic
export DESIGN_NICKNAME = dubcp_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The platform's core ring ends 1 um inside the die edge, where its via stacks clash with
# Metal3 pins on the 0.42 um track grid. A wider margin moves the ring clear of the pins.
export CORE_MARGIN = 20

# run.sh puts Metal1 to Metal5 on the cells' own grid (MAKE_TRACKS). With the lower layer
# adjustment below, that about halves the routing time.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
