# vco_swing read the swing while it still rang after the tail step

With the swing drift over each reading window checked, vco_swing failed at ff and -40 C in the CI run of commit 3a1b023: in band 0 the swing still moved 1.15 % over the 20 ns window that ends 100 ns after the 15 % tail step. The amplitude loop rings longest at -40 C (see the note on its ringing). Run on to 305 ns, the same deck moved under 0.7 % over every window that ends from 175 ns on and under 0.2 % from 195 ns, and the swing there was 1.666 V against 1.652 V at 165 ns.

A band whose swing has not settled over the window that ends its run at 165 ns is now run once more to 225 ns and read there; the bench fails and says so if it has not settled then either. The bench prints how many bands needed the longer run (long_runs).
