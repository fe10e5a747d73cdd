# vco_core halves unbalanced by the stacked tank

The stacked core's halves are mirror images about the axis, and the tank sheets cover each half, so anything under a sheet that differs between the halves loads tank_p and tank_n differently. The merged extraction gave these couplings on the way (`make layout`):

| Drawing | Wiring on tank_p and tank_n (fF) | Gate to tail (fF) |
|---|---|---|
| Detectors next to the pair, the sheet over their capacitor's column only | 488.58 and 488.68, 0.02 % | 29.82 and 29.62, 0.65 % |
| Detectors at the far end, their capacitors placed after each half's own devices | 440.04 and 439.15, 0.20 % | 30.51 and 30.41, 0.31 % |
| Both detector capacitors at the same distance from the axis | 438.27 and 437.99, 0.06 % | 30.51 and 30.41, 0.31 % |
| Stack set back 6 um further from the pair, the sheet over the detector capacitor only | 429.06 and 429.10, 0.01 % | 29.96 and 29.87, 0.31 % |

Next to the pair, the detector cell also holds the hold devices (xch and xreset_hold in the p half, xpull_hold and xota_b in the n half), and the pair's drain bars, which the half-turn drawing puts on opposite sides of the pair, coupled to them unequally. Moved to the far end, beyond the coil's terminals, each half's detector capacitor sat after that half's own devices, which are of different widths, so the two capacitors were 2 um apart in distance from the axis. The sheet also covered the detector cell's channel, where hold, amp_out and enb coupled 0.2 to 0.5 fF to each tank net by different amounts.

Fix: the detector cell stands at the stack's far end with both capacitors beyond the wider half's devices, the sheet there covers the capacitor alone, and the stack starts 6 um further from the pair's bars. The tank nets are then within 0.01 %. The gate to tail and gate to vss figures are whole-net couplings of the tank nets now that the sheets carry them, and stay within 0.31 % and 0.16 %.
