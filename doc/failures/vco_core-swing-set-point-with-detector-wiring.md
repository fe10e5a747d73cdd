# The compact core's swing stood over the swing row at ff

In the CI run of commit d4b99d8 the swing row failed at ff and 27 C: band 15 settled at 1.795 V against the 1.6 V set point, 12.18 % over it against the row's 12 %, and the swing stood 3.5 to 12 % over the set point at every corner and temperature. The compact drawing runs each detector node further, to the detectors beside the hold capacitor, and the extraction gives 31 and 30 fF of wiring there against 13 and 16 fF on the former drawing. The detector's 12 um coupling capacitor and that wiring divide the tank swing, so the detectors saw a smaller share of it and the amplitude loop raised the swing to make up.

Fix: the coupling capacitors were grown from 12 to 15.6 um a side, about 0.50 pF against 0.30 pF, which brings the divider back to its former ratio. vco_swing at ff and 27 C then gives 7.54 % (`signoff sim signoff/slake.toml vco_swing --corner ff --at temp=27` on the circuits of commit 460e83f). The larger capacitors add about 3 fF a side to the tank, and the core bench moved by under 0.1 %.
