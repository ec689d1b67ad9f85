# ----------------------------------------------------------------------------
# fastroute.tcl : lane global routing layers and capacities
# ----------------------------------------------------------------------------
# The stock adjustment (a quarter on every layer) left M2 at 31% use and M4
# and M5 under 6%, and most of the router's first iterations went to M2 end
# of line errors. Less of M2 and more of M4 and M5 is offered instead.

set_global_routing_layer_adjustment M2    0.60
set_global_routing_layer_adjustment M3    0.35
set_global_routing_layer_adjustment M4-M5 0.15

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
