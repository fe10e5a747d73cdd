# Pump gain levels read about 0.9 V after one warm-up

The pump bench's gain reading ran three levels about 0.9 V from the presets and, where any of them had not settled, a warm-up at the lock point that they showed and the set once more from the warm-up's end. Every sample's levels now start from one warm-up at 0.9 V, the level at which the presets were taken, which itself starts from the presets. With the first set kept about 0.9 V, the gain runs of the 8 samples at tt fell only from 3,220 to 3,020 simulated ns (76 to 68 runs), and sample 2 rose from 315 to 430 ns.

Mismatch moves the lock point at tt to between 0.92 and 1.16 V, outside the levels of 0.8 to 1.0 V in five of the eight samples. For a lock point outside the levels the routine's estimate is a straight line from the nearer end. The band's gain rises with vctrl and that line overshot (1.208 V for a lock point at 1.162 V in sample 1). Four samples read two added sets.

The first set was then centred where the warm-up's settled frequency put 3.2 GHz at a guessed 70 MHz/V, the mean slope from 0.9 V to the lock points at tt. The gain runs at tt took 2,180 ns in 44 runs, but at ss they took 2,975 ns in 53 runs against 2,675 ns in 65 before. The slope from 0.9 V to the lock point reaches 109 MHz/V at ss, and the first set of two samples was aimed 0.06 to 0.07 V past their lock points. Their top levels, 0.29 and 0.30 V above the warm-up, moved 1.06 and 1.04 % over the window at 35 ns, and all three levels were run again to 115 ns.

The guess is now 110 MHz/V, the steepest slope seen, so that a first set falls short of the lock point and lies no further from the warm-up than a set centred on it. The gain runs then took 2,495 ns in 53 runs at tt, where seven samples read one more set centred on the lock point, and 1,865 ns in 35 runs at ss, where one did.
