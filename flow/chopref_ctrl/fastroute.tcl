# Global routing layers
# Global routing holds back 30% of each layer's tracks, against the platform's 5%, so that the
# detailed router starts from guides with room to spare.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
