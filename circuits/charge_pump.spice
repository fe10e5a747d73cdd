.subckt charge_pump vdd vss up upb dn dnb en ibp vctrl

* enable
xinv en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
xpg_n ibp en pgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xpg_p ibp en_n pgate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
xpg_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source off
xtn_off trim_n en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim off
xtp_off trim_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim off
xnb_off nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink off

* reference, 20 uA in
xref ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the source, 2.5 uA each
cw_pgate pgate vss 20f $ wire estimate

* up source, fixed part and trim
xsrc p_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=80 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 uA, 0.25 V headroom at 1.4 V
xtrim_up p_tail trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim, active above about 0.8 V
xsw_up vctrl upb p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 mV drop
xsw_upd dummy up p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xsw_up
cw_ptail p_tail vss 10f $ wire estimate

* down sink, fixed part and trim
xnb_src nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xsnk n_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 180 uA
xtrim_dn n_tail trim_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim, active below about 1.0 V
xsw_dn vctrl dn n_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 mV drop
xsw_dnd dummy dnb n_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xsw_dn
cw_ntail n_tail vss 10f $ wire estimate

* Every steering line carries one nmos and one pmos gate, so the pfd sees equal loads. The
* extra gates sit on the dummy node, near the bias of the real switches.
xld_up dummy up dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsw_dn
xld_upb dummy upb dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsw_dn
xld_dn dummy dn dummy vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsw_up
xld_dnb dummy dnb dummy vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsw_up

* dummy node
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF holds the node through a pulse
cw_dummy dummy vss 10f $ wire estimate

* Replica amplifier. It holds the dummy node at vctrl through the two trims, so the up and
* down currents are equal at the present vctrl. The pmos pair trims the sink up to about
* 1.0 V and the nmos pair trims the source from about 0.8 V, each output at its own level.
* Each trim loop has a zero (xrz, xcg) because the dummy node is almost an integrator.
xtp ptail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2 uA
xp_in1 p_mir dummy ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
xp_in2 trim_n vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ld1 p_mir p_mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA load
xp_ld2 trim_n p_mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz_n trim_n comp_n vss sky130_fd_pr__res_high_po w=1.41 l=59.68 $ loop zero
xcg_n comp_n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2 $ 2.5 pF
cw_trimn trim_n vss 5f $ wire estimate

xtn ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA
xn_in1 n_mir dummy ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt for output headroom
xn_in2 trim_p vctrl ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ld1 n_mir n_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA load
xn_ld2 trim_p n_mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz_p trim_p comp_p vss sky130_fd_pr__res_high_po w=1.41 l=59.68 $ loop zero
xcg_p comp_p vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2 $ 2.5 pF
cw_trimp trim_p vss 5f $ wire estimate

.ends charge_pump
