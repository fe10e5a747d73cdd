# vco_core via2 off the manufacturing grid

With the switch rows joined, DRC of the stacked core flagged two via2 cuts 0.205 um and 0.195 um long, in the kit's KLayout deck (via2.1a) and in Magic's rules (via2.1a + 2 * via2.4). Both sat at x = 0 on the vss jumper of a bank cell. The jumper started at the centre of the last switch row's source bar, which lay halfway between two 5 nm grid points, so the cut's two edges snapped in different directions.

Fix: the jumper's start is snapped to the grid like every other terminal, through the placed device's own terminal method. Both decks then flag only the pending licon.16 of the varactors.
