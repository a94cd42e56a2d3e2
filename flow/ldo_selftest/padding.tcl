# Tie cell padding

# pad conb_1 by one site each side
# A tie cell right beside some cells breaks npc.2 in the GDS, so this is
# sourced before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
