# ----------------------------------------------------------------------------
# ports.tcl : port budgets of the top, read again after the tree
# ----------------------------------------------------------------------------
# A fifth of each period is left to the logic on the other side of a port.
# Configuration ports count from the mean clock arrival at the engine's
# registers once the tree is built. The lanes' own ports count from the
# clock edge at the top's port, because their registers sit inside the
# blocks, where the abstracts already hold the tree.

source /opt/signoff/sdc.tcl

set lanes         16
set bit_period    500.0
set word_period   2000.0
set config_period 10000.0

set config_in  [get_ports {reset_n address[*] write write_data[*] far_acknowledge near_request near_command[*]}]
set config_out [get_ports {read_data[*] far_request far_command[*] near_acknowledge trace
                           mid[*] cal[*] dcc[*] txphase[*] txdist[*] txwen[*] txref[*] peak[*]
                           step[*] fastgain[*] fasttime[*] slowgain[*] slowtime[*] tap[*]
                           skewrise[*] skewfall[*] trim[*] dacsign[*] dacfull[*] dacpart[*]
                           daclsb[*]}]

set config_outside [at_mean_arrival config_clock]
set_input_delay  [expr 0.2 * $config_period] {*}$config_outside $config_in
set_output_delay [expr 0.2 * $config_period] {*}$config_outside $config_out

# bits first to first + count - 1 of a port bus
proc bits {bus first count} {
    set found {}
    for {set bit $first} {$bit < $first + $count} {incr bit} {
        lappend found [get_ports "$bus\[$bit\]"]
    }
    return $found
}

for {set l 0} {$l < $lanes} {incr l} {
    set rx_in    [bits rxd [expr 8 * $l] 8]
    set tx_out   [concat [bits d [expr 8 * $l] 8] [bits launch [expr 3 * $l] 3]]
    set rx_out   [concat [bits sela $l 1] [bits selb $l 1] [bits load $l 1] [bits therm [expr 16 * $l] 16]]
    set core_in  [bits tx_data [expr 32 * $l] 32]
    set core_out [bits rx_data [expr 32 * $l] 32]

    set_input_delay  [expr 0.2 * $bit_period]  -clock rx_clock_$l      $rx_in
    set_output_delay [expr 0.2 * $bit_period]  -clock tx_clock_$l      $tx_out
    set_output_delay [expr 0.2 * $bit_period]  -clock rx_clock_$l      $rx_out
    set_input_delay  [expr 0.2 * $word_period] -clock tx_word_clock_$l $core_in
    set_output_delay [expr 0.2 * $word_period] -clock rx_word_clock_$l $core_out
}
