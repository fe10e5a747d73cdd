.subckt lock_detect vdd vss en up dn vctrl slip

* enable
xinv en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1

* pulse width
* The delay is made of the cells of the pfd reset path, so the threshold tracks the reset pulse
* over corners. The flop samples any_n on the delayed edge of the first of up and dn, and a low
* sample means that the wider pulse outlasted the chain.
xany up dn vss vss vdd vdd any_n sky130_fd_sc_hd__nor2_1
xdly1 any_n vss vss vdd vdd dly_1 sky130_fd_sc_hd__buf_1
xdly2 dly_1 vss vss vdd vdd dly_2 sky130_fd_sc_hd__buf_1
xdly3 dly_2 vdd vss vss vdd vdd dly_3 sky130_fd_sc_hd__nand2_1
xdly4 dly_3 vss vss vdd vdd dly_4 sky130_fd_sc_hd__buf_1
xdly5 dly_4 vss vss vdd vdd dly_5 sky130_fd_sc_hd__buf_1
xdly6 dly_5 vss vss vdd vdd dly_6 sky130_fd_sc_hd__buf_1
xdly7 dly_6 vss vss vdd vdd dly_7 sky130_fd_sc_hd__buf_1
xdly8 dly_7 vss vss vdd vdd dly_8 sky130_fd_sc_hd__buf_1
xdly9 dly_8 vss vss vdd vdd dly_9 sky130_fd_sc_hd__buf_1
xdly10 dly_9 vss vss vdd vdd dly_10 sky130_fd_sc_hd__buf_1
xdly11 dly_10 vss vss vdd vdd dly_11 sky130_fd_sc_hd__buf_1
xdly12 dly_11 vss vss vdd vdd dly_12 sky130_fd_sc_hd__buf_1
xdly13 dly_12 vss vss vdd vdd dly_13 sky130_fd_sc_hd__buf_1
xdly14 dly_13 vss vss vdd vdd dly_14 sky130_fd_sc_hd__buf_1
xdly15 dly_14 vss vss vdd vdd dly_15 sky130_fd_sc_hd__buf_1
xdly16 dly_15 vss vss vdd vdd dly_16 sky130_fd_sc_hd__buf_1
xdly17 dly_16 vss vss vdd vdd dly_17 sky130_fd_sc_hd__buf_1
xdly18 dly_17 vss vss vdd vdd dly_18 sky130_fd_sc_hd__buf_1
xdly19 dly_18 vss vss vdd vdd sample sky130_fd_sc_hd__buf_1 $ matches the reset pulse of the wider pfd flops
xflop sample any_n vss vss vdd vdd width_ok sky130_fd_sc_hd__dfxtp_1
cw_any any_n vss 3f $ wire estimate
cw_sample sample vss 2f $ wire estimate

* window references
xref_on ref_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.4 kohm, ref_high 2.5 mV low
xr_top ref_top ref_high vss sky130_fd_pr__res_high_po w=0.35 l=57.5 $ 0.35 V below vdd
xr_mid ref_high ref_low vss sky130_fd_pr__res_high_po w=0.35 l=181 $ 6 uA through the divider
xr_bot ref_low vss vss sky130_fd_pr__res_high_po w=0.35 l=57.5 $ 0.35 V
cw_reftop ref_top vss 2f $ wire estimate
cw_refhigh ref_high vss 5f $ wire estimate
cw_reflow ref_low vss 5f $ wire estimate

* comparator bias, about 1.4 uA
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xr_bias pbias bias_on vss sky130_fd_pr__res_high_po w=0.35 l=340 $ sets the current with two gate drops
xbias_on bias_on en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
cw_bias_on bias_on vss 2f $ wire estimate

* comparators off, slip held high
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_nbias nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_lo_out lo_out en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_lo_ok lo_ok_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_hi_out hi_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_hi_ok hi_ok en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vctrl above ref_low
xlo_tail lo_tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 uA
xlo_in_a lo_mir vctrl lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair for inputs near vss
xlo_in_b lo_out ref_low lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo_ld_a lo_mir lo_mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
xlo_ld_b lo_out lo_mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_cs lo_ok_n lo_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage for full swing
xlo_cs_ld lo_ok_n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.4 uA
xlo_inv lo_ok_n vss vss vdd vdd lo_ok sky130_fd_sc_hd__inv_1

* vctrl below ref_high
xhi_tail hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 uA
xhi_in_a hi_mir vctrl hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos pair for inputs near vdd
xhi_in_b hi_out ref_high hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhi_ld_a hi_mir hi_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps the pair saturated
xhi_ld_b hi_out hi_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_cs hi_ok hi_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage for full swing
xhi_cs_ld hi_ok nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA
cw_lo_out lo_out vss 2f $ wire estimate
cw_hi_out hi_out vss 2f $ wire estimate

* output
xslip width_ok lo_ok hi_ok vss vss vdd vdd slip sky130_fd_sc_hd__nand3_1

.ends lock_detect
