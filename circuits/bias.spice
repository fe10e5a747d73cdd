.subckt bias vdd vss en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet

* enable
xinv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xoff_n vgn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ core off
xoff_p vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ core off
xoff_x start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start-up off
xoff_g pass_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pump reference off

* beta multiplier, amplifier tails
xmn1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
xmn2 vgp vgn degen vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four times the diode
xrs degen vss vss sky130_fd_pr__res_high_po w=1.41 l=25.83 $ sets 20 uA
xmp1 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA units, lvt for headroom
xmp2 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
cw_vgn vgn vss 5f $ wire estimate
cw_vgp vgp vss 10f $ wire estimate
xcp vgp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ gate follows supply steps

* start-up
xst_pu start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xst_sense start vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once running
xst_kick vgp start vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from vgp into vgn

* bandgap core, ptat loop
xptat_a emitter_a ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA, 0.5 uA units
xptat_b r1_top ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1 vss vss emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ substrate pnp
xr1 r1_top emitter_b vss sky130_fd_pr__res_high_po w=0.35 l=12.8 $ 54 mV at 4 uA
xq2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 $ eight units
xamp_ptat r1_top emitter_a ptat_gate vgn vdd vss bias_ota
cw_emitter_a emitter_a vss 5f $ wire estimate
cw_r1_top r1_top vss 5f $ wire estimate

* ctat loop, vbe over r2
xctat ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at 27 C
xr2a ctat_top ctat_1 vss sky130_fd_pr__res_high_po w=0.35 l=28.95 $ 176 kohm in all
xr2b ctat_1 ctat_2 vss sky130_fd_pr__res_high_po w=0.35 l=28.95
xr2c ctat_2 ctat_3 vss sky130_fd_pr__res_high_po w=0.35 l=28.95
xr2d ctat_3 ctat_4 vss sky130_fd_pr__res_high_po w=0.35 l=28.95
xr2e ctat_4 ctat_5 vss sky130_fd_pr__res_high_po w=0.35 l=28.95
xr2f ctat_5 vss vss sky130_fd_pr__res_high_po w=0.35 l=28.95
xamp_ctat ctat_top emitter_a ctat_gate vgn vdd vss bias_ota
cw_ctat_top ctat_top vss 5f $ wire estimate

* core start-up
xcore_sense core_on ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA once running
xcore_drain core_on vgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.3 uA
xcore_off core_on en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcore_kick emitter_a core_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts emitter_a while the core is off

* Every output is 55 % ptat and 45 % ctat, which holds the current flat over temperature
* against the resistor's own drift. The narrow resistors partly offset the pairing of
* slow devices with high resistance. Output drains sit near the core's, so the copies
* need no cascode.
xo_vco_ptat ibn_vco ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA, 0.5 uA units
xo_vco_ctat ibn_vco ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_amp_ptat ibn_amp ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA, 0.5 uA units
xo_amp_ctat ibn_amp ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_div1_ptat ibn_div1 ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 uA, 0.5 uA units
xo_div1_ctat ibn_div1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_div2_ptat ibn_div2 ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 uA, 0.5 uA units
xo_div2_ctat ibn_div2 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_conv_ptat ibn_conv ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA, 0.5 uA units
xo_conv_ctat ibn_conv ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_buf_ptat ibn_buf ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA, 0.5 uA units
xo_buf_ctat ibn_buf ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core off
xoff_ptat ptat_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_ctat ctat_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The copies leak into the blocks' diodes with the core off and lift them to 0.3 V at ss and
* 125 C, where the wide lvt devices of the dividers and the buffer then draw microamperes, so
* each output is held at vss.
xoff_vco ibn_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_amp ibn_amp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_div1 ibn_div1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_div2 ibn_div2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_conv ibn_conv enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_buf ibn_buf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pump reference, three quarters of the vdet reference over res_high_po
xota_bias ota_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xota_diode ota_bias ota_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive for the tail
xota_tail ota_tail ota_bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
xota_in1 ota_mir det_1 ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, low offset
xota_in2 pass_gate sense ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_ld1 ota_mir ota_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA load
xota_ld2 pass_gate ota_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass ibp_cp pass_gate sense vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vgs keeps the amplifier saturated
xrcp1 sense cp_1 vss sky130_fd_pr__res_high_po w=1.41 l=39.65 $ width of the filter resistor, 37.6 kohm
xrcp2 cp_1 cp_2 vss sky130_fd_pr__res_high_po w=1.41 l=39.65
xrcp3 cp_2 cp_3 vss sky130_fd_pr__res_high_po w=1.41 l=39.65
xrcp4 cp_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=39.65
xcc pass_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF compensation
cw_sense sense vss 5f $ wire estimate

