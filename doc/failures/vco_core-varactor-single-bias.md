# vco_core fine range too small with one varactor bias

With both varactors AC-coupled and their gates biased at vvar (1.2 V), the gain at mid-range and the fine range came from the same steep part of the cap_var_lvt curve. At tt a band tuned 60 MHz over vctrl 0.4 to 1.4 V for 105 MHz/V at 0.9 V, so a varactor scaled down to 70 MHz/V would have tuned only about 40 MHz. The kit moves the curve by 0.11 V at ss and ff, and the gain at 0.9 V moved with it by 15 to 25 %. The varactors were split into two groups, with their gates near 1.5 V (halfway from vvar to vdd) and 0.69 V (0.575 of vvar), the low group 1.5 times the size of the high one. The tuning curve now has a shallow valley at mid-range instead of a peak, so a band near 3.2 GHz tunes about 90 MHz and its gain at 0.9 V stays between 64 and 79 MHz/V over the three corners.
