# Settled gain reads of mismatch samples not settled at 35 ns

The oscillator presets hold the nominal oscillator's settled levels. With mismatch the amplitude loop settles elsewhere and rings on the way. A pump bench sample at tt settled at a swing of 1.71 V against the nominal 1.64 V; its swing moved 1.4 % over the reading window that ends at 35 ns, and 5 of the first 8 samples at tt failed the routine's 1 % check. That sample's frequency at 35 ns lay 1.4 MHz below its settled value.

The first fix ran an unsettled level once more to 75 ns. Starting the later sets' short runs from the levels at which such a run ended was also tried: the same sample's swing still moved 1.3 % over the window at 35 ns, because the start kick suits the nominal swing. In the CI run of commit 3a1b023, 10 of the 24 samples at ss then failed at 75 ns: at ss the swing of a sample rose from 1.52 V at 35 ns to 1.70 V at 100 ns and fell slowly to 1.65 V at 245 ns, moving over 1 % a window up to 75 ns and under 0.3 % from 95 ns on. The same runs showed a second fault: one level of a set passed the check at 35 ns at the trough of that ring, where its frequency lay 2 MHz below its settled value, while the other two were read at the end of longer runs, which would put a 20 MHz/V error into the gain.

The fix that followed ran all three levels of a set again to 115 ns when any of them had not settled at 35 ns. In the CI run of commit be4733f one sample at ff (-40 C) still rang 1.05 % over the window at 115 ns: its swing peaked at 1.96 V at 55 ns and its peaks fell by only about 0.6 a 40 ns ring. Now, when any level of a set has not settled at the end of its run, all three are run again from their start to the next of 35, 115 and 195 ns and read over the window that ends those runs, and every later set of the same band starts at the length last needed, from the levels at which those runs ended. If the 195 ns runs have not settled either, the bench fails and says so. Since mismatch also moves the lock point (0.52 to 1.32 V over the samples), a longer set is centred on the lock point that the unsettled set shows when that lies more than 0.02 V from its centre: before that, most samples read a long set around 0.9 V only to read it again around their lock point, and the pump bench took 3,356 CPU-s in the CI run of commit 3339b09. Each pump sample reads its gain at its own lock point, which mismatch moves from 0.61 to 1.19 V at tt, where the band's gain lies between 51 and 111 MHz/V.
