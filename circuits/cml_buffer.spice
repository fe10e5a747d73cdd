.subckt cml_buffer vdd vss in_p in_n out_p out_n ibn

* pair bias
xmref ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the pair current at rest
xcref ibn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters ripple

* ac coupling, the tank common mode sits at vdd
xcin_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.7 of the tank swing at the gate
xcin_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrin_p gate_p ibn vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 20 k
xrin_n gate_n ibn vss sky130_fd_pr__res_high_po w=0.35 l=18
cwgate_p gate_p vss 2f $ wire estimate
cwgate_n gate_n vss 2f $ wire estimate

* pseudo-differential pair with no tail, so its current follows the tank swing
xinput_p out_n gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 4 mA at 0.4 V tank swing
xinput_n out_p gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=1.33 $ 150 ohm, 100 fF pole near 8 GHz
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=1.33
cwout_p out_p vss 10f $ wire estimate
cwout_n out_n vss 10f $ wire estimate

.ends
