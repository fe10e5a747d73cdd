Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, the pump bench with two fixed-seed mismatch samples. The runs are schematic simulations made by `make crossings` at commit 364d654, with the vco time-step lookup of commit 554eba5 in the vco and vco_swing runs at ss with res and cap low and at ff with res and cap high and in the band drift runs, through `signoff sim` on benches/crossings.toml. This page is generated from their tables by benches/crossings_table.py.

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
     - 0.55226 ps
     - met on the schematic
   * - ff_hot_low
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.55226 ps
     - met on the schematic (stretch)
   * - ff_hot_low
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 3.109 MHz
     - missed on the schematic
   * - ff_hot_low
     - closed-loop peaking (model)
     - at most 2
     - 1.0155 dB
     - met on the schematic
   * - ff_hot_low
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 17.03 us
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
   * - ff_passives_high
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.54927 ps
     - met on the schematic
   * - ff_passives_high
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.54927 ps
     - met on the schematic (stretch)
   * - ff_passives_high
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 2.7399 MHz
     - met on the schematic
   * - ff_passives_high
     - closed-loop peaking (model)
     - at most 2
     - 0.8241 dB
     - met on the schematic
   * - ff_passives_high
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 16.63 us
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
   * - ss_cold
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.78441 ps
     - met on the schematic
   * - ss_cold
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.78441 ps
     - met on the schematic (stretch)
   * - ss_cold
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 1.9363 MHz
     - met on the schematic
   * - ss_cold
     - closed-loop peaking (model)
     - at most 2
     - 1.0543 dB
     - met on the schematic
   * - ss_cold
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 16.28 us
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
   * - ss_passives_low
     - random jitter 10 kHz to 50 MHz, an estimate (model)
     - at most 1.5
     - 0.68614 ps
     - met on the schematic
   * - ss_passives_low
     - random jitter, stretch, an estimate (model)
     - at most 1.2
     - 0.68614 ps
     - met on the schematic (stretch)
   * - ss_passives_low
     - closed-loop -3 dB bandwidth (model)
     - at least 1.2, at most 3
     - 1.8466 MHz
     - met on the schematic
   * - ss_passives_low
     - closed-loop peaking (model)
     - at most 2
     - 1.5008 dB
     - met on the schematic
   * - ss_passives_low
     - reset to \|phase error\| < 50 ps held 1 us, band search included (model)
     - at most 30
     - 17.22 us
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
     - -73.08 dBc
     - met on the schematic
   * - ff_hot_low
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -73.08 dBc
     - met on the schematic (stretch)
   * - ff_hot_low
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 11.05 ps
     - met on the schematic
   * - ff_passives_high
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -101.22 dBc
     - met on the schematic
   * - ff_passives_high
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -101.22 dBc
     - met on the schematic (stretch)
   * - ff_passives_high
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 19.98 ps
     - met on the schematic
   * - ss_cold
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -81.62 dBc
     - met on the schematic
   * - ss_cold
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -81.62 dBc
     - met on the schematic (stretch)
   * - ss_cold
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 26.25 ps
     - met on the schematic
   * - ss_passives_low
     - reference spur from pump ripple and the VCO gain (transistors, mismatch)
     - at most -42
     - -65.9 dBc
     - met on the schematic
   * - ss_passives_low
     - reference spur, stretch (transistors, mismatch)
     - at most -45
     - -65.9 dBc
     - met on the schematic (stretch)
   * - ss_passives_low
     - static phase error magnitude, untrimmed (transistors, mismatch)
     - at most 40
     - 28.34 ps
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
     - 3.0048 GHz
     - met on the schematic
   * - ff_hot_low
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.6699 GHz
     - met on the schematic
   * - ff_hot_low
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 83.1 %
     - met on the schematic
   * - ff_passives_high
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 2.6687 GHz
     - met on the schematic
   * - ff_passives_high
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.3647 GHz
     - met on the schematic
   * - ff_passives_high
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 75.4 %
     - met on the schematic
   * - ss_cold
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 2.7278 GHz
     - met on the schematic
   * - ss_cold
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.4032 GHz
     - met on the schematic
   * - ss_cold
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 64.4 %
     - met on the schematic
   * - ss_passives_low
     - lowest frequency reached, all bands (transistors)
     - at most 3.12
     - 3.0689 GHz
     - met on the schematic
   * - ss_passives_low
     - highest frequency reached, all bands (transistors)
     - at least 3.28
     - 3.6965 GHz
     - met on the schematic
   * - ss_passives_low
     - least overlap of adjacent bands, as a share of a band (transistors)
     - at least 30
     - 74.7 %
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
     - 6.67 %
     - met on the schematic
   * - ff_passives_high
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 2.91 %
     - met on the schematic
   * - ss_cold
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 5.83 %
     - met on the schematic
   * - ss_passives_low
     - differential swing from its set point, settled before and after a 15 % tail-bias step (transistors)
     - at most 12
     - 3.3 %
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
     - 7
     - 0.991
     - 1.178
   * - ss
     - 125 C
     - 6
     - 0.866
     - 0.700
   * - ff
     - -40 C
     - 21
     - 0.834
     - 0.916
   * - ff
     - 125 C
     - 21
     - 0.916
     - 0.834

