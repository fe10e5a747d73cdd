# Settled gain reads of mismatch samples not settled at 35 ns

The oscillator presets hold the nominal oscillator's settled levels. With mismatch the amplitude loop settles elsewhere: a pump bench sample at tt settled at a swing of 1.71 V against the nominal 1.64 V, and its swing rang with a period of about 60 ns, moving 1.4 % over the reading window that ends at 35 ns, so 5 of the first 8 samples at tt failed the routine's 1 % check. That sample's frequency at 35 ns lay 1.4 MHz below its settled value; the swing moved under 0.6 % from 65 ns on.

A level whose window has not settled is now run once more, to 75 ns, and read over the window that ends that run, and every later set of the same band is run that long from the levels at which the long run ended. Starting the short runs from those levels was tried first: the same sample's swing still moved 1.3 % over the window at 35 ns, because the start kick suits the nominal swing, so later sets go straight to the long runs. Each pump sample reads its gain at its own lock point, which mismatch moves from 0.61 to 1.19 V at tt, where the band's gain lies between 51 and 111 MHz/V.
