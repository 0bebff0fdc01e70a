# ============================================================================
# padding.tcl  tie-cell spacing before legalisation
# ============================================================================

# A conb_1 beside some cells breaks npc.2, so it gets one free site on each
# side. The padding lives only in the session, so every stage that
# legalises sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
