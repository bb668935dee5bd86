set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 carries the pin access, so part of its load goes up to Metal4. Detailed routing then
# starts with about half the Metal2 shorts.
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
