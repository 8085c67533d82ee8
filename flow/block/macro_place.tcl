# Fixed placement of the one reg1x2 instance (u_reg) of eslice_block:
# lower-left corner on the placement grid (the flow snaps the core origin
# to 20.16, 22.68; sites 0.48 um, rows 3.78 um), near the middle of the
# 100 um core.
place_macro -macro_name u_reg -location {60.00 56.70} -orientation R0
