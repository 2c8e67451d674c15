# ------------------------------------------------------------------------------
# fastroute.tcl  global routing layers and their adjustment
# ------------------------------------------------------------------------------
# An adjustment of 0.3 leaves the detailed router room on every layer, where the
# platform's 0.05 left it repairing congestion.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
