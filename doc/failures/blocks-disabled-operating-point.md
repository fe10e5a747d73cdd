# blocks power-down deck stopped by the varactor model

The first deck of the whole top level with bias_en, vco_en and pump_en low (blocks bench at tt, schematic, circuits of this change on top of commit 5f050f1) printed "out of range for cosh" from xvco.xvar_lo_n during its operating point, and the bench stopped on the error line. ngspice went on through gmin stepping to the right answer, 9.3 uA, so the circuit was not at fault. The .nodeset inside vco_core starts the varactor gate levels near their running values (var_hi at 1.5 V), while power-down leaves them, vctrl and vmid at vss, and the first newton steps from that start drove the varactor model out of range.

The deck now starts its operating point with the tank at vdd and vctrl at vss, both nets of the top level. With those three nodes the runs at tt, ss and ff print no error and give the same current to four digits.
