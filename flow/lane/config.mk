# ----------------------------------------------------------------------------
# config.mk : ORFS configuration of the hardened lane
# ----------------------------------------------------------------------------

include $(dir $(DESIGN_CONFIG))../common.mk

export DESIGN_NAME         = lane
export DESIGN_NICKNAME     = gemtwin_lane
export SDC_FILE            = $(GEMTWIN_FLOW)/lane/lane.sdc
export GEMTWIN_PORTS       = $(GEMTWIN_FLOW)/lane/ports.tcl

export ABC_CLOCK_PERIOD_IN_PS = 500

# With slow and fast in one session the word clocks take latencies that mix
# the corners, so the repair's view of the lane is off by tens of ps either
# way. It works to a margin.
export SETUP_SLACK_MARGIN  = 25

# Sides and margin are whole units of 2.16 um, on the M4 to M6 track grids,
# so that the block's pins fall on the top's tracks wherever it is placed.
export DIE_AREA            = 0 0 38.88 38.88
export CORE_AREA           = 1.08 1.08 37.80 37.80
export PLACE_DENSITY       = 0.50

# The top's grid reaches the block on M5 and M6, so the block routes below M6.
export PDN_TCL             = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MIN_ROUTING_LAYER   = M2
export MAX_ROUTING_LAYER   = M5
# Pins on M2's uneven tracks came to a spacing error beside each other, and
# one layer a direction keeps every pin on one track grid. The sides hold
# only M5 pins.
export IO_PLACER_H         = M4
export IO_PLACER_V         = M5
export PRE_IO_PLACEMENT_TCL = $(GEMTWIN_FLOW)/lane/pins.tcl
export FASTROUTE_TCL       = $(GEMTWIN_FLOW)/lane/fastroute.tcl

# A buffer on an output port that is also a clock root makes the tree
# builder skip the whole net, so only inputs are buffered.
export BUFFER_PORTS_ARGS   = -inputs

export GND_NETS_VOLTAGES   =
export PWR_NETS_VOLTAGES   =
