# =============================================================================
# config.mk  OpenROAD flow settings of the decimator
# =============================================================================

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(realpath $(FLOW_DIR)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/decimator.sdc

# The stock flow unsets SDC_FILE before its post-CTS hook, which reads this.
export DECIMATOR_SDC      = $(FLOW_DIR)/decimator.sdc

# At 10 MHz the paths have over 80 ns of slack, so ABC maps for area. Its
# speed script gave nearly twice the power in the same logic.
export ABC_AREA           = 1

# ABC still picked the double-strength NAND, NOR and AOI gates where the single
# ones serve, and their larger inputs switch with the data. The platform adds
# its own cells to this list.
export DONT_USE_CELLS     = sg13g2_nand2_2 sg13g2_nor2_2 sg13g2_a21oi_2 \
                            sg13g2_nand2b_2 sg13g2_nor2b_2 sg13g2_inv_2

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 60
export PLACE_DENSITY      = 0.70

# The flags drive their logic directly. Port buffers would switch at 10 MHz.
export DONT_BUFFER_PORTS  = 1

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The kit's Liberty limits fanout to 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# At 10 MHz the smallest buffer keeps clock pins within 85 ps at typ. The
# stock choice of buf_8 and buf_16 spent 32 uW in the tree, buf_2 spends 13.
export CTS_BUF_LIST       = sg13g2_buf_2

# The stock arguments, with the latency balancing of the gated branches left
# out. Its delay buffers raised the latency of every sink, and the hold
# buffers that the flag inputs then needed switch at 10 MHz.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -buf_list $(CTS_BUF_LIST) -no_insertion_delay

# Timing is repaired after the tree with the SDC read again, so that the port
# delays count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Fill
# -----------------------------------------------------------------------------

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
