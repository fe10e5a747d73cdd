# vco_core bank switches with channel noise that is not finite

With the drawn core, the blocks bench stopped at ff: the oscillator noise runs wrote channel noise that was not finite for the six bank switches that are closed in the lock band (bits 0, 3 and 4 of band 25). The total at the output stayed finite.

Cause: for the drawing the switches had been given 10 um fingers (nf = 4 on bit 0), where the schematic had 5 um fingers. A closed switch carries no current, and the off pull-up's leakage leaves a few pV across it. In the kit's 7 um width bin of nfet_01v8, at ff and -40 C, ngspice's thermal channel noise (tnoimod 1) of such a device is not finite. A lone switch in a small deck shows it with drain voltages from a few pV up to some microvolts, for either sign, at -40 C only (-20 C and above are finite), and for fingers of 7, 8, 10, 20 and 40 um but not of 2, 4, 5 or 6.67 um. With exactly zero volts across it, or with a millivolt, it is finite.

Fix: the switches have 6.67 um fingers, six a unit (nf = 6 on bit 0 up to 96 on bit 4, 40.02 um a unit), which stay in the 5 um bin. The drawing grew by 8 % in area (146,480 to 158,140 um2), since bits 3 and 4 are wider, and the core bench gives 2.925 and 3.526 GHz at tt for the lowest and highest frequencies (2.926 and 3.534 before).
