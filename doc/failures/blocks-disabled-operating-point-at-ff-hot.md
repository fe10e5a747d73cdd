# blocks power-down deck stopped at ff and 125 C

The operating point of the whole top level with every enable low reached its solution at ff with 1.71 V and 125 C, but only after ngspice's gmin stepping had driven a varactor gate far enough to print "out of range for cosh", which fails the run (blocks, `make crossings`, schematic). A nodeset of the varactor gates and their bias at vss did not help. The deck now skips gmin stepping, so that ngspice goes to source stepping, which raises the supply from zero through the power-down state itself and gives the same current (23.73 uA) with no error.

That current is over the 10 uA that the project holds the power-down to at the sign-off corners, where it is under 0.05 uA. It is leakage spread over the blocks: 9.8 uA in bias, 6.1 in cml_to_cmos, 4.5 in vco_core, 1.1 in the pump and under 1 uA in each other block (the same deck with each block on its own supply). It stands in signoff/pending as a crossing row.
