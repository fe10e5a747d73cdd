.subckt vco_core vdd vss tank_p tank_n vctrl band0 band1 band2 band3 band4 en ibn_vco ibn_amp vvar vdet

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled pair
xpair_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=36 ad=7.83 as=8.265 pd=64.44 ps=68.02 $ start-up margin of 1.5 in band 31 at ss and 125 C, 1.5 um fingers so that each drain strip's exit carries its current at 125 C
xpair_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=36 ad=7.83 as=8.265 pd=64.44 ps=68.02
xpair_dummy tail vss tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the drawn pair's end fingers, held off, so that its outer fingers see the same neighbours as the inner ones

* main tail, 60 times the 20 uA reference
xbias_main ibn_vco ibn_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_main tail ibn_vco vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3 $ 1.2 mA, below the least need of band 0 at ff cold
xoff_main ibn_vco enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactors
* The gates of two groups are biased either side of vvar, near 1.5 V and 0.69 V, so that the
* tuning curve has a shallow valley at mid-range instead of a peak. A single group at vvar
* tunes a band by only 0.6 V worth of its mid-range gain and moves 25 % over the corners.
xcc_hi_p tank_p gate_hi_p sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ 5.6 times the group maximum
xvar_hi_p gate_hi_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=48 $ narrow fingers for q, four rows of twelve
xrg_hi_p var_hi rg_hi_p vss sky130_fd_pr__res_high_po_0p35 l=2.9 $ 6 k in two segments
xrg_hi_pb rg_hi_p gate_hi_p vss sky130_fd_pr__res_high_po_0p35 l=2.9
xcc_hi_n tank_n gate_hi_n sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xvar_hi_n gate_hi_n vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=48
xrg_hi_n var_hi rg_hi_n vss sky130_fd_pr__res_high_po_0p35 l=2.9
xrg_hi_nb rg_hi_n gate_hi_n vss sky130_fd_pr__res_high_po_0p35 l=2.9
xcc_lo_p tank_p gate_lo_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 5.5 times the group maximum
xvar_lo_p gate_lo_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=72 $ six rows of twelve
xrg_lo_p var_lo rg_lo_p vss sky130_fd_pr__res_high_po_0p35 l=1.1 $ 6 k with the tap
xrg_lo_pb rg_lo_p gate_lo_p vss sky130_fd_pr__res_high_po_0p35 l=1.1
xcc_lo_n tank_n gate_lo_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xvar_lo_n gate_lo_n vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=72
xrg_lo_n var_lo rg_lo_n vss sky130_fd_pr__res_high_po_0p35 l=1.1
xrg_lo_nb rg_lo_n gate_lo_n vss sky130_fd_pr__res_high_po_0p35 l=1.1

* varactor gate bias, 1.25 and 0.578 of vvar
* vvar drives only the amplifier input here. Any divider current drawn from it would load the
* 12 kHz filter in bias down to a few kohm and let vdd through to the gates. The output is a
* pmos follower fed from vdd by a current source, because a common-source output would pass
* supply ripple straight to the gates.
xvb_tail vb_tail ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 10 uA
xvb_in1 vb_mir vvar vb_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvb_in2 vb_gate var_fb vb_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvb_ld1 vb_mir vb_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvb_ld2 vb_gate vb_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvb_cc vb_gate vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.3 m=2 $ 2.2 pF, crossover near 8 MHz
xvb_rf pbias_vb vb_rf1 vss sky130_fd_pr__res_high_po_0p35 l=48 $ 400 k in eight segments
xvb_rf1 vb_rf1 vb_rf2 vss sky130_fd_pr__res_high_po_0p35 l=48
xvb_rf2 vb_rf2 vb_rf3 vss sky130_fd_pr__res_high_po_0p35 l=48
xvb_rf3 vb_rf3 vb_rf4 vss sky130_fd_pr__res_high_po_0p35 l=48
xvb_rf4 vb_rf4 vb_rf5 vss sky130_fd_pr__res_high_po_0p35 l=48
xvb_rf5 vb_rf5 vb_rf6 vss sky130_fd_pr__res_high_po_0p35 l=48
xvb_rf6 vb_rf6 vb_rf7 vss sky130_fd_pr__res_high_po_0p35 l=48
xvb_rf7 vb_rf7 pbias_var vss sky130_fd_pr__res_high_po_0p35 l=48
xvb_cf pbias_var vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=3 $ 4 pF, keeps the mirror noise off the gates above 100 kHz
xmir_vb pbias_vb ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ own diode, so the bypassed 4 pF does not hold back the amplitude loop's bias
xdiode_vb pbias_vb pbias_vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xvb_source var_hi pbias_var vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ 150 uA
xvb_follow vss vb_gate var_hi var_hi sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xra_var var_hi ra_var vss sky130_fd_pr__res_high_po_1p41 l=6.09 $ 15 k in all, 100 uA
xra_varb ra_var var_fb vss sky130_fd_pr__res_high_po_1p41 l=6.09
xrb_var var_fb rb_var vss sky130_fd_pr__res_high_po_1p41 l=10.8
xrb_varb rb_var var_lo vss sky130_fd_pr__res_high_po_1p41 l=10.8
xrc_var var_lo rc_var vss sky130_fd_pr__res_high_po_1p41 l=14.715
xrc_varb rc_var vss vss sky130_fd_pr__res_high_po_1p41 l=14.715
xcv_hi var_hi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.3 $ 1 pF
xcv_lo var_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.3 $ 1 pF, ac ground at the tank frequency only

