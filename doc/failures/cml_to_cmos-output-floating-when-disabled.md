# cml_to_cmos output floating when disabled

With the bias off, cml_to_cmos drew 22 uA at tt and 27 uA at ff through its gate divider, and its comparator output (swing) was held by nothing but leakage. In the operating point at ff swing sat near vdd, so div_clk was high while tspc_div8 was held in reset. A high clock leaves the precharged node of each TSPC stage floating, and at ff it sat low enough to turn on the stage's output pmos against the reset nfet, so tspc_div8 drew another 12 uA (schematic, a deck of the top level with every enable low and each block on its own supply, circuits of commit 5f050f1). Neither the review of the first loop nor the blocks bench had seen the second part, since no deck held the dividers disabled.

cml_to_cmos now has an enable, tied to vco_en. A pmos on en at the top of the gate divider turns it off, which cuts off the input pair, so the tail carries nothing even while its reference is on. The mirror is pulled to vdd and swing to vss, so div_clk is held low and every TSPC stage stays precharged. Disabled, the cell draws 16 nA at tt and 0.24 uA at ss, and tspc_div8 draws under 40 nA at every corner.
