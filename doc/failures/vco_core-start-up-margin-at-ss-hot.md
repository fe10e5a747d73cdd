# vco_core start-up margin short in band 31 at ss and 125 C

With the coil's metal loss rising with temperature, the small-signal loop gain of the 36 um pair over the tank loss, at the operating point that precedes oscillation with the auxiliary tail at full drive, was 1.29 in band 31 and 1.51 in band 15 at ss and 125 C (vco_swing drive deck, schematic). Raising the auxiliary tail's limit by 20 % moved it only to 1.31, because the pair, not the current, set the gain. A 48 um pair gave 1.66 and a 60 um pair 2.00. The pair was widened to 54 um in 3 um fingers, which gives 1.84, and the fixed capacitance was trimmed to keep 3.2 GHz between codes 15 and 16 at tt.
