Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, the pump bench with two fixed-seed mismatch samples. The runs are schematic simulations made by `make crossings` at commit d4f0d6d, through `signoff sim` on benches/crossings.toml. This page is generated from their tables by benches/crossings_table.py.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - ss_cold
     - ss, 1.71 V, -40 C, res and cap high
   * - ff_hot_low
     - ff, 1.71 V, 125 C, res and cap low
   * - ss_passives_low
     - ss, 1.71 V, 125 C, res and cap low
   * - ff_passives_high
     - ff, 1.89 V, -40 C, res and cap high

blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Figure
     - Status
   * - ff_hot_low
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.56159 ps
     - met on the schematic
   * - ff_hot_low
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.56159 ps
     - met on the schematic (stretch)
   * - ff_hot_low
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 3.2649 MHz
     - missed on the schematic
   * - ff_hot_low
     - closed-loop peaking (model)
     - at most 2
     - 0.98484 dB
     - met on the schematic
   * - ff_hot_low
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 14.31 us
     - met on the schematic
   * - ff_hot_low
     - bring-up code from reset to its lock report (model)
     - at most 30
     - us
     - not measured
   * - ff_hot_low
     - bring-up code reports a failed search when the bank cannot reach the target, 1 if so (model)
     - at least 1
     - none
     - not measured
   * - ff_hot_low
     - supply current of the top level with bias_en, vco_en and pump_en low (transistors)
     - at most 10
     - 23.727 uA
     - missed on the schematic
   * - ff_passives_high
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.5462 ps
     - met on the schematic
   * - ff_passives_high
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.5462 ps
     - met on the schematic (stretch)
   * - ff_passives_high
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 2.1766 MHz
     - met on the schematic
   * - ff_passives_high
     - closed-loop peaking (model)
     - at most 2
     - 0.962 dB
     - met on the schematic
   * - ff_passives_high
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 16.73 us
     - met on the schematic
   * - ff_passives_high
     - bring-up code from reset to its lock report (model)
     - at most 30
     - us
     - not measured
   * - ff_passives_high
     - bring-up code reports a failed search when the bank cannot reach the target, 1 if so (model)
     - at least 1
     - none
     - not measured
   * - ff_passives_high
     - supply current of the top level with bias_en, vco_en and pump_en low (transistors)
     - at most 10
     - 0.0080564 uA
     - met on the schematic
   * - ss_cold
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.72116 ps
     - met on the schematic
   * - ss_cold
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.72116 ps
     - met on the schematic (stretch)
   * - ss_cold
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 1.7562 MHz
     - met on the schematic
   * - ss_cold
     - closed-loop peaking (model)
     - at most 2
     - 1.1265 dB
     - met on the schematic
   * - ss_cold
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 14.96 us
     - met on the schematic
   * - ss_cold
     - bring-up code from reset to its lock report (model)
     - at most 30
     - us
     - not measured
   * - ss_cold
     - bring-up code reports a failed search when the bank cannot reach the target, 1 if so (model)
     - at least 1
     - none
     - not measured
   * - ss_cold
     - supply current of the top level with bias_en, vco_en and pump_en low (transistors)
     - at most 10
     - 0.0016355 uA
     - met on the schematic
   * - ss_passives_low
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.67785 ps
     - met on the schematic
   * - ss_passives_low
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.67785 ps
     - met on the schematic (stretch)
   * - ss_passives_low
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 2.0391 MHz
     - met on the schematic
   * - ss_passives_low
     - closed-loop peaking (model)
     - at most 2
     - 1.3898 dB
     - met on the schematic
   * - ss_passives_low
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 14.48 us
     - met on the schematic
   * - ss_passives_low
     - bring-up code from reset to its lock report (model)
     - at most 30
     - us
     - not measured
   * - ss_passives_low
     - bring-up code reports a failed search when the bank cannot reach the target, 1 if so (model)
     - at least 1
     - none
     - not measured
   * - ss_passives_low
     - supply current of the top level with bias_en, vco_en and pump_en low (transistors)
     - at most 10
     - 0.86152 uA
     - met on the schematic

