# ----------------------------------------------------------------------------
# ports.tcl : port budgets of the lane, read again after the tree
# ----------------------------------------------------------------------------
# A fifth of each period is left to the logic on the other side of a port,
# counted from the mean clock arrival at the lane's registers once the tree
# is built (at_mean_arrival adds a reference pin), because the logic outside
# is clocked by the same forwarded clock at about the same time.

source /opt/signoff/sdc.tcl

set bit_period    500.0
set word_period   2000.0
set config_period 10000.0

set bit_ports_in  [get_ports {rxd[*]}]
set bit_ports_out [get_ports {d[*] launch[*]}]
set rx_ports_out  [get_ports {sela selb therm[*] load}]
set config_in     [get_ports {window_end code_control[*] code_select bus_select tx_pattern[*]
                               start command[*]}]
set config_out    [get_ports {present settled busy done result[*] view[*] read_word[*]
                               trim[*] dcc[*] txphase[*] txdist[*] txwen peak[*] cal mid
                               step[*] fastgain[*] fasttime[*] slowgain[*] slowtime[*] tap[*]
                               skewrise[*] skewfall[*] dacsign dacfull[*] dacpart[*] daclsb[*]}]

set tx_outside      [at_mean_arrival tx_clock]
set rx_outside      [at_mean_arrival rx_clock]
set tx_word_outside [at_mean_arrival tx_word_clock]
set rx_word_outside [at_mean_arrival rx_word_clock]
set config_outside  [at_mean_arrival config_clock]

set_input_delay  [expr 0.2 * $bit_period]    {*}$rx_outside      $bit_ports_in
set_output_delay [expr 0.2 * $bit_period]    {*}$tx_outside      $bit_ports_out
set_output_delay [expr 0.2 * $bit_period]    {*}$rx_outside      $rx_ports_out
set_input_delay  [expr 0.2 * $word_period]   {*}$tx_word_outside [get_ports {tx_data[*]}]
set_output_delay [expr 0.2 * $word_period]   {*}$rx_word_outside [get_ports {rx_data[*]}]
set_input_delay  [expr 0.2 * $config_period] {*}$config_outside  $config_in
set_output_delay [expr 0.2 * $config_period] {*}$config_outside  $config_out
