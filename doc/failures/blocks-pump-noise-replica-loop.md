# blocks pump noise read with the replica loop open

The first pump noise deck of the blocks bench held the dummy node at vctrl with a source, because that node floats while both steering switches are on. Holding it opened the replica loop, so the input noise of both trim amplifiers reached the trim devices at full gain. With both sources on, the pump read 3.6 nA/sqrt(Hz) at 10 kHz into vctrl at tt, and the model put 99.7 % of a 5.0 ps jitter estimate on the pump.

In operation the replica loop is closed between pulses and is far slower than a pulse. It holds the trims through each pulse and cancels its own amplifier noise at low frequency. The deck now holds the trims at the levels of the idle operating point instead, which gives 0.47 nA/sqrt(Hz) at 10 kHz and 77 pA/sqrt(Hz) at 1 MHz (blocks bench, tt, schematic). The on-state density is scaled for the share of each reference cycle in which both sources reach vctrl, by the square of that share for noise slower than the reference and by the share itself for the white floor.

The sink's mirror diode (xnb, one 2/1 unit at 10 uA copied 18 times) gives 86 % of the remaining density at 1 MHz. The pump is still the largest share of the jitter estimate, 73 % of 0.57 ps at tt, 66 % of 0.73 ps at ss and 87 % of 0.44 ps at ff, which is within the specification's 1.5 ps.
