# ==============================================================================
# fastroute.tcl  global routing layers and capacity
# ==============================================================================
# 30 % of every layer is held back instead of the stock 5 %, so the global
# routes leave the detailed router room on the cells' own track grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