* follower source bypass for 2 to 4 us after en rises
* The source's 1.6 us filter starts from off, so the follower would bring the gate levels up
* only after the band search has started.
xrtimer en timer1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 0.8 Mohm in sixteen segments
xrtimer1 timer1 timer2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer2 timer2 timer3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer3 timer3 timer4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer4 timer4 timer5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer5 timer5 timer6 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer6 timer6 timer7 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer7 timer7 timer8 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer8 timer8 timer9 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer9 timer9 timer10 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer10 timer10 timer11 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer11 timer11 timer12 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer12 timer12 timer13 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer13 timer13 timer14 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer14 timer14 timer15 vss sky130_fd_pr__res_high_po_0p35 l=50
xrtimer15 timer15 en_slow vss sky130_fd_pr__res_high_po_0p35 l=50
xctimer en_slow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 4.5 us, outlasts the amplifier at ff
xlate_p late_n en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_n late_n en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_pa fast_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_pb fast_n late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_na fast_n en fastb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfastb_nb fastb_s late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypass_pb pbias_vb fast_n pbias_var vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt to pass 1 V at ss and -40 C, narrow since a wide switch here let newton overflow the varactor model

* capacitor bank, 40 fF units, switch q near 60 at 3.2 GHz
* The switches have 6.67 um fingers: in the kit's 7 um bin a switch that carries no current gives
* channel noise that is not finite at ff and -40 C.
* An open switch is held near vdet, not vdd, so that the tank swing on its drain stays inside the
* 1.98 V rating. The pull-ups are lvt with their well on their source, so that 1 V of gate drive
* opens a bit within the band search's wait at ss and -40 C.
xcb0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xsw0_p bank0_p band0 vss vss sky130_fd_pr__nfet_01v8 w=40.02 l=0.15 nf=6 ad=5.8029 as=7.7372 pd=41.76 ps=55.68
xpu0_p bank0_p band0 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit
xcb0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xsw0_n bank0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=40.02 l=0.15 nf=6 ad=5.8029 as=7.7372 pd=41.76 ps=55.68
xpu0_n bank0_n band0 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=2
xsw1_p bank1_p band1 vss vss sky130_fd_pr__nfet_01v8 w=80.04 l=0.15 nf=12 ad=11.6058 as=13.5401 pd=83.52 ps=97.44
xpu1_p bank1_p band1 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=2
xsw1_n bank1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=80.04 l=0.15 nf=12 ad=11.6058 as=13.5401 pd=83.52 ps=97.44
xpu1_n bank1_n band1 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=4
xsw2_p bank2_p band2 vss vss sky130_fd_pr__nfet_01v8 w=160.08 l=0.15 nf=24 ad=23.2116 as=25.1459 pd=167.04 ps=180.96
xpu2_p bank2_p band2 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcb2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=4
xsw2_n bank2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=160.08 l=0.15 nf=24 ad=23.2116 as=25.1459 pd=167.04 ps=180.96
xpu2_n bank2_n band2 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcb3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=8
xsw3_p bank3_p band3 vss vss sky130_fd_pr__nfet_01v8 w=320.16 l=0.15 nf=48 ad=46.4232 as=48.3575 pd=334.08 ps=348
xpu3_p bank3_p band3 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcb3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=8
xsw3_n bank3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=320.16 l=0.15 nf=48 ad=46.4232 as=48.3575 pd=334.08 ps=348
xpu3_n bank3_n band3 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcb4_p tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=16
xsw4_p bank4_p band4 vss vss sky130_fd_pr__nfet_01v8 w=640.32 l=0.15 nf=96 ad=92.8464 as=94.7807 pd=668.16 ps=682.08
xpu4_p bank4_p band4 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
xcb4_n tank_n bank4_n sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=16
xsw4_n bank4_n band4 vss vss sky130_fd_pr__nfet_01v8 w=640.32 l=0.15 nf=96 ad=92.8464 as=94.7807 pd=668.16 ps=682.08
xpu4_n bank4_n band4 vbank vbank sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02

