# ----------------------------------------------------------------------------
# config.mk : ORFS configuration of the 16-lane top
# ----------------------------------------------------------------------------

include $(dir $(DESIGN_CONFIG))common.mk

export DESIGN_NAME         = gemtwin_logic
export DESIGN_NICKNAME     = gemtwin
export SDC_FILE            = $(GEMTWIN_FLOW)/gemtwin_logic.sdc
export GEMTWIN_PORTS       = $(GEMTWIN_FLOW)/ports.tcl

# One lane, hardened once and placed for every index. Synthesis takes it as
# slang's black box, not as the abstract's Liberty cell, because Yosys
# refuses the INDEX parameter on a Liberty cell. Placement and timing read
# the abstracts through the corner lists.
export BLOCKS              = lane
export SYNTH_BLACKBOXES    = lane
export SYNTH_CANONICALIZE_TCL = $(GEMTWIN_FLOW)/canonicalize.tcl
override ADDITIONAL_LIBS   =

# The top's own logic is the engine on the 100 MHz configuration clock.
export ABC_AREA            = 1
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Whole units of 2.16 um, as in the lane: one row of 16 lanes on the bottom
# edge of the core, one unit apart, and the engine above it.
export DIE_AREA            = 0 0 665.28 101.52
export CORE_AREA           = 2.16 2.16 663.12 99.36
export PLACE_DENSITY       = 0.50

export MACRO_PLACEMENT_TCL = $(GEMTWIN_FLOW)/macros.tcl
export MACRO_PLACE_HALO    = 4.32 4.32
export MACRO_ROWS_HALO_X   = 1
export MACRO_ROWS_HALO_Y   = 1
export PDN_TCL             = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl

# Lane ports on the bottom edge, engine ports on the top edge. A port buffer
# is placed among the engine's cells above the lanes, and the wire to a
# lane's die port would cross the lane twice, so ports are not buffered.
export PRE_IO_PLACEMENT_TCL = $(GEMTWIN_FLOW)/pins.tcl
export DONT_BUFFER_PORTS   = 1

# Congestion here comes from the fixed lane pins, not from cell density, so
# routability-driven placement only costs time.
export GPL_ROUTABILITY_DRIVEN = 0
