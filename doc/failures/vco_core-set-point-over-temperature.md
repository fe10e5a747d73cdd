# vco_core swing set point moving with temperature

After the detector coupling capacitors were enlarged to 12 um with their bottom plates on the tank, the settled swing lay 2.2 % low at tt and 9.5 % low at ss and 125 C, and fell by about 4 % from -40 to 125 C at tt (vco_swing decks, band 15, schematic). The detector diode conducts in short pulses, and the replica diode, then 1 um wide at 5 uA, ran at a higher current density than the pulses, so the difference of their gate voltages grew with temperature. A 0.42 um replica made the fall 12.5 % and a 2 um one turned it into a 2 % rise.

The replica was set to 1.5 um, which holds the swing within 0.1 % from -40 to 125 C at tt, and the set-point divider was retrimmed to 0.393 of vdet. The remaining spread is with process, from 1.53 V at ss and 125 C to 1.67 V at ff and 27 C (vco_swing at every corner and temperature end, schematic, commit 29d026b).
