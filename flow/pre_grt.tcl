# Before global routing (the flow's PRE_GLOBAL_ROUTE_TCL, in the global-route step only).
#
# Layer capacities for the global router. The platform's setting (its fastroute.tcl, read at
# floorplan) takes 20 % off every layer; the global router then put the long horizontal routes
# on met1 (41 % of its capacity used, met3 5 %), the layer of the cells' pin access and power
# rails, and the detailed router began with 3,115 violations, 1,554 of them met1 shorts. Taking
# 60 % off met1 and 40 % off met2 here sends those routes up to met3 and met4 and leaves met1
# to the pins. Set in this step, not at floorplan, so that routability-driven global placement
# keeps judging congestion by the platform's capacities (with the reduced ones its estimate
# overflowed and it ran 17 routability rounds, not one; docs/flow.md, "The flow's cost").
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

