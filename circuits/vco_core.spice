.subckt vco_core vdd vss tank_p tank_n vctrl band0 band1 band2 band3 band4 en ibn_vco ibn_amp vvar vdet

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled pair
xpair_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8 $ start-up margin of 1.5 in band 31 at ss and 125 C
xpair_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=18 ad=7.83 as=8.7 pd=59.22 ps=65.8
ctail tail vss 10f $ wire estimate

* main tail, 60 times the 20 uA reference
xbias_main ibn_vco ibn_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_main tail ibn_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.2 mA, below the least need of band 0 at ff cold
xoff_main ibn_vco enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactors
* The gates of two groups are biased either side of vvar, near 1.5 V and 0.69 V, so that the
* tuning curve has a shallow valley at mid-range instead of a peak. A single group at vvar
* tunes a band by only 0.6 V worth of its mid-range gain and moves 25 % over the corners.
xcc_hi_p tank_p gate_hi_p sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ 5.6 times the group maximum
xvar_hi_p gate_hi_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=48 $ narrow fingers for q
xrg_hi_p var_hi gate_hi_p vss sky130_fd_pr__res_high_po w=0.35 l=5.8 $ 6 k
cgate_hi_p gate_hi_p vss 5f $ wire estimate
xcc_hi_n tank_n gate_hi_n sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xvar_hi_n gate_hi_n vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=48
xrg_hi_n var_hi gate_hi_n vss sky130_fd_pr__res_high_po w=0.35 l=5.8
cgate_hi_n gate_hi_n vss 5f $ wire estimate
xcc_lo_p tank_p gate_lo_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 5.5 times the group maximum
xvar_lo_p gate_lo_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=73
xrg_lo_p var_lo gate_lo_p vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ 6 k with the tap
cgate_lo_p gate_lo_p vss 5f $ wire estimate
xcc_lo_n tank_n gate_lo_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xvar_lo_n gate_lo_n vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=73
xrg_lo_n var_lo gate_lo_n vss sky130_fd_pr__res_high_po w=0.35 l=2.2
cgate_lo_n gate_lo_n vss 5f $ wire estimate

* varactor gate bias, 1.25 and 0.578 of vvar
* vvar drives only the amplifier input here. Any divider current drawn from it would load the
* 12 kHz filter in bias down to a few kohm and let vdd through to the gates. The output is a
* pmos follower fed from vdd by a current source, because a common-source output would pass
* supply ripple straight to the gates.
xvb_tail vb_tail ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xvb_in1 vb_mir vvar vb_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvb_in2 vb_gate var_fb vb_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvb_ld1 vb_mir vb_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvb_ld2 vb_gate vb_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvb_cc vb_gate vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.3 m=2 $ 2.2 pF, crossover near 8 MHz
xvb_rf pbias_vb pbias_var vss sky130_fd_pr__res_high_po w=0.35 l=384 $ 400 k
xvb_cf pbias_var vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=3 $ 4 pF, keeps the mirror noise off the gates above 100 kHz
xmir_vb pbias_vb ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own diode, so the bypassed 4 pF does not hold back the amplitude loop's bias
xdiode_vb pbias_vb pbias_vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvb_source var_hi pbias_var vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 150 uA
xvb_follow vss vb_gate var_hi var_hi sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xra_var var_hi var_fb vss sky130_fd_pr__res_high_po w=1.41 l=12.18 $ 15 k in all, 100 uA
xrb_var var_fb var_lo vss sky130_fd_pr__res_high_po w=1.41 l=21.6
xrc_var var_lo vss vss sky130_fd_pr__res_high_po w=1.41 l=29.43
xcv_hi var_hi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.3 $ 1 pF
xcv_lo var_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.3 $ 1 pF, ac ground at the tank frequency only
cvb_gate vb_gate vss 5f $ wire estimate

* follower source bypass for 2 to 4 us after en rises
* The source's 1.6 us filter starts from off, so the follower would bring the gate levels up
* only after the band search has started.
xrtimer en en_slow vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 0.8 Mohm
xctimer en_slow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 4.5 us, outlasts the amplifier at ff
xlate_p late_n en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_n late_n en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_pa fast_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_pb fast_n late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_na fast_n en fastb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_nb fastb_s late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypass_pb pbias_vb fast_n pbias_var vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt to pass 1 V at ss and -40 C, narrow since a wide switch here let newton overflow the varactor model
cw_timer en_slow vss 5f $ wire estimate

