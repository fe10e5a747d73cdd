# cml_to_cmos tail in triode

The first comparator had its gates biased at half of vdd and a standard-threshold PMOS mirror. The operating point put the tail at 0.08 V at ss, and the mirror diode took 1.1 V of the supply. The mirror was changed to pfet_01v8_lvt at 0.35 um length, and the gate bias was raised to 0.67 of vdd. The tail now sits at 0.26 V at ss and carries 0.37 mA at every corner.
