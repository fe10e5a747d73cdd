# vco_core varactor gate dividers loading vvar

With bias and vco_core simulated together (.ac at tt, schematic), vdd reached vvar at 0.67 at 10 kHz and 0.57 at 1 MHz, the upper gate group at 0.76 and the lower at 0.30 at 1 MHz. The bias block alone gives 0.008 at 1 MHz. The four gate dividers and the balancing resistor hung on vvar loaded it to about 8 kohm, so the pole of its 11 pF filter moved from 12 kHz to near 1.8 MHz, and the upper dividers also returned to vdd directly. The pushing measurement (benches/pushing.py, tt, band 13, vctrl 0.9 V, schematic) gave 31.2, 27.1, 32.1 and 44.2 MHz/V at 100 kHz, 1, 10 and 100 MHz on that circuit, and -28.4 MHz/V at dc from two runs at supplies 50 mV apart.

vvar now drives only the input of an amplifier in vco_core, so its filter holds. The amplifier regulates the tap of a 15 kohm divider against vvar through a pmos follower, which sets the upper level at 1.25 vvar and the lower tap at 0.578 vvar, the same levels as before at every corner. Each gate has one resistor to its level, 6 kohm in all. The same measurement now gives 4.9 and 5.9 MHz/V at 100 kHz and 1 MHz (tt, band 13, schematic). Above a few MHz the gates follow the tank through the coupling capacitors, which is a separate fault (vco_core-supply-pushing-through-coupling).

Three details of the amplifier mattered:

- A common-source pmos output passed supply ripple to the gates at 0.24 around 3 MHz, because its gate is held by the compensation capacitor while its source moves with vdd. The follower's output moves only with its own current.
- The 150 uA source that feeds the follower, mirrored 30 times from pbias, doubled the gate noise at 1 MHz. Its gate is now filtered by 400 kohm and 4 pF to vdd.
- Without a starting point the newton steps of the operating point drove the gates far enough for the varactor model's cosh to overflow, which ngspice prints as an error at some corners and supplies. A .nodeset in the cell puts the four bias nodes near their levels.

The filter resistor of vvar (1.2 Mohm) now reaches the gates below 12 kHz, which sets the tuning-node noise there at about 97 nV per root hertz at 10 kHz (tt, band 13, schematic), against 11 nV before. It falls to 29 nV at 100 kHz and 24 nV at 1 MHz. This lies well inside the loop bandwidth.
