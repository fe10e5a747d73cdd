* The kit's dfrtp_1 drawn from kit devices four times as wide, at the same lengths. Its clock
* and reset delays set the pump's on time, and the kit cell's devices of under 0.1 um2 spread
* them by tens of picoseconds under mismatch. The reset devices of the master must stay as wide
* as the latch they clear, or the flop sets again as reset ends.
.subckt pfd_flop clk d reset_n q vdd vss

* clock phases
xclkn_p clkn clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ four times the kit cell
xclkn_n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the kit cell
xclkp_p clkp clkn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ as xclkn_p
xclkp_n clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xclkn_n
cw_clkn clkn vss 1f $ wire estimate
cw_clkp clkp vss 1f $ wire estimate

* master
xdin_p d_n d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static, d is tied high
xdin_n d_n d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static, d is tied high
xmtg_n d_n clkn master vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ four times the kit cell
xmtg_p d_n clkp master vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the kit cell
xminv_p master_n master vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the slave
xminv_n master_n master vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ drives the slave
xmfb_pc master clkn mfb_p vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keeper, as the latch
xmfb_pd mfb_p master_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keeper, as the latch
xmfb_pr mfb_p reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clears the master
xmfb_nc master clkp mfb_n1 vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ keeper, as the latch
xmfb_nd mfb_n1 master_n mfb_n2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keeper, as the latch
xmfb_nr mfb_n2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clears the master
cw_master_n master_n vss 1f $ wire estimate

* slave
xstg_n master_n clkp slave vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ clock-to-output path
xstg_p master_n clkn slave vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock-to-output path
xsnand_pa q_n slave vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the kit cell
xsnand_pr q_n reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ reset-to-output path
xsnand_na q_n slave snand_n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock-to-output path
xsnand_nr snand_n reset_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with xsnand_na
xsfb_pd sfb_p q_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keeper, as the latch
xsfb_pc slave clkp sfb_p vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keeper, as the latch
xsfb_nc slave clkn sfb_n vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ keeper, as the latch
xsfb_nd sfb_n q_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keeper, as the latch
cw_slave slave vss 1f $ wire estimate
cw_qn q_n vss 1f $ wire estimate

* output
xq_p q q_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the kit cell
xq_n q q_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ four times the kit cell
.ends pfd_flop

.subckt pfd vdd vss ref fb up upb dn dnb

* phase flip-flops
xff_up ref vdd reset_n q_up vdd vss pfd_flop
xff_dn fb vdd reset_n q_dn vdd vss pfd_flop
cw_qup q_up vss 3f $ wire estimate
cw_qdn q_dn vss 3f $ wire estimate

* Two buffers stretch the reset path, to avoid the dead zone.
xboth q_up q_dn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
xdly1 both_n vss vss vdd vdd dly_1 sky130_fd_sc_hd__buf_1
xdly2 dly_1 vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_1
cw_reset reset_n vss 5f $ wire estimate
cw_upa up_a vss 2f $ wire estimate
cw_dna dn_a vss 2f $ wire estimate
cw_upba upb_a vss 2f $ wire estimate
cw_dnba dnb_a vss 2f $ wire estimate

* The pump turns skew between a line and its complement into net charge, so both paths
* carry equal wire loads and the pass-gate length sets the balance.
* up outputs
xup_a q_up vss vss vdd vdd up_a sky130_fd_sc_hd__inv_1
xup_b up_a vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xup_tgn q_up vdd upb_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, balances the line and its complement with pfd_flop
xup_tgp q_up vss upb_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on
xup_c upb_a vss vss vdd vdd upb sky130_fd_sc_hd__inv_2

* down outputs
xdn_a q_dn vss vss vdd vdd dn_a sky130_fd_sc_hd__inv_1
xdn_b dn_a vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xdn_tgn q_dn vdd dnb_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, balances the line and its complement with pfd_flop
xdn_tgp q_dn vss dnb_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on
xdn_c dnb_a vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

.ends pfd
