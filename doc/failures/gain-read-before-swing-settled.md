# VCO gain read before the swing settled

Every bench read the VCO gain from runs that started with the amplitude loop far from its settled state. The blocks bench read its three tuning runs at 24 to 34 ns while the swing fell from 1.15 to 0.96 V and the frequency rose 0.4 MHz a nanosecond, and its parabola gave 75.8 MHz/V at tt. The vco bench's chord over 0.8 to 1.0 V gave 54.0 MHz/V with its window still moving, and the pump bench's gain deck read 39.5 MHz/V at tt without mismatch while its swing fell. The model behind the bandwidth, peaking, lock-time and jitter rows therefore ran on a loop gain some 45 % high at tt.

The vco, blocks, pump and loop benches now take the gain from one routine (benches/settled_gain.py): the lock band at the lock vctrl and 0.1 V either side, each level read only once the swing's drift over its 10 ns window is under 1 %, or the bench fails and says so. Each level starts from the band's settled node levels (benches/oscillator_presets.csv), which its own runs at each corner and temperature end give, with a start kick that puts about the set point's swing on the tank. From the earlier presets the amplitude loop rang for some 130 ns; from these the frequency lies within 0.2 MHz of its final value from 15 ns on (band 15 at tt).
