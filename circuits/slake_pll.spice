.subckt slake_pll vdd vss ref band0 band1 band2 band3 band4 bias_en vco_en pump_en hold holdb div_rst_n out_p out_n fb tap up dn slip
xbias vdd vss bias_en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss up upb dn dnb pump_en ibp_cp vctrl charge_pump
xfilter vss vctrl vmid hold holdb loop_filter
xdetect vdd vss pump_en up dn vctrl slip lock_detect

* oscillator
xcoil tank_p tank_n vdd coil
xvco vdd vss tank_p tank_n vctrl band0 band1 band2 band3 band4 vco_en ibn_vco ibn_amp vvar vdet vco_core
xbuffer vdd vss tank_p tank_n out_p out_n ibn_buf cml_buffer

* feedback divider
xdiv1 vdd vss tank_p tank_n div1_p div1_n ibn_div1 cml_div2
xdiv2 vdd vss div1_p div1_n div2_p div2_n ibn_div2 cml_div2
xconvert vdd vss vco_en div2_p div2_n div_clk ibn_conv cml_to_cmos
xtspc vdd vss div_clk div_rst_n fb tap tspc_div8
.ends
