# Global routing layers: the platform's, with 40 % of each layer's tracks held back (the platform
# holds back 20 %). At 20 % the global routes packed met1 and met2, and the detailed router started
# from 3,125 violations (1,684 met1 shorts) and took 13 minutes to clear them.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.4

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
