# ----------------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity
# ----------------------------------------------------------------------------
# Hold back 30 % of each layer's capacity, not the platform's 5 %: the global routes spread out and detailed
# routing converges sooner.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
