# conb_1 placed against some cells breaks npc.2, so the tie cell keeps one site free on
# either side. The padding lives only in the session, so every step that legalises sets it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
