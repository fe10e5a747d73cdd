Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, the pump bench with two fixed-seed mismatch samples. The runs are transistor-level simulations, with vco_core as its extracted drawing and every other block as its schematic, made by `make crossings` at commit 27b5f45, through `signoff sim` on benches/crossings.toml. This page is generated from their tables by benches/crossings_table.py.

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
     - 0.49621 ps
     - met on the schematic
   * - ff_hot_low
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.49621 ps
     - met on the schematic (stretch)
   * - ff_hot_low
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 1.9734 MHz
     - met on the schematic
   * - ff_hot_low
     - closed-loop peaking (model)
     - at most 2
     - 1.4075 dB
     - met on the schematic
   * - ff_hot_low
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 14.35 us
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
     - 21.804 uA
     - missed on the schematic
   * - ff_passives_high
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - ps
     - not measured
   * - ff_passives_high
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - ps
     - not measured (stretch)
   * - ff_passives_high
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - MHz
     - not measured
   * - ff_passives_high
     - closed-loop peaking (model)
     - at most 2
     - dB
     - not measured
   * - ff_passives_high
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - us
     - not measured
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
     - uA
     - not measured
   * - ss_cold
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.92626 ps
     - met on the schematic
   * - ss_cold
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.92626 ps
     - met on the schematic (stretch)
   * - ss_cold
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 1.3808 MHz
     - met on the schematic
   * - ss_cold
     - closed-loop peaking (model)
     - at most 2
     - 1.3389 dB
     - met on the schematic
   * - ss_cold
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 17.63 us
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
     - 0.00099108 uA
     - met on the schematic
   * - ss_passives_low
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.65607 ps
     - met on the schematic
   * - ss_passives_low
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.65607 ps
     - met on the schematic (stretch)
   * - ss_passives_low
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 1.773 MHz
     - met on the schematic
   * - ss_passives_low
     - closed-loop peaking (model)
     - at most 2
     - 1.5447 dB
     - met on the schematic
   * - ss_passives_low
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 17 us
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
     - 0.75274 uA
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
     - -71.48 dBc
     - met on the schematic
   * - ff_hot_low
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -71.48 dBc
     - met on the schematic (stretch)
   * - ff_hot_low
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 8.99 ps
     - met on the schematic
   * - ff_passives_high
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -92.87 dBc
     - met on the schematic
   * - ff_passives_high
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -92.87 dBc
     - met on the schematic (stretch)
   * - ff_passives_high
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 15.09 ps
     - met on the schematic
   * - ss_cold
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -78.23 dBc
     - met on the schematic
   * - ss_cold
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -78.23 dBc
     - met on the schematic (stretch)
   * - ss_cold
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 25.9 ps
     - met on the schematic
   * - ss_passives_low
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -66.65 dBc
     - met on the schematic
   * - ss_passives_low
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -66.65 dBc
     - met on the schematic (stretch)
   * - ss_passives_low
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 29.02 ps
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
     - 2.992 GHz
     - met on the schematic
   * - ff_hot_low
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.6357 GHz
     - met on the schematic
   * - ff_hot_low
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 65 %
     - met on the schematic
   * - ff_hot_low
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.7202 V
     - met on the schematic
   * - ff_passives_high
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 2.7155 GHz
     - met on the schematic
   * - ff_passives_high
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.4119 GHz
     - met on the schematic
   * - ff_passives_high
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 53.5 %
     - met on the schematic
   * - ff_passives_high
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.8949 V
     - met on the schematic
   * - ss_cold
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 2.7688 GHz
     - met on the schematic
   * - ss_cold
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.4395 GHz
     - met on the schematic
   * - ss_cold
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 28.8 %
     - missed on the schematic
   * - ss_cold
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.7181 V
     - met on the schematic
   * - ss_passives_low
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 3.0476 GHz
     - met on the schematic
   * - ss_passives_low
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.65 GHz
     - met on the schematic
   * - ss_passives_low
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 45.9 %
     - met on the schematic
   * - ss_passives_low
     - largest gate-drain, gate-source and drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (transistors)
     - at most 1.98
     - 1.7204 V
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
     - 8.14 %
     - met on the schematic
   * - ff_hot_low
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 2.595
     - met on the schematic
   * - ff_hot_low
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 1.03 %
     - met on the schematic
   * - ff_passives_high
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 4.32 %
     - met on the schematic
   * - ff_passives_high
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 2.009
     - met on the schematic
   * - ff_passives_high
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 0.81 %
     - met on the schematic
   * - ss_cold
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 2.27 %
     - met on the schematic
   * - ss_cold
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 1.719
     - met on the schematic
   * - ss_cold
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 0.79 %
     - met on the schematic
   * - ss_passives_low
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 5.56 %
     - met on the schematic
   * - ss_passives_low
     - small-signal loop gain of the pair over the tank loss before oscillation starts, least of bands 0, 15 and 31 (transistors)
     - at least 1.5
     - 2.242
     - met on the schematic
   * - ss_passives_low
     - change of the swing set point with 5 fF more on each detector node (transistors)
     - at most 3
     - 1.07 %
     - met on the schematic

Band across temperature
-----------------------

The band that the search finds at one temperature end stays in use when the die warms or cools. Each line gives the band found at 3.2 GHz nearest vmid at one end of the temperature range and the tuning voltage that the same band needs at the other end, from the vco bench's tuning curves (benches/band_drift.py). Where the band no longer reaches 3.2 GHz at the other end, the last column gives how far the target lies above the top of its range there (below its bottom when negative).

.. list-table::
   :header-rows: 1

   * - Corner
     - Found at
     - Band
     - vctrl there (V)
     - vctrl at the other end (V)
   * - ss
     - -40 C
     - 8
     - 0.758
     - 1.333
   * - ss
     - 125 C
     - 7
     - 0.864
     - out of reach by -5.8 MHz
   * - ff
     - -40 C
     - 21
     - 0.968
     - 1.284
   * - ff
     - 125 C
     - 19
     - 0.934
     - 0.619

