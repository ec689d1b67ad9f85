# ----------------------------------------------------------------------------
# common.mk : settings shared by the lane block and the top
# ----------------------------------------------------------------------------

export GEMTWIN_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM            = asap7
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(addprefix $(GEMTWIN_FLOW)/rtl/, \
                               sync_bit.sv crossing.sv prbs_word.sv decoders.sv clock_detector.sv \
                               lane_tx.sv lane_rx.sv lane_codes.sv lane.sv engine.sv gemtwin_logic.sv)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps at the slow corner. Every repair sees slow and fast, each
# with its own view of the hardened lane.

export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES) $(ADDITIONAL_FAST_LIBS)

export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 0

# Port budgets count from the registers' mean clock arrival, which exists
# only once the tree is built, so the repair after CTS is the design's own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(GEMTWIN_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Placement and routing
# ----------------------------------------------------------------------------
# Timing-driven global placement aborts in the resizer's rebuffering on this
# logic, so placement is wirelength-driven and timing is repaired afterwards.

export GPL_TIMING_DRIVEN   = 0
export NUM_CORES           = 4
export SKIP_LAST_GASP      = 1
