# Pump gain read from the presets before the swing had settled

Three pump bench samples read their gain from sets that started from the presets and passed the 1 % drift check at 35 ns with a swing some way from where it settles. Read again from sets that start from a settled warm-up, they gave:

| Sample | Swing from the presets (V) | Swing after the warm-up (V) | Lock vctrl (V) | Gain (MHz/V) |
|---|---|---|---|---|
| ss, seed 7 | 1.480 | 1.700 | 1.0454, then 1.0213 | 117.11, then 107.84 |
| ss, seed 6 | 1.630 | 1.552 | 0.8541, then 0.8680 | 70.08, then 72.86 |
| tt, seed 2 | 1.646 | 1.598 | 1.0959, then 1.1045 | 90.21, then 92.17 |

Each of these samples read every set from the presets, since its first set passed the check and no warm-up followed. At ss the swing of a mismatch sample rises for some 100 ns after its start, and a set read on the way passes the check whenever its swing moves less than 1 % over the window, while its frequency can lie 1 to 2 MHz from its settled value. The ss sample with seed 7, read from the ends of 115 ns runs of its levels, gave 106.35 MHz/V at 1.0255 V, and those levels' readings at 35 ns lay within 0.35 MHz of their readings at 115 ns.

Every set of the pump bench now starts from one warm-up run at 0.9 V, which runs from the presets until its own swing settles. The other samples agree with their earlier readings within 0.7 MHz/V and 3.2 mV.
