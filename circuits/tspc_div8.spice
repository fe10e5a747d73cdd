.subckt tspc_div8 vdd vss clk rst_n out tap

* ripple divide by 8
xreset rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
xstage1 vdd vss clk rst div2 tspc_div8_stage
xstage2 vdd vss div2 rst div4 tspc_div8_stage
xstage3 vdd vss div4 rst div8 tspc_div8_stage
cwdiv2 div2 vss 3f $ wire estimate
cwdiv4 div4 vss 3f $ wire estimate
cwdiv8 div8 vss 3f $ wire estimate

* output drivers
xtap div4 vss vss vdd vdd tap sky130_fd_sc_hd__clkbuf_2
xout div8 vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_2
.ends

* divide-by-2, q low while rst is high
.subckt tspc_div8_stage vdd vss clk rst q
xpd feed q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, twice the nmos
xpr gated rst feed vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 first clk gated vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd first q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 first rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds first low

xpc2 second clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xnf second first stack2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc2 stack2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

xps q second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next stage
xnc3 q clk stack3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xns stack3 second vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnr2 q rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds q low
cwfirst first vss 1f $ wire estimate
cwsecond second vss 1f $ wire estimate
.ends
