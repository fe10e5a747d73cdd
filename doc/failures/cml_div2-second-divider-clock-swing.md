# cml_div2 second divider balanced at hot ff with low res

At ff_hot_low (ff, 1.71 V, 125 C, res and cap low) the first divider divided the 3.2 GHz tank, but the second one stayed at its balanced state with both outputs near 1.53 V and 2.7 mV apart, so fb never toggled (blocks bench, ff_hot_low, schematic, commit 22bb7e0). The divider deck failed the same way at ss_passives_low (ss, 1.71 V, 125 C, res and cap low). The clock pairs have no tail source, so the latch current, and with it the gain that lifts a latch off the balanced state, follows the clock swing at the gates. The second divider is clocked by the first one's output, which was 0.52 V peak to peak on each side at ff_hot_low against 0.6 V at tt. The 5 x 5 um coupling capacitors passed 0.58 of it to the clock gates (about 37 fF of gate and wire), and the 460 ohm loads (at tt) were 414 ohm there. With hot devices on top, the latch gain in the hold phase fell below what regeneration needs.

The coupling capacitors are now 7 x 7 um, which passes 0.73 of the input swing to the clock gates, and the loads are 540 ohm at tt and 488 ohm at ff_hot_low (res_high_po, 2 x 2.1 um). The gate bias corner with the 20 kohm bias resistors moves from about 150 MHz to about 60 MHz. Each change alone left too little margin in the divider deck with the tank swing cut to 0.25 V a side (divider deck of the blocks bench run directly with ngspice, commit 70103a3 with the trial circuits). The larger loads alone failed at ff_hot_low from 0.3 V down, and 8 x 8 um capacitors alone failed at ss_passives_low. Doubling the clock current at rest made the first divider divide wrongly at 0.25 V of tank swing at ff_hot_low, because the clock no longer steered the current fully between track and hold.

With both changes, both dividers divide at tt, ss, ff and the four crossings with 0.2, 0.25 and 0.4 V of tank swing at 3.2 GHz, and with 0.25 V at 4 GHz at tt, ss, ss_cold and ss_passives_low. The blocks bench now runs through at all seven corners, where it stopped at ff_hot_low and ss_passives_low before. The input capacitance of the first divider, which loads the tank, rose from 22.1 to 27.8 fF on each side (at rest bias, 3.2 GHz, tt). The lock band sits about 3 MHz lower, so the lock point moves up the varactor curve and the VCO gain there changes with it (80.7 to 79.8 MHz/V at tt, 85.4 to 77.8 MHz/V at ff with vctrl 0.94 to 0.98 V). The bandwidth row at ff_hot_low is missed with either input capacitance, at 3.22 MHz with the larger loads alone and at 3.11 MHz with both changes (blocks bench, ff_hot_low, schematic), so that miss does not come from the divider.

| Corner | div1 delay before (ps) | after | div2 delay before (ps) | after | divider jitter before (fs) | after | current before (mA) | after |
|---|---|---|---|---|---|---|---|---|
| tt | 37.7 | 44.5 | 31.9 | 40.7 | 191 | 147 | 4.47 | 5.45 |
| ss | 45.7 | 53.0 | 40.8 | 51.9 | 275 | 214 | 3.82 | 4.46 |
| ff | 29.7 | 36.2 | 22.9 | 30.5 | 135 | 103 | 5.56 | 6.80 |
| ss_cold | 41.5 | 47.7 | 37.4 | 45.7 | 146 | 114 | 4.61 | 5.71 |
| ff_hot_low | fails | 41.0 | fails | 34.9 | fails | 197 | 4.29 | 5.00 |
| ss_passives_low | fails | 42.5 | fails | 36.4 | fails | 223 | 4.03 | 4.67 |
| ff_passives_high | 38.9 | 45.3 | 34.3 | 43.9 | 120 | 101 | 5.71 | 6.73 |

The delays and jitter come from the blocks bench (schematic), before at commit 70103a3 and after at the commit that adds this note, except ff_hot_low before (commit 22bb7e0). The divider currents are the supply currents of the two dividers together with 0.4 V of tank swing (divider deck of the blocks bench run directly with ngspice, commit 70103a3 with the trial circuits). The larger swing of the second divider's output also lowers the converter delay, by about 11 ps at tt and ss.
