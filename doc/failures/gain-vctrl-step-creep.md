# VCO gain read too soon after a vctrl step

The first settled gain routine stepped vctrl through its three levels in one run and read each level 20 ns after its step. A vctrl step kicks the varactor gate levels through the varactors: 0.1 V at tt in band 15 lifted var_hi by 5 mV, and the frequency crept on for some 40 ns. 20 ns after the step it was still 0.3 MHz, 5 % of the step, short of its final value, while the swing's drift over the window was under 1 %, so the drift check could not see it. A 1 V step, from one end of a band to the other, left the frequency moving 0.15 MHz a nanosecond 50 ns later.

Each level of the routine, and each end of every band in the vco bench, is now a run of its own from the band's preset levels, so no reading follows a step.
