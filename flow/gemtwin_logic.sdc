# ----------------------------------------------------------------------------
# gemtwin_logic.sdc : constraints of the 16-lane top (ps, fF)
# ----------------------------------------------------------------------------

set lanes         16
set bit_period    500.0
set word_period   2000.0
set config_period 10000.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# Each lane's word clocks leave its block on their own pins, where they are
# defined again for the core ports.

create_clock -name config_clock -period $config_period [get_ports config_clock]

proc driver_pin {net} {
    return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}

set groups [list -group {config_clock}]
for {set l 0} {$l < $lanes} {incr l} {
    create_clock -name tx_clock_$l -period $bit_period [get_ports "tx_clock\[$l\]"]
    create_clock -name rx_clock_$l -period $bit_period [get_ports "rx_clock\[$l\]"]
    create_generated_clock -name tx_word_clock_$l -source [get_ports "tx_clock\[$l\]"] \
        -divide_by 4 [driver_pin "tx_word_clock\[$l\]"]
    create_generated_clock -name rx_word_clock_$l -source [get_ports "rx_clock\[$l\]"] \
        -divide_by 4 [driver_pin "rx_word_clock\[$l\]"]
    lappend groups -group [list tx_clock_$l tx_word_clock_$l] -group [list rx_clock_$l rx_word_clock_$l]
}
set_clock_groups -asynchronous {*}$groups

# Inside each lane the core's word is taken on tck2 four edges after the word
# clock edge that launched it. The abstract times the received word from
# rck2, though it leaves on a word clock edge, the rck2 edge that the word
# clock pin's edge comes from, and is taken on the next word clock edge.
for {set l 0} {$l < $lanes} {incr l} {
    set_multicycle_path -setup 4 -from [get_clocks tx_word_clock_$l] -to [get_clocks tx_clock_$l]
    set_multicycle_path -hold  3 -from [get_clocks tx_word_clock_$l] -to [get_clocks tx_clock_$l]
    set_multicycle_path -setup 4 -start -from [get_clocks rx_clock_$l] -to [get_clocks rx_word_clock_$l]
    set_multicycle_path -hold  3 -start -from [get_clocks rx_clock_$l] -to [get_clocks rx_word_clock_$l]
}

set_clock_uncertainty 10 [all_clocks]
set_clock_transition  20 [all_clocks]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Duty and width detector outputs are asynchronous and synchronised inside.

set_false_path -from [get_ports {reset_n duty[*] wdet[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2.0 [all_outputs]

source $::env(GEMTWIN_FLOW)/ports.tcl
