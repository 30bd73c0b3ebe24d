# Global routing for thetasf_sar (FASTROUTE_TCL): each routing layer's capacity reduced by
# 30 % (the platform reduces it by 5 %), for a detailed route with room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
