# vco_core operating point with the gate levels on 4 Mohm

In the third supply-pushing trial the varactor gate levels hung on 4 Mohm of res_xhigh_po from the bias amplifier, with a switch across each resistor for the start-up. The gates and their level then form a node cluster tied to the rest of the circuit only by 4 Mohm and by the switch, and ngspice's newton iterations for the operating point could drive it far enough to put the varactor model out of range ("out of range for cosh").

- With a transmission gate across each resistor, the operating point failed in bands 0 and 16 at tt (blocks bench). With the one device that passes each level, a 4/0.15 um pmos and a 2/0.15 um nmos, the blocks bench ran at every corner, but the pump bench failed at ff in its second mismatch sample at vctrl 0.4 V, and vco_swing failed in band 15 at tt and -40 C.
- Switches of 0.42/1 um cured both of those decks, but they are too weak to bring the levels up before the band search. The upper level reached only 0.34, 0.25 and 0.44 V of its 1.43 to 1.58 V when the search starts at tt, ss and ff.
- Gmin and source stepping (.option gminsteps=100 srcsteps=100) also reached an operating point, but not the right one. The amplitude-loop presets were not held, and the bank nodes behind the open switches sat between 0.79 and -0.15 V instead of at vdet, so band 0 ran 97 MHz slow at ff.
- The pull-ups that hold the open bank switches at vdet were 0.42/2 um pmos, first sized for vdd. At vdet they have only about 1 V of gate drive, and they were widened to 0.42/0.5 um.

The trial was not taken into the circuits. The figures come from decks of the blocks, pump and vco_swing benches, schematic, on trials after commit eea0aec that were not committed, and from a transient from enable with the tank held still.
