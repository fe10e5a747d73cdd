# vco_core gate bias slower than the band search

The varactor gate levels were still far from their bias when the band search started. With vco_en raised 0.5 us after bias_en, as the sequencer raises it, the upper level had reached 0.19 V of its 1.50 V at tt 2.1 us later, when the search began, and 0.20 V of 1.43 V at ss and 0.33 V of 1.58 V at ff. It took more than 5 us to settle (a transient from enable with the tank held still, schematic, circuits of commit 4329f79). The follower that drives the levels takes its current from a pmos source whose gate is filtered to 1.6 us by 400 kohm and 4 pF, and that source starts from off, so the follower's output rose only as the filter charged. No bench had seen it, because every oscillator run starts from an operating point with the gates already settled.

The source filter is now bypassed for 2 to 4 us after en rises, timed by an RC on en inside vco_core in the same way as the vvar bypass in bias. The switch is a 0.42/1 um pmos. A 1/0.15 um switch, and a 0.42/0.3 um one, let ngspice's newton iterations overflow the varactor model in the VCO gain deck of the pump bench at ff in its second mismatch sample. The blocks bench runs the enable sequence at every corner, prints when both levels are within 5 mV of their final values (gate_levels_ready_us) and gives that time to the model. In the CI run of commit 78a877f the levels were within 5 mV 2.39, 2.64 and 2.14 us after bias_en at tt, ss and ff. The search starts at 2.6 us and counts its first window from 2.76 us, so ss has 0.12 us of margin to the first count, which the model takes into account.
