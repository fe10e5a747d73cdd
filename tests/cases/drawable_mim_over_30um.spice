.subckt drawable_mim_over_30um top vss
xsmall top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF
xbig top vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, over the kit's side
.ends
