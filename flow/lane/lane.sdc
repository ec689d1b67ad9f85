# ----------------------------------------------------------------------------
# lane.sdc : constraints of the hardened lane (ps, fF)
# ----------------------------------------------------------------------------

set bit_period    500.0
set word_period   2000.0
set config_period 10000.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name tx_clock     -period $bit_period    [get_ports tx_clock]
create_clock -name rx_clock     -period $bit_period    [get_ports rx_clock]
create_clock -name config_clock -period $config_period [get_ports config_clock]

# Each word clock is defined on the gate behind its divider register,
# found as the driver of the word clock port's net. A clock on the register's
# own output stops the tree builder.
proc gate_output {net} {
    return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}

create_generated_clock -name tx_word_clock -source [get_ports tx_clock] -divide_by 4 \
    [gate_output tx_word_clock]
create_generated_clock -name rx_word_clock -source [get_ports rx_clock] -divide_by 4 \
    [gate_output rx_word_clock]

set_clock_groups -asynchronous \
    -group {config_clock} \
    -group {tx_clock tx_word_clock} \
    -group {rx_clock rx_word_clock}

set_clock_uncertainty 10 [all_clocks]
set_clock_transition  20 [all_clocks]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Receive word crossing
# ----------------------------------------------------------------------------
# raw is loaded only on the rck2 edge where the word clock falls, two rck2
# cycles ahead of the word clock's rising edge, and again two cycles after
# it. The domain's reset is also released two rck2 edges ahead of the first
# word edge.

set_multicycle_path -setup 2 -start -from [get_clocks rx_clock] -to [get_clocks rx_word_clock]
set_multicycle_path -hold  3 -start -from [get_clocks rx_clock] -to [get_clocks rx_word_clock]

# ----------------------------------------------------------------------------
# Transmit words
# ----------------------------------------------------------------------------
# The transmit word registers run on tck2 with an enable on every fourth
# edge, the one where the word clock rises. The core's word, launched on
# that rising edge, is taken on the next one.

set word_registers [get_cells {transmit.stored* transmit.fresh* transmit.source*}]
set_multicycle_path -setup 4 -from $word_registers -to $word_registers
set_multicycle_path -hold  3 -from $word_registers -to $word_registers
set_multicycle_path -setup 4 -from [get_clocks tx_word_clock] -to [get_clocks tx_clock]
set_multicycle_path -hold  3 -from [get_clocks tx_word_clock] -to [get_clocks tx_clock]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# The seed is tied at the top and the reset is released through synchronisers.
set_false_path -from [get_ports {seed[*] config_reset_n}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2.0 [all_outputs]

source $::env(GEMTWIN_FLOW)/lane/ports.tcl
