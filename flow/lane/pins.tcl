# ----------------------------------------------------------------------------
# pins.tcl : lane pin sides, die edge below and engine above
# ----------------------------------------------------------------------------
# The lanes sit in one row along the top's bottom edge, all in R0, so the
# ports that leave the die go on the bottom side and those of the engine on
# the top side. Both sides are M5, on the tracks the top shares.

set die_side {
    rxd[*] d[*] launch[*] sela selb load therm[*] tx_data[*] rx_data[*]
    tx_clock rx_clock tx_word_clock rx_word_clock
    trim[*] dcc[*] txphase[*] txdist[*] txwen peak[*] cal mid step[*] fastgain[*]
    fasttime[*] slowgain[*] slowtime[*] tap[*] skewrise[*] skewfall[*] dacsign dacfull[*]
    dacpart[*] daclsb[*]
}
set engine_side {
    config_clock config_reset_n window_end code_control[*] code_select bus_select view[*]
    read_word[*] tx_pattern[*] start command[*] present settled busy done result[*] seed[*]
}

set_io_pin_constraint -pin_names $die_side    -region bottom:*
set_io_pin_constraint -pin_names $engine_side -region top:*
