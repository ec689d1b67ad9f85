# ----------------------------------------------------------------------------
# pins.tcl : pin sides of the top, lanes below and engine above
# ----------------------------------------------------------------------------
# Each lane's die ports sit on its bottom side just above the die's bottom
# edge, so their ports go on that edge too. The engine's ports go on the top
# edge, above the engine, and never cross the row of lanes.

set lane_buses {
    rxd d launch sela selb load therm tx_data rx_data
    tx_clock rx_clock tx_word_clock rx_word_clock
    trim dcc txphase txdist txwen peak cal mid step fastgain fasttime slowgain slowtime
    tap skewrise skewfall dacsign dacfull dacpart daclsb
}

set lane_ports {}
foreach bus $lane_buses {
    lappend lane_ports "$bus\[*\]"
}

# every other port belongs to the engine
set engine_ports {}
foreach port [[ord::get_db_block] getBTerms] {
    set name [$port getName]
    regsub {\[.*} $name {} bus
    if {$bus ni $lane_buses} {
        lappend engine_ports $name
    }
}

set_io_pin_constraint -pin_names $lane_ports   -region bottom:*
set_io_pin_constraint -pin_names $engine_ports -region top:*