* bank pull-up reservoir
* An opening bit takes its charge from here, so vdet, which also sets the detector's bias and the
* set point, sees only a current limited by the resistor. Straight from vdet, bit 4 left vdet
* ringing for some 300 ns. With 1 kohm the dip still reaches vdet, and with 5 kohm the open nodes
* lag the search's wait.
xrbank vdet rbank vss sky130_fd_pr__res_high_po_1p41 l=3.735 $ 2 k, 20 ns with the reservoir
xrbankb rbank vbank vss sky130_fd_pr__res_high_po_1p41 l=3.735
xcbank vbank vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 $ 10 pF, dips 0.2 V when bit 4 opens

* fixed capacitance
xcf_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 $ cut for the tank sheets' wiring, the branches' inductance and the pair's narrow fingers, so that 3.2 GHz stays near the middle of the codes at tt
xcf_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2

* negative peak detector, ac coupled, sources biased from vdet
* The diode current is returned by sinks at the sources, so no dc current flows in the
* detector and replica resistors and the set point is a fixed fraction of vdet.
xcd_p det_p tank_p sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ bottom plate on the tank, and large against the 31 fF of wiring at det
xrd_p det_p rd_p vss sky130_fd_pr__res_high_po_0p35 l=12 $ 25 k in two segments
xrd_pb rd_p vdet vss sky130_fd_pr__res_high_po_0p35 l=12
xdet_p hold hold det_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_p det_p ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the release current
xcd_n det_n tank_n sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xrd_n det_n rd_n vss sky130_fd_pr__res_high_po_0p35 l=12
xrd_nb rd_n vdet vss sky130_fd_pr__res_high_po_0p35 l=12
xdet_n hold hold det_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_n det_n ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, hold pole near 60 MHz
xpull_hold hold pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 uA release
xreset_hold hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low hold keeps the auxiliary tail off until the release current lifts it

* replica diode on a divider tap of vdet
* The replica's width sets the current density against the detector's pulses. At 1.5 um the
* swing moves by under 1 % from -40 to 125 C at tt; a narrower replica makes it fall when hot.
xpull_rep replica pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 uA, as the detector
xrep replica replica tap vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsink_rep tap ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ takes the replica current
xra vdet ra_mid vss sky130_fd_pr__res_high_po_0p35 l=19.76 $ 0.393 of vdet across ra sets 1.6 V peak to peak
xrab ra_mid tap vss sky130_fd_pr__res_high_po_0p35 l=19.76
xrb tap rb_mid vss sky130_fd_pr__res_high_po_0p35 l=30.73 $ 25 k seen from the tap
xrbb rb_mid vss vss sky130_fd_pr__res_high_po_0p35 l=30.73

* amplifier bias, 2.5 uA units
xbias_amp ibn_amp ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xoff_amp ibn_amp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmir_pb pbias ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xdiode_pb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 1 uA units

* amplifier first stage, hold against replica
xota_tail ota_s ibn_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 20 uA
xota_a ota_m replica ota_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota_b amp_out hold ota_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_a ota_m ota_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_b amp_out ota_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcomp vdd amp_out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF dominant pole, well below the hold and envelope poles
xoff_amp_out amp_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier second stage, auxiliary tail mirrored 40 times
xlimit drive_s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1 $ 250 uA, caps the auxiliary tail at 10 mA
xdrive aux_gate amp_out drive_s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide for headroom at ss
xaux_diode aux_gate aux_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtail_aux tail aux_gate vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ 40 times the diode
xoff_aux aux_gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco_core
