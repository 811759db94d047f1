# Sourced before each stage that legalises placement (PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL,
# PRE_GLOBAL_ROUTE_TCL): the tie cell conb_1 next to some cells breaks the kit's npc.2 rule, so it
# keeps a site free on either side. The padding lives in the session, not in the odb.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
