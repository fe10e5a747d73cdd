# Crossings on the compact core

The first `make crossings` on the extracted compact core (benches of commit 937cd01) measured few of the oscillator rows.

- vco_swing gave no figure at ff_hot_low, ss_passives_low and ff_passives_high, because its swing still moved by 1.1 to 14.7 % over the reading windows. Its runs started from the presets of the nearest sign-off row of the same process, which lay 0.18 V away in supply at ff_hot_low and at the other resistor and capacitor corner at the other two. `make presets` now also runs every crossing at -40, 27 and 125 C, the table has a corner column, and a run takes its own corner's rows before those of its process. The sign-off corners' rows came out the same to the last digit. At ff_passives_high and -40 C the presets run overflowed the varactor model in bands 15 and 31, and it now takes the blocks bench's solver settings, each only after the one before stopped on the overflow.
- The pump bench stopped at ff_hot_low, ss_passives_low and ff_passives_high, because it ran every crossing in the band of its process, which no longer reaches 3.2 GHz there (band 7 at ss_passives_low lies at 3.40 to 3.42 GHz). Each crossing now runs in the band that the model's search settled on there in the blocks bench, and at ff_passives_high, where that bench stopped, in the vco bench's lock band.
- benches/band_drift.py stopped the page, since band 7, found at ss and 125 C, does not reach 3.2 GHz at -40 C. It now prints how far the target lies beyond the band's range, and the page shows it (signoff/pending, band_temperature_drift_ss).
- The blocks bench at ff_passives_high did not finish. The operating point of its VCO noise deck overflowed the varactor model with its first two solver settings, and with the third ngspice fell back to a transient operating point that ran for over 8 minutes in both crossings runs, so it was stopped. This is still open (signoff/pending, crossing_blocks_ff_passives_high).

With these fixes the crossings run of commit 27b5f45 measured every row of the vco, vco_swing and pump benches at all four crossings and of the blocks bench at three (doc/crossings.rst).
