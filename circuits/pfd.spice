.subckt pfd vdd vss ref fb up upb dn dnb

* phase flip-flops
xff_up ref vdd reset_n vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xff_dn fb vdd reset_n vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1
cw_qup q_up vss 3f $ wire estimate
cw_qdn q_dn vss 3f $ wire estimate

* Two buffers stretch the reset path to about 210 ps, to avoid the dead zone.
xboth q_up q_dn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
xdly1 both_n vss vss vdd vdd dly_1 sky130_fd_sc_hd__buf_1
xdly2 dly_1 vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_1
cw_reset reset_n vss 5f $ wire estimate
cw_upa up_a vss 2f $ wire estimate
cw_dna dn_a vss 2f $ wire estimate
cw_upba upb_a vss 2f $ wire estimate
cw_dnba dnb_a vss 2f $ wire estimate

* The pump turns skew between a line and its complement into net charge, so both paths
* carry equal wire loads and the pass-gate length sets the balance.
* up outputs
xup_a q_up vss vss vdd vdd up_a sky130_fd_sc_hd__inv_1
xup_b up_a vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xup_tgn q_up vdd upb_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the skew to one inverter
xup_tgp q_up vss upb_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on
xup_c upb_a vss vss vdd vdd upb sky130_fd_sc_hd__inv_2

* down outputs
xdn_a q_dn vss vss vdd vdd dn_a sky130_fd_sc_hd__inv_1
xdn_b dn_a vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xdn_tgn q_dn vdd dnb_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the skew to one inverter
xdn_tgp q_dn vss dnb_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on
xdn_c dnb_a vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

.ends pfd
