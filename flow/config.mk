# =============================================================================
# config.mk   OpenROAD flow settings for treslide_ctrl
# =============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = treslide_ctrl
export DESIGN_NICKNAME = treslide_ctrl
export PLATFORM        = ihp-sg13g2

# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
# The d_cosim wrapper is simulation only.
export VERILOG_FILES   = $(filter-out %/treslide_cosim.sv,$(sort $(wildcard $(ROOT_DIR)/rtl/*.sv)))
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE        = $(FLOW_DIR)/treslide_ctrl.sdc

# The clock gate instantiates the kit's latch gate, which the platform lists
# as do-not-use. override keeps the platform's += from adding it back.
override DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and routing
# -----------------------------------------------------------------------------
# The platform's power ring needs a core of about 100 um.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 25 25 125 125
export PLACE_DENSITY = 0.40

# Liberty's fanout limit of 8 holds for the clock tree too. At 500 kHz the
# smallest buffer drives it in time and takes a third of the clock power of
# the default sg13g2_buf_4.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1

# No decap cells: they break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
