# vco_core amplitude loop held back at enable

In the enable transient of band 0 the auxiliary tail came on only 450 to 560 ns after vco_en rose (tt, ss at -40 C, ff at -40 C, schematic, enable decks of the vco bench on the circuits of commit 29d026b before this change). The amplitude loop's pmos bias (pbias) also fed the varactor gate-bias filter, whose 4 pF is bypassed onto it for 2 to 4 us after enable, and 5 uA took some 0.5 us to pull that capacitance down. The gate-bias filter was given its own 5 uA mirror and diode (pbias_vb), so the amplitude loop's bias now waits only for its own gates, and the auxiliary tail comes on 200 to 340 ns after enable at ff and ss at -40 C. The swing overshoots to 2.8 V peak to peak for about 20 ns at ff and -40 C, and the largest device voltage of the start stays at 1.57 V (enable deck of the vco bench, schematic). The remaining delay is the release current lifting the hold node from vss and the auxiliary tail's current limit gates on pbias.
