.subckt cml_div2 vdd vss in_p in_n out_p out_n ibn

* clock bias
xmref ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the clock current at rest
xcref ibn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters clock ripple

* ac coupling, the input common mode may sit at vdd
xcin_p in_p clock_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.73 of the input swing reaches the gate
xcin_n in_n clock_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrin_p clock_p ibn vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 20 k, corner near 60 MHz
xrin_n clock_n ibn vss sky130_fd_pr__res_high_po w=0.35 l=18
cwclock_p clock_p vss 2f $ wire estimate
cwclock_n clock_n vss 2f $ wire estimate

* the clock pairs have no tail source, to leave headroom at 1.71 V, so their
* current grows with the clock swing (2.8 mA from the tank at 0.4 V)

* master latch
xclock_master_t track_master clock_p vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 1.2 mA peak per latch
xclock_master_h hold_master clock_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xinput_master_p master_n out_n track_master vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ latch gain above 1 at 15 uA
xinput_master_n master_p out_p track_master vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xlatch_master_p master_n master_p hold_master vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ same as track pair
xlatch_master_n master_p master_n hold_master vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xload_master_p vdd master_p vss sky130_fd_pr__res_high_po w=1.41 l=1.145 $ 540 ohm, keeps the latch gain at hot ff with low res
xload_master_n vdd master_n vss sky130_fd_pr__res_high_po w=1.41 l=1.145
* unequal wire estimates keep a noiseless simulation off the balanced state
cwmaster_p master_p vss 4f $ wire estimate
cwmaster_n master_n vss 5f $ wire estimate

* slave latch
xclock_slave_t track_slave clock_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 1.2 mA peak per latch
xclock_slave_h hold_slave clock_p vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xinput_slave_p out_n master_p track_slave vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ latch gain above 1 at 15 uA
xinput_slave_n out_p master_n track_slave vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xlatch_slave_p out_n out_p hold_slave vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ same as track pair
xlatch_slave_n out_p out_n hold_slave vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xload_slave_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=1.145 $ same as master
xload_slave_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=1.145
cwout_p out_p vss 10f $ wire estimate
cwout_n out_n vss 11f $ wire estimate

.ends
