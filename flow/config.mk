# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the slice logic
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = dq_slice
export DESIGN_NICKNAME    = dq_slice

RTL_MODULES = reset_sync tx_gearbox rx_gearbox rx_fifo prbs zq_cal \
              eye_search train regs dq_slice

export VERILOG_FILES      = $(RTL_MODULES:%=$(PROJECT_ROOT)/rtl/%.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The kit's adder map builds every sum as a ripple of full-adder cells, so
# it is cleared and ABC maps the adders for speed.
export ADDER_MAP_FILE     =

# The flow drops SDC_FILE before the clock tree step, so the tree hook
# reads the same file under this name.
export SLICE_SDC          = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps at the slow corner. Placement, tree and routing repair both
# corners in one session.

export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The floorplan's setup repair runs before any buffering, when the reset
# and select nets still drive thousands of pins unbuffered, so ABC's
# buffers are only removed there.
export REMOVE_ABC_BUFFERS = 1

export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The repair after the clock tree runs in the hook, once the SDC has been
# read again with the tree built and every clock propagated.

export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED            = 1
