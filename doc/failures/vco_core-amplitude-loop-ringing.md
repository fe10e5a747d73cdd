# vco_core amplitude loop ringing after the tail rebalance

With the main tail cut to 1.6 mA the auxiliary tail carries about half the current at tt, where the drive transistor's transconductance is higher, and its drive was also widened. The loop gain rose by nearly two, and with the 0.52 pF compensation capacitor the swing rang at about 28 MHz, between 1.58 and 2.06 V at ff and -40 C, and had not settled 200 ns after start-up. The hold and replica voltages still agreed on average, so only the peak-to-peak swing read wrong. The compensation capacitor on amp_out was raised to 1.8 pF, which keeps the crossover well below the hold pole (about 60 MHz), the auxiliary gate pole and the tank envelope pole. The swing now settles to within 1 % about 140 ns after start-up, and about 70 ns after the 15 % tail step, whose first excursion is near 5 %.
