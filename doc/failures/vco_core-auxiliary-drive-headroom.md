# vco_core auxiliary tail short of its cap at ss

At ss, 125 C and 1.71 V, band 31 with 15 uA references drew only 2.4 mA from the auxiliary tail instead of its 3.6 mA cap, and the swing stayed at 1.19 V. The auxiliary diode sat at 1.04 V, and the drive transistor above it needed most of what was left of the supply, so the current-limit transistor was pushed into triode and no longer set the current. The auxiliary diode and tail were doubled in width at the same 40 to 1 ratio, which lowers the diode voltage to about 0.95 V at that current, the drive transistor was widened from 4 to 8 um, and the limit was raised from 120 to 150 uA of drive (6 mA at the nominal reference). The same case now settles at 1.54 V with the loop at its limit, and every band near 3.2 GHz stays well inside the loop's range.
