# varactor gate levels late at ss and -40 C

At the crossing of ss with 1.71 V and -40 C the varactor gate levels were still moving 8 us after bias_en, and the blocks bench stopped on them (blocks, `make crossings`, schematic, the commit before this note and the same at 5f050f1). They reached 1.39 V only about 6 us after bias_en, where the band search starts at 2.6 us. Two switches that bypass slow filters at enable hardly conducted there. The pass gate that bypasses vvar's 12 kHz filter in bias, standard-threshold devices at a 1.1 V level, left vvar 40 mV short when its window closed, and the pfet that bypasses the gate-bias source filter in vco_core, 0.42/1 um of standard threshold with 1 V of gate drive, took some 3 us to pull 4 pF down.

Both are now lvt devices (the vvar pass gate as a 1/0.15 um nfet and a 2/0.35 um pfet, the vco_core bypass as a 0.42/0.35 um pfet). The gate levels are within 5 mV 2.10 us after bias_en at that crossing, 1.56 us at tt and 1.22 us at ff with 1.71 V and 125 C (blocks enable deck, schematic).
