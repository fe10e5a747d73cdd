.subckt bias vdd vss en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet

* enable
xinv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xoff_n vgn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ core off
xoff_p vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ core off
xoff_x start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start-up off
xoff_g pass_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pump reference off

* beta multiplier
xmn1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
xmn2 vgp vgn degen vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four times the diode
xrs degen vss vss sky130_fd_pr__res_high_po w=1 l=18 $ sets 20 uA
xmp1 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA units, lvt for headroom
xmp2 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
cw_vgn vgn vss 5f $ wire estimate
cw_vgp vgp vss 10f $ wire estimate
xcp vgp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ gate follows supply steps

* start-up
xst_pu start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xst_sense start vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once running
xst_kick vgp start vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from vgp into vgn

* reference currents
xo_vco ibn_vco vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
xo_amp ibn_amp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
xo_div1 ibn_div1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA
xo_div2 ibn_div2 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA
xo_conv ibn_conv vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
xo_buf ibn_buf vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA

* pump reference, a voltage over res_high_po
* divider tap at 4/9 of vdd
xrref1 vdd ref_1 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 12 uA divider
xrref2 ref_1 ref_2 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrref3 ref_2 ref_3 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrref4 ref_3 ref_4 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrref5 ref_4 ref_tap vss sky130_fd_pr__res_high_po w=0.5 l=30
xrref6 ref_tap ref_6 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrref7 ref_6 ref_7 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrref8 ref_7 ref_8 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrref9 ref_8 vss vss sky130_fd_pr__res_high_po w=0.5 l=30
xcref ref_tap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF, about 1 MHz
xota_bias ota_bias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xota_diode ota_bias ota_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive for the tail
xota_tail ota_tail ota_bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
xota_in1 ota_mir ref_tap ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, low offset
xota_in2 pass_gate sense ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_ld1 ota_mir ota_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA load
xota_ld2 pass_gate ota_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass ibp_cp pass_gate sense vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vgs keeps the amplifier saturated
xrcp1 sense cp_1 vss sky130_fd_pr__res_high_po w=1 l=29.6 $ same unit as the filter resistor
xrcp2 cp_1 cp_2 vss sky130_fd_pr__res_high_po w=1 l=29.6
xrcp3 cp_2 cp_3 vss sky130_fd_pr__res_high_po w=1 l=29.6
xrcp4 cp_3 cp_4 vss sky130_fd_pr__res_high_po w=1 l=29.6
xrcp5 cp_4 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
xcc pass_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF compensation
cw_sense sense vss 5f $ wire estimate

* A fifth of the pump reference is a copy of the beta multiplier current. That current times
* R rises at slow and hot and falls at fast and cold, which cancels the supply term of the
* divider in Icp R2.
xtrim ibp_cp vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.3 uA

* vmid, 5 kohm source
xrmid1 vdd vmid vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 90 uA divider
xrmid2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=29.6
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 $ 9 pF reservoir for the hold switch

* vvar, filtered to 12 kHz
xrvar1 vdd var_1 vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 13 kohm source for the bypass
xrvar2 var_1 var_tap vss sky130_fd_pr__res_high_po w=1 l=29.6
xrvar3 var_tap var_3 vss sky130_fd_pr__res_high_po w=1 l=29.6
xrvar4 var_3 var_4 vss sky130_fd_pr__res_high_po w=1 l=29.6
xrvar5 var_4 var_5 vss sky130_fd_pr__res_high_po w=1 l=29.6
xrvar6 var_5 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
xrvarf1 var_tap varf_1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrvarf2 varf_1 varf_2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrvarf3 varf_2 varf_3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrvarf4 varf_3 vvar vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 1.2 Mohm in all
xcvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 $ 11 pF, 12 kHz

* The filter settles in about 60 us, far too slowly for bring-up, so it is bypassed for
* 1.3 to 2.5 us after en rises and vvar then follows the low-impedance divider.
xrtimer en en_slow vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 0.8 Mohm
xctimer en_slow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3 us time constant
xtimer_inv en_slow vss vss vdd vdd en_late_n sky130_fd_sc_hd__inv_1
xtimer_nand en en_late_n vss vss vdd vdd fast_n sky130_fd_sc_hd__nand2_1
xtimer_buf fast_n vss vss vdd vdd fast sky130_fd_sc_hd__inv_1
xfast_n var_tap fast vvar vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small charge injection
xfast_p var_tap fast_n vvar vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vdet at 5/9 of vdd
xrdet1 vdd det_1 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 10 uA divider
xrdet2 det_1 det_2 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrdet3 det_2 det_3 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrdet4 det_3 vdet vss sky130_fd_pr__res_high_po w=0.5 l=30
xrdet5 vdet det_5 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrdet6 det_5 det_6 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrdet7 det_6 det_7 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrdet8 det_7 det_8 vss sky130_fd_pr__res_high_po w=0.5 l=30
xrdet9 det_8 vss vss sky130_fd_pr__res_high_po w=0.5 l=30
xcdet vdet vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.5 pF, 0.6 MHz

.ends bias
