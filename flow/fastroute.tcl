# Global routing's layers and capacities (the flow's FASTROUTE_TCL): the kit's, with less of M2 offered.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
# M2 keeps 20 % of its tracks for the global route: the detailed router then leaves M2 near the cells' pins
# freer, its first pass leaves 473 violations rather than 743, and its later passes are shorter
# ("The logic's OpenROAD flow", second round). 0.6, 0.7 and 0.9 left more after the second pass.
set_global_routing_layer_adjustment M2 0.8
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
