# blocks supply pushing above its budget

The blocks bench finds the transfer from vdd to VCO frequency at the lock point from the small-signal resonance of the tank, which gives the sensitivity to each varactor gate group and to a supply step with the gates held, and from the .ac transfer of vdd to the gates and wells with vctrl on the loop filter. With the buffered gate bias of vco_core it reads as follows (blocks bench, schematic), against the 10 MHz/V budget of the plan.

| Corner | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Share that bypasses the gates |
|---|---|---|---|---|---|
| tt | 11.8 | 12.2 | 30.4 | 31.6 | 11.9 |
| ss | 19.9 | 20.6 | 16.5 | 18.6 | 21.3 |
| ff | 6.4 | 5.6 | 38.3 | 37.0 | 3.5 |

All figures are in MHz/V. Below 1 MHz nearly all of the transfer bypasses the gates at tt and ss, and about half of it at ff. A supply step moves the resonance with the gate and well voltages held, through the tank's common mode on the centre tap and the junction capacitance of the pair, the bank switches and the loads on the tank. Above 1 MHz the gates follow vdd as well, and tt and ff rise to 30 to 38 MHz/V. This fits the coupling capacitors carrying the tank's common mode onto the gates faster than the 6 kohm gate resistors can hold them.

The figure is a design budget of the plan, not a row of the specification. Nothing is changed in the bench, and the budget stays unmet until vco_core is changed.
