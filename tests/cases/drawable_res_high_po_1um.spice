.subckt drawable_res_high_po_1um top bottom vss
xnarrow top middle vss sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 25 kohm
xwide middle bottom vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10 kohm, a width the kit cannot draw
.ends
