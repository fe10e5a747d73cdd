# pfd wire load on one side of the complement pair

Wire estimates of 2 fF were placed on the inverter nodes up_a and dn_a but none on the pass-gate nodes upb_a and dnb_a. That delayed up and dn against upb and dnb by a few picoseconds, and the pump turned the skew into about -6.5 fC per cycle. With the bias block and the loop filter at tt and vctrl = 0.9 V the static phase error rose from 7 ps to 38 ps, which matches the slow rise to 45 ps seen in the closed loop. The trims had settled within 0.4 us and were not the cause. Both pass-gate nodes now carry the same wire estimate, which alone left 16 ps, and the pass gates were lengthened from 0.15 um to 0.2 um to bring the two paths back into balance. The offset is now 2.6 ps at tt and stays within -11 to +16 ps from vctrl = 0.4 to 1.4 V at ss and ff.
