# ----------------------------------------------------------------------------
# canonicalize.tcl : Yosys step before the top's synthesis
# ----------------------------------------------------------------------------
# Each lane's index reaches the hardened block through its seed port, whose
# default slang has already tied, so the parameter left on the black boxes
# goes. The netlist reader of OpenROAD takes no parameters.

setparam -unset INDEX t:lane
