# slake_ctrl reported done for a VCO that stopped in the search

The search checked the count only at codes 0 and 31. When the tap stopped in mid-search, every later count was zero, the walk ended at a middle code and the search reported done, released hold and enabled the pump. The tap_stops_mid_search case showed this on the earlier RTL with the tap stopped at cycle 450 (in the 64-cycle counts) and at cycle 700 (in the fine count of bit 1). A zero count of the chosen band or of a neighbour in the walk now fails at any code, and any other code fails when its count lies further from the target than a band step and a count. A tap that stops in the last few cycles of the walk's last count still gives a count within a band step of the target, so the search cannot see it. The closed loop therefore fails too on a window without a tap edge, with the pump off and hold closed again, which reports such a VCO, or one that stops after the search, within two windows of the release (the tap_stops_after_search case).
