# vco_core switch rows grounded only through the substrate

The first LVS run of the stacked core reported four devices that reached the rest of their net only through the well or substrate, all of them switch rows of bank bits 3 and 4. Those bits draw their switches in two and four rows of 24 fingers, and each row's sources run down to a met2 bar under the row that crosses the axis to the same row of the other half. Only the last row's bar had a jumper to the vss track of the cell's channel, so the other rows' bars met vss through the guard rings and the substrate alone.

Fix: a met2 strap along the axis joins the source bars of every row of a bit, which also makes the bit's vss return one local bar as the cells are meant to have. LVS then matched. The layout fault in tests/faults leaves this strap out.
