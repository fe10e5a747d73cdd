# The compact core's range fell short at both ends once the tank lines were counted

The compact drawing (layout at commit 8579e60) put the bank switches beyond their capacitors, so bit 4's node carries 242 fF of wiring against 178 fF before, and the core bench at ss gave 3.340 GHz for the top of band 0 against 3.390 GHz on the former drawing. The same drawing's tank lines, 11.5 and 9.4 pH with 57 and 45 mohm at 27 C, were then put in series with the coil's leads (circuits/coil.spice, from build/vco_core_wiring.spice). Estimated from the coil's 1 nH a side, they take about 0.5 % more off every frequency, so the top at ss came to about 3.32 GHz, under the 3.38 GHz that keeps 3 % over the range row, while the bottom at ff stood at 3.048 GHz, over the 3.03 GHz that keeps 3 % under it. The ratio of the two ends had to grow by about 4 %, which neither capacitor alone gives.

Fix: the bank units were grown from 4.43 to 4.65 um a side (about 10 % more switched capacitance) and the fixed capacitors cut from 20.4 to 18.9 um a side. With the drawn lines counted, the core bench gives 3.408 GHz for the top at ss and 3.022 GHz for the bottom at ff (`signoff sim signoff/vco_core.toml core` on the circuits of commit d4b99d8), and 3.406 and 3.020 GHz once the detector's coupling capacitors were grown as well (see the note on the swing set point). The larger band step leaves the least band overlap at ss at 31.6 % (vco bench), against the row's 30 %, and moves the lock bands to 14, 7 and 22 at tt, ss and ff, which benches/pump.py follows.
