.subckt loop_filter vss vctrl vmid hold holdb

* filter
xr2a vctrl r2_mid vss sky130_fd_pr__res_high_po w=1.41 l=42.19 $ pump reference unit
xr2b r2_mid c1_top vss sky130_fd_pr__res_high_po w=1.41 l=42.19 $ 20 kohm in all
xc1 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.2 m=18 $ 32 pF, zero at 250 kHz, damping for 1.6 dB peaking at ff
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.25 pF, the varactor wells add 1.1 to 1.3 pF on vctrl
cw_vctrl vctrl vss 20f $ wire estimate
cw_c1 c1_top vss 10f $ wire estimate

* The switch well is taken from whichever of hold and holdb is high, because no supply
* reaches this cell. It stays at the supply in both states.
xwell_a well holdb hold well sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only well leakage
xwell_b well hold holdb well sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only well leakage

* hold switch
xhold_n vctrl hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt passes vmid, 3.5 kohm
xhold_p vctrl holdb vmid well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for leakage

.ends loop_filter