pump
----

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Figure
     - Status
   * - ff_hot_low
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -74.52 dBc
     - met on the schematic
   * - ff_hot_low
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -74.52 dBc
     - met on the schematic (stretch)
   * - ff_hot_low
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 7.47 ps
     - met on the schematic
   * - ff_passives_high
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -96.95 dBc
     - met on the schematic
   * - ff_passives_high
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -96.95 dBc
     - met on the schematic (stretch)
   * - ff_passives_high
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 14.78 ps
     - met on the schematic
   * - ss_cold
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -73.89 dBc
     - met on the schematic
   * - ss_cold
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -73.89 dBc
     - met on the schematic (stretch)
   * - ss_cold
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 26.23 ps
     - met on the schematic
   * - ss_passives_low
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -64.58 dBc
     - met on the schematic
   * - ss_passives_low
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -64.58 dBc
     - met on the schematic (stretch)
   * - ss_passives_low
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 29.89 ps
     - met on the schematic

vco
---

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Figure
     - Status
   * - ff_hot_low
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 3.0359 GHz
     - met on the schematic
   * - ff_hot_low
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.708 GHz
     - met on the schematic
   * - ff_hot_low
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 86.2 %
     - met on the schematic
   * - ff_hot_low
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.7209 V
     - met on the schematic
   * - ff_passives_high
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 2.7285 GHz
     - met on the schematic
   * - ff_passives_high
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.4286 GHz
     - met on the schematic
   * - ff_passives_high
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 78.6 %
     - met on the schematic
   * - ff_passives_high
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.8963 V
     - met on the schematic
   * - ss_cold
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 2.7892 GHz
     - met on the schematic
   * - ss_cold
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.4665 GHz
     - met on the schematic
   * - ss_cold
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 69.2 %
     - met on the schematic
   * - ss_cold
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.7188 V
     - met on the schematic
   * - ss_passives_low
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 3.1046 GHz
     - met on the schematic
   * - ss_passives_low
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.7303 GHz
     - met on the schematic
   * - ss_passives_low
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 79.2 %
     - met on the schematic
   * - ss_passives_low
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.7239 V
     - met on the schematic

vco_swing
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Figure
     - Status
   * - ff_hot_low
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 3.97 %
     - met on the schematic
   * - ff_hot_low
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 2.761
     - met on the schematic
   * - ff_hot_low
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 1.82 %
     - met on the schematic
   * - ff_passives_high
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 1.65 %
     - met on the schematic
   * - ff_passives_high
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 2.156
     - met on the schematic
   * - ff_passives_high
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 1.43 %
     - met on the schematic
   * - ss_cold
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 3.8 %
     - met on the schematic
   * - ss_cold
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 1.84
     - met on the schematic
   * - ss_cold
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 1.43 %
     - met on the schematic
   * - ss_passives_low
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 2.33 %
     - met on the schematic
   * - ss_passives_low
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 2.376
     - met on the schematic
   * - ss_passives_low
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 1.91 %
     - met on the schematic

Band across temperature
-----------------------

The band that the search finds at one temperature end stays in use when the die warms or cools. Each line gives the band found at 3.2 GHz nearest vmid at one end of the temperature range and the tuning voltage that the same band needs at the other end, from the vco bench's tuning curves (benches/band_drift.py).

.. list-table::
   :header-rows: 1

   * - Corner
     - Found at
     - Band
     - vctrl there (V)
     - vctrl at the other end (V)
   * - ss
     - -40 C
     - 9
     - 0.766
     - 1.316
   * - ss
     - 125 C
     - 8
     - 0.990
     - 0.475
   * - ff
     - -40 C
     - 25
     - 0.865
     - 1.261
   * - ff
     - 125 C
     - 23
     - 0.892
     - 0.628

