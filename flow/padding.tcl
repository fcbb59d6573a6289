# npc.2 fails where conb_1 abuts some cells, so the tie cell gets a site on each side
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
