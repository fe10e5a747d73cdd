# blocks supply pushing above its budget

The blocks bench finds the transfer from vdd to VCO frequency at the lock point from the small-signal resonance of the tank, which gives the sensitivity to each varactor gate group and to a supply step with the gates held, and from the .ac transfer of vdd to the gates and wells with vctrl on the loop filter. With the buffered gate bias of vco_core, referred to ground, it read as follows (blocks bench, schematic), against the 10 MHz/V budget of the plan.

| Corner | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Share that bypasses the gates |
|---|---|---|---|---|---|
| tt | 11.8 | 12.2 | 30.4 | 31.6 | 11.9 |
| ss | 19.9 | 20.6 | 16.5 | 18.6 | 21.3 |
| ff | 6.4 | 5.6 | 38.3 | 37.0 | 3.5 |

All figures are in MHz/V. Below 1 MHz nearly all of the transfer bypasses the gates at tt and ss, and about half of it at ff. A supply step moves the resonance with the gate and well voltages held, through the tank's common mode on the centre tap and the junction capacitance of the pair, the bank switches and the loads on the tank. Above 1 MHz the gates follow vdd as well, and tt and ff rise to 30 to 38 MHz/V. This fits the coupling capacitors carrying the tank's common mode onto the gates faster than the 6 kohm gate resistors can hold them.

In a first trial with the loop filter returned to vdd and the gate levels hung from vdd, the gates dropped out of the transfer, and what was left was the share that bypasses them. The figures below come from the blocks bench (schematic, commit 604d0a0 at tt and ss, 498367e at ff).

| Corner | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Share that bypasses the gates |
|---|---|---|---|---|---|
| tt | 14.3 | 13.6 | 11.5 | 11.3 | 13.6 |
| ss | 25.3 | 24.2 | 22.7 | 22.7 | 24.2 |
| ff | 18.4 | 18.8 | 21.5 | 21.5 | -18.4 |

The budget stayed unmet because of the junction capacitance on the tank's common mode, and that change to vco_core moved the lock point at ss and ff too far to keep (see the note on supply pushing through the coupling capacitors).

With the open bank switches then held at vdet instead of vdd, the transfer was 0.3, 0.8, 2.7 and 2.6 MHz/V at tt and 3.4, 2.4, 1.0 and 0.9 MHz/V at ss, within the budget (blocks bench, schematic, commit c902d3b). The bench did not run at ff on that commit. Neither trial is in the circuits, which still give the first table. A third trial, with the old gate-bias amplifier behind a 2 kHz low-pass returned to vdd, the loop filter on vdd and the bank switches held at vdet, gave 0.7 to 2.1 MHz/V at every corner and frequency (blocks bench, schematic, commit eea0aec), but it left the operating point of other decks fragile and was not taken either. The note on supply pushing through the coupling capacitors gives its table.

The figure is a design budget of the plan, not a row of the specification.
