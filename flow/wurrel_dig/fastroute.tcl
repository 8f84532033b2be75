set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25

# M2 is left mostly to pin access. With a quarter of it taken off, as on the rest, the detailed
# router's first pass left 1,851 violations, most of them line-end rules on M2, against 1,526
# with 0.7 taken off.
set_global_routing_layer_adjustment M2 0.7

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
