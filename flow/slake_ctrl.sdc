source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name tap -period 5.0 [get_ports tap]

# drivers and loads
# tap leaves tspc_div8 through a kit clkbuf_2, and slip leaves lock_detect through a kit nand3_1
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n reg_addr* reg_wdata* reg_write}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports tap]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand3_1 -pin Y [get_ports slip]
set_load 0.010 [all_outputs]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# register port and controls, against a host on ref_clk
# The budgets count from the mean clock arrival at the registers, so they follow the tree once it is built.
set host [at_mean_arrival clk]
set_input_delay {*}$host -max 3.0 [get_ports {reg_addr* reg_wdata* reg_write}]
set_input_delay {*}$host -min 0.5 [get_ports {reg_addr* reg_wdata* reg_write}]
set_output_delay {*}$host -max 3.0 [all_outputs]
set_output_delay {*}$host -min 0.0 [all_outputs]

# asynchronous inputs, counted from the clk edge
set_input_delay -clock clk 0.0 [get_ports {rst_n slip}]

# The Gray count changes one bit a tap cycle, so its bits need only arrive at gray_meta within a tap period of
# each other, whatever the two trees' latencies. The tap domain reaches clk nowhere else, and no hold check
# applies across the synchroniser.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks tap] -to [get_pins tap_counter.gray_meta*/D]
set_false_path -hold -from [get_clocks tap] -to [get_pins tap_counter.gray_meta*/D]

# The tap counter is reset by rst_n itself and released without a synchroniser, since a torn first increment
# only offsets the free-running count. The release is bounded to a tap period, with no removal check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks tap]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks tap]

# rst_n is asserted asynchronously and released through reset_meta and reset_n, so its paths into them are
# bounded to half a reference period, with no removal check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_pins {reset_meta*/RESET_B reset_n*/RESET_B}]
set_false_path -hold -from [get_ports rst_n] -to [get_pins {reset_meta*/RESET_B reset_n*/RESET_B}]

# slip is asynchronous and enters through slip_meta on the falling edge of clk. Its path there is bounded to half
# a reference period, with no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports slip] -to [get_pins lock_detect.slip_meta*/D]
set_false_path -hold -from [get_ports slip] -to [get_pins lock_detect.slip_meta*/D]
