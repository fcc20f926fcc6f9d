# ----------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity
# ----------------------------------------------------------------------------

# Global routing counts half of every layer's tracks as taken, where the
# kit's own script counts a quarter. The nets then spread further, and
# detailed routing starts with fewer violations to repair.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.5
set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
