# Global routing layers as the platform's script sets them, with met1 given 0.7 of its capacity
# held back (0.2 on the others) so that the global router leaves it to the cells' pin access:
# the detailed router then starts from 1594 violations against 2746 and takes 565 against
# 711 CPU seconds, and routes with none
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
