# slake_ctrl first closed-loop count short

The first closed-loop window started at hold release, but the tap count crosses to ref_clk two cycles late, so the window took in cycles in which the dividers were still held and came out short (508 at WINDOW 8, 1,020 at WINDOW 9). At WINDOW 9 the lock report then waited for the second window, and the lock_cycle_against_model case measured lock 1,025 cycles after release on the earlier RTL against 515 in the model. The first window now starts two cycles after the dividers restart, in the RTL and the model alike, and the two agree within one cycle at WINDOW 8 and 9.
