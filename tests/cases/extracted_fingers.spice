* a slice of vco_core in the form Magic extracts it, written by hand
.subckt finger_case vdd vss tank_p tank_n vctrl en ibn_vco
X0 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X1 gate_hi_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X2 tail ibn_vco vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.6187 ps=4.58 w=4 l=1
X3 tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
X4 vss vb_gate var_hi var_hi sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X5 tail tank_p tank_n vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X6 fast_n late_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 tail tank_n tank_p vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.435 ps=3.29 w=3 l=0.15
X8 gate_lo_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X9 vss ibn_vco tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X10 tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
X11 vss vb_gate var_hi vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X12 tail vss tail vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=1.365 ps=9.93 w=3 l=0.15
X13 vb_gate vss sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.4
X14 var_hi net_110_58_n139_155 vss sky130_fd_pr__res_high_po_1p41 l=6.09
X15 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.495 ps=3.33 w=3 l=0.15
X16 gate_hi_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X17 vss ibn_vco tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X18 tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
X19 var_hi vb_gate vss vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X20 fast_n en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
X22 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X23 gate_lo_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X24 tail vss tail vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.62 as=0 ps=0 w=3 l=0.15
X25 tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
X26 var_hi vb_gate vss var_hi sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X27 tail tank_n tank_p vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.495 ps=3.33 w=3 l=0.15
X28 net_110_58_n139_155 var_fb vss sky130_fd_pr__res_high_po_1p41 l=6.09
X29 vb_gate vss sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.4
X30 tail ibn_vco vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X31 gate_hi_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X32 tank_p bank4_p sky130_fd_pr__cap_mim_m3_1 l=4.65 w=4.65
Cw0 bank3_p tank_p 3.6e-15
Cw1 bank4_p tank_p 7.2e-15
Cw2 fast_n vdd 1.68311e-14
Cw3 gate_hi_p vctrl 3.00362e-14
Cw4 tail vss 1.7602e-13
Cw5 tank_n tank_p 9.48307e-15
Cw6 vb_gate vss 1.3042e-13
.ends finger_case
