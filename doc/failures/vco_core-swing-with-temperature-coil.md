# vco_core swing lost at ss and 125 C with the coil's metal loss

With the coil's series resistance given met5's temperature coefficients (Q of 8.2 at 125 C and 14.4 at -40 C), band 31 at ss and 125 C settled at 1.21 V before the tail step and 1.27 V after it, 24.3 % under the set point, with the amplifier output at its floor (vco_swing decks at ss, 125 C, schematic, circuits of commit 5f050f1 with the new coil). An ideal tail current in the same tank needs about 7 mA there for 1.6 V, while the auxiliary tail was capped at 6 mA. At the other end, band 0 at ff and -40 C needs about 2.1 mA, and the 80-unit main tail already carried 1.55 mA after the 15 % step.

The main tail was cut to 60 times the reference (1.2 mA at tt), and the auxiliary tail's reach raised to about 10 mA at the nominal reference: the limit to 250 uA, the auxiliary diode to four 2/0.5 um units and the tail to 160, so the diode stays near 0.95 V at 1.71 V, and the drive transistor to 20 um. All nine corner and temperature runs now hold the swing within 4.4 % with at least 0.74 mA of authority left downward (band 0 at ff, -40 C) and 2.2 mA upward (band 31 at ss, 125 C), vco_swing at tt, ss and ff and -40, 27 and 125 C, schematic, commit 29d026b.
