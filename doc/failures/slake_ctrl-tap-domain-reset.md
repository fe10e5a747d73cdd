# slake_ctrl tap counter unknown at the first count

In the first closed-loop run of the logic bench the band went unknown at the end of the binary search, 1,050 reference cycles after reset. The tap counter and its Gray register had never been reset. The harness held rst_n low from time zero, so the asynchronous reset saw no falling edge, and tap does not run while div_rst_n is low, so the tap-domain flip-flops never saw a clock edge with reset applied either. The unknown count then reached the search through the synchroniser. The harness now starts with rst_n high and asserts it, as the reset test does from an unknown level, so the reset reaches the tap domain through its asynchronous input. Every case of the bench starts with that reset.
