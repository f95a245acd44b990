# Global routing layers
# Every pin's via lands on Metal2, so Metal2 keeps the least capacity and long wires go up to Metal3 and
# Metal4. With 0.7 and 0.5 on Metal2 and Metal3 the first two detailed passes left 1,432 and 224 violations,
# with 0.85 and 0.6 they left 1,271 and 99, and the first pass took a quarter less CPU.
set_global_routing_layer_adjustment Metal2 0.85
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
