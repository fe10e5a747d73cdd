# Bandwidth over 3 MHz in the lock band away from the lock point

The blocks bench now sweeps the lock band over vctrl 0.4 to 1.4 V in one run and gives the model's bandwidth and peaking at the local gain between neighbouring levels, 0.05 V apart, from 0.55 to 1.25 V, with the bench's own pump current and filter. At tt (blocks bench, CI run of commit a0fff41) band 14 reads 48.7 MHz/V at 0.875 V and 108.0 MHz/V at 0.575 V, so the bandwidth runs from 1.36 to 3.02 MHz and the peaking reaches 1.58 dB. At the lock point (0.966 V, 58.5 MHz/V) the bandwidth row reads 1.62 MHz and is met, but a loop that locks below about 0.58 V in this band runs over the 3 MHz limit.

The cause is the tuning curve's shape. The two varactor groups of the first cut, 0.8 V apart, leave a valley in the gain between them, so it changes by more than two to one inside one band.

Fix, not yet made: varactor groups spaced by about the C-V step, so that the gain stays within 20 % of its mean over each band's fine range, and a pump current code set from where vctrl settles in the chosen band. Until then the sweep's figures gate nothing, and the bandwidth row is judged at the lock point.
