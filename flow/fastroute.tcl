# Global routing resources
# Take more of Metal2 and Metal3 out of the global router's supply than of Metal4 and Metal5. Left
# at one setting, it put 90 % of the wire on Metal2 and Metal3, where the detailed router then met
# the cells' pin access and left thousands of shorts to clear.
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