* capacitor bank, 40 fF units, switch q near 60 at 3.2 GHz
* An open switch is held near vdet, not vdd, so that the tank swing on its drain stays inside the
* 1.98 V rating. The pull-ups are lvt with their well on their source, so that 1 V of gate drive
* opens a bit within the band search's wait at ss and -40 C.
xcb0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xsw0_p bank0_p band0 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu0_p bank0_p band0 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one a unit
xcb0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xsw0_n bank0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu0_n bank0_n band0 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=2
xsw1_p bank1_p band1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=2 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu1_p bank1_p band1 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=2
xsw1_n bank1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=2 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu1_n bank1_n band1 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=4
xsw2_p bank2_p band2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu2_p bank2_p band2 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=4
xsw2_n bank2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu2_n bank2_n band2 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=8
xsw3_p bank3_p band3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu3_p bank3_p band3 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=8
xsw3_n bank3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu3_n bank3_n band3 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb4_p tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=16
xsw4_p bank4_p band4 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=16 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu4_p bank4_p band4 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb4_n tank_n bank4_n sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=16
xsw4_n bank4_n band4 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 m=16 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpu4_n bank4_n band4 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank pull-up reservoir
* An opening bit takes its charge from here, so vdet, which also sets the detector's bias and the
* set point, sees only a current limited by the resistor. Straight from vdet, bit 4 left vdet
* ringing for some 300 ns. With 1 kohm the dip still reaches vdet, and with 5 kohm the open nodes
* lag the search's wait.
xrbank vdet vbank vss sky130_fd_pr__res_high_po w=1.41 l=7.47 $ 2 k, 20 ns with the reservoir
xcbank vbank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 $ 10 pF, dips 0.2 V when bit 4 opens
cw_bank vbank vss 20f $ wire estimate

* fixed capacitance
xcf_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35 $ puts 3.2 GHz between codes 15 and 16 at tt
xcf_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35
ctank_p tank_p vss 30f $ wire estimate
ctank_n tank_n vss 30f $ wire estimate

* negative peak detector, ac coupled, sources biased from vdet
* The diode current is returned by sinks at the sources, so no dc current flows in the
* detector and replica resistors and the set point is a fixed fraction of vdet.
xcd_p det_p tank_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ bottom plate on the tank, so wiring at det moves the set point little
xrd_p det_p vdet vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 k
xdet_p hold hold det_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdet_p det_p vss 5f $ wire estimate
xsink_p det_p ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the release current
xcd_n det_n tank_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrd_n det_n vdet vss sky130_fd_pr__res_high_po w=0.35 l=24
xdet_n hold hold det_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdet_n det_n vss 5f $ wire estimate
xsink_n det_n ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, hold pole near 60 MHz
xpull_hold hold pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA release
xreset_hold hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low hold keeps the auxiliary tail off until the release current lifts it
chold hold vss 5f $ wire estimate

* replica diode on a divider tap of vdet
* The replica's width sets the current density against the detector's pulses. At 1.5 um the
* swing moves by under 1 % from -40 to 125 C at tt; a narrower replica makes it fall when hot.
xpull_rep replica pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, as the detector
xrep replica replica tap vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsink_rep tap ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the replica current
xra vdet tap vss sky130_fd_pr__res_high_po w=0.35 l=39.52 $ 0.393 of vdet across ra sets 1.6 V peak to peak
xrb tap vss vss sky130_fd_pr__res_high_po w=0.35 l=61.46 $ 25 k seen from the tap
crep replica vss 3f $ wire estimate

* amplifier bias, 2.5 uA units
xbias_amp ibn_amp ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_amp ibn_amp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmir_pb pbias ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_pb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA units

* amplifier first stage, hold against replica
xota_tail ota_s ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA
xota_a ota_m replica ota_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota_b amp_out hold ota_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_a ota_m ota_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_b amp_out ota_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcomp vdd amp_out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF dominant pole, well below the hold and envelope poles
xoff_amp_out amp_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
camp_out amp_out vss 5f $ wire estimate

* amplifier second stage, auxiliary tail mirrored 40 times
xlimit drive_s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 m=250 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 uA, caps the auxiliary tail at 10 mA
xdrive aux_gate amp_out drive_s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 $ wide for headroom at ss
xaux_diode aux_gate aux_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_aux tail aux_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=160 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 times the diode
xoff_aux aux_gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
caux_gate aux_gate vss 5f $ wire estimate
.ends vco_core
