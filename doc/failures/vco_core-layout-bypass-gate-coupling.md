# vco_core gate levels kicked by the bypass switch's wiring

With the drawn core, the blocks bench found the varactor gate levels settled within 5 mV only 3.46, 4.62 and 3.99 us after bias_en at tt, ss and ff, after the band search had started at 2.6 us; on the schematic they settled 1.99 us after it at tt. At ff the model's band search then counted a VCO that it took as not yet started, and the loop did not lock within 60 us.

Cause: when the start-up bypass of the gate-bias filter opens (fast_n rising, about 3.3 us after bias_en at tt), the filtered node pbias_var took a 2.8 mV step that its 400 kohm and 4 pF then removed over microseconds, and var_hi dipped by 12.5 mV. In the drawing, the met3 jumper of the bypass switch's pbias_var terminal ran some 65 um down to its track between the jumper of the switch's own gate (fast_n) and that of the gate logic's inner node (fastb_s), which coupled 6.3 and 4.0 fF into it. Removing only those couplings from the extracted netlist brought the settling back to 2.10 us.

Fix: the switch is drawn with its terminals the other way round, so that pbias_vb, the low-impedance diode side, lies beside those two jumpers and pbias_var beside the quiet vdet line. LVS still matches, since a transistor's source and drain may be swapped. The same deck then settles within 5 mV 2.10, 2.15 and 2.02 us after bias_en at tt, ss and ff, with a 2.5 mV dip left at tt, and the blocks bench at ff locks in 16.84 us (model, one run on the work tree).
