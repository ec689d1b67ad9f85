###############################################################################
# Created by write_sdc
###############################################################################
current_design lane
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name tx_clock -period 500.0000 [get_ports {tx_clock}]
set_clock_uncertainty 10.0000 tx_clock
create_clock -name rx_clock -period 500.0000 [get_ports {rx_clock}]
set_clock_uncertainty 10.0000 rx_clock
create_clock -name config_clock -period 10000.0000 [get_ports {config_clock}]
set_clock_uncertainty 10.0000 config_clock
create_generated_clock -name tx_word_clock -source [get_ports {tx_clock}] -divide_by 4 [get_pins {_4293_/Y}]
set_clock_uncertainty 10.0000 tx_word_clock
create_generated_clock -name rx_word_clock -source [get_ports {rx_clock}] -divide_by 4 [get_pins {_4235_/Y}]
set_clock_uncertainty 10.0000 rx_word_clock
set_multicycle_path -hold\
    -from [get_clocks {rx_clock}]\
    -to [get_clocks {rx_word_clock}] 3
set_multicycle_path -setup -start\
    -from [get_clocks {rx_clock}]\
    -to [get_clocks {rx_word_clock}] 2
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
