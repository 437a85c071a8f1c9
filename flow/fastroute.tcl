# Global routing on Metal2 to Metal5 with 60% of each layer's capacity held back (the platform
# holds back 5%). The guides then spread over all four layers and the detailed router needs
# fewer passes: on the earlier logic it finished in 5 min at 0.7, 6 min at 0.5 and 11 min at
# 0.3, and at 0.8 the global route overflowed. With the one-hot decoder's smaller core, 0.7
# overflowed by two edges (design notes, Logic flow).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.6
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
