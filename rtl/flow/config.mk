# ----------------------------------------------------------------------------
# config.mk: stock ORFS flow settings for okaref_reg
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME            = okaref_reg
export DESIGN_NICKNAME        = okaref_reg
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(RTL_DIR)/okaref_reg.sv
export SDC_FILE               = $(FLOW_DIR)/okaref_reg.sdc

# The SDC is read again after the clock tree, when SDC_FILE is unset.
export OKAREF_SDC             = $(FLOW_DIR)/okaref_reg.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The platform's TopMetal1 straps need a core wider than the 44 um that 25 %
# gives these few cells (PDN-0185), so the core is filled to 10 % only.
export CORE_UTILIZATION       = 10
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------

# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------------
# Routing and finishing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# The platform's list adds decap cells, which are left out here.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES              = 1