* vmid, 5 kohm source
xmid_on mid_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 40 ohm, vmid 2 mV low
xrmid1 mid_top vmid vss sky130_fd_pr__res_high_po w=1.41 l=42.19 $ 90 uA divider
xrmid2 vmid vss vss sky130_fd_pr__res_high_po w=1.41 l=42.19
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 $ 9 pF reservoir for the hold switch
cw_mid_top mid_top vss 5f $ wire estimate

* vvar, filtered to 12 kHz
xvar_on var_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 80 ohm, vvar 1.6 mV low
xrvar1 var_top var_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.19 $ 13 kohm source for the bypass
xrvar2 var_1 var_tap vss sky130_fd_pr__res_high_po w=1.41 l=42.19
xrvar3 var_tap var_3 vss sky130_fd_pr__res_high_po w=1.41 l=42.19
xrvar4 var_3 var_4 vss sky130_fd_pr__res_high_po w=1.41 l=42.19
xrvar5 var_4 var_5 vss sky130_fd_pr__res_high_po w=1.41 l=42.19
xrvar6 var_5 vss vss sky130_fd_pr__res_high_po w=1.41 l=42.19
xrvarf1 var_tap varf_1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrvarf2 varf_1 varf_2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrvarf3 varf_2 varf_3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrvarf4 varf_3 vvar vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 1.2 Mohm in all
xcvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 $ 11 pF, 12 kHz
cw_var_top var_top vss 5f $ wire estimate

* The filter settles in about 60 us, far too slowly for bring-up, so it is bypassed for
* 1.3 to 2.5 us after en rises and vvar then follows the low-impedance divider.
xrtimer en en_slow vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 0.8 Mohm
xctimer en_slow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3 us time constant
xtimer_inv en_slow vss vss vdd vdd en_late_n sky130_fd_sc_hd__inv_1
xtimer_nand en en_late_n vss vss vdd vdd fast_n sky130_fd_sc_hd__nand2_1
xtimer_buf fast_n vss vss vdd vdd fast sky130_fd_sc_hd__inv_1
xfast_n var_tap fast vvar vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pair, since at ss and -40 C a standard pair barely conducts at 1.1 V
xfast_p var_tap fast_n vvar vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vdet reference, 45 % ptat
xdet_ptat det_ref ptat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet_ctat det_ref ctat_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xrdet1 det_ref det_1 vss sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 100 kohm in all
xrdet2 det_1 det_2 vss sky130_fd_pr__res_high_po w=0.35 l=24.5
xrdet3 det_2 det_3 vss sky130_fd_pr__res_high_po w=0.35 l=24.5
xrdet4 det_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=24.5
cw_det_ref det_ref vss 5f $ wire estimate

* vdet buffer, off with en low
xdb_tail db_tail vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xdb_in1 db_mir vdet db_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for gain
xdb_in2 det_gate det_ref db_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdb_ld1 db_mir db_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb_ld2 det_gate db_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb_out vdet det_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ up to 300 uA at 1.71 V
xdb_bleed vdet vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA
xoff_det det_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcdb det_gate vdet_c sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF miller
xrdb vdet_c vdet vss sky130_fd_pr__res_high_po w=0.35 l=5 $ 5.7 kohm zero
xcdet vdet vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.5 pF
cw_det_gate det_gate vss 5f $ wire estimate

.ends bias

.subckt bias_ota inp inn out tail_gate vdd vss
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, sets the loop speed
xin1 mir inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld2 out mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_mir mir vss 2f $ wire estimate
.ends bias_ota
