.subckt cml_to_cmos vdd vss en in_p in_n out ibn

* enable
xinv en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1

* tail mirror, 1:20
xmref ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um a finger
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 0.37 mA, 0.25 V at ss

* gate bias at 0.67 vdd
xbias_on bias_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 0.16 kohm, gate_bias 2.4 mV low
xrtop bias_top gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=26 $ 20 uA
xrbottom gate_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=54
xcbias gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ quiet bias node
cw_bias_top bias_top vss 2f $ wire estimate

* ac coupling, the cml common mode sits near vdd
xcin_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 150 MHz corner with 20 k
xcin_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrin_p gate_p gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 20 k
xrin_n gate_n gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=18
cwgate_p gate_p vss 2f $ wire estimate
cwgate_n gate_n vss 2f $ wire estimate

* comparator
xinput_p mirror gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low vt for headroom
xinput_n swing gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low vt for headroom
xload_o swing mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwswing swing vss 2f $ wire estimate

* With en low the divider is off and cuts off the pair, which leaves the tail without current even
* while ibn is on. swing is held low, because a high clock would leave the precharged nodes of
* tspc_div8 floating while it is held in reset.
xoff_mirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_swing swing en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail-to-rail drive
xinv1 swing vss vss vdd vdd sharp sky130_fd_sc_hd__inv_1
xinv2 sharp vss vss vdd vdd out sky130_fd_sc_hd__inv_2
cwout out vss 10f $ wire estimate

.ends
