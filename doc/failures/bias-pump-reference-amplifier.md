# bias pump reference amplifier out of saturation

The amplifier that forces the reference voltage across the res_high_po resistor first had a pmos input pair at 0.51 V of common mode. Its output has to sit one nmos gate-source voltage above the resistor, about 1.1 V, while its tail sat only 0.1 V higher, so the output transistor of the pair was in triode and the loop left 30 to 45 mV of error across corners. The reference was moved to 4/9 of vdd and the amplifier was given an lvt nmos input pair on a low-overdrive tail with a pmos mirror load, whose output can rise to within 0.2 V of vdd. The error is now 4 mV at every corner.
