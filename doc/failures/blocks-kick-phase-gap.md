# blocks impulse sensitivity kicks leaving a gap in phase

At the crossing of ff with 1.71 V and 125 C the blocks bench stopped with "fourier fit: the samples leave a gap of 71 degrees". The 20 charge kicks were timed on the 3.2 GHz period and stepped through the cycle seven twentieths at a time, so neighbours in phase were struck up to 19 kicks, about 190 cycles, apart. The band ran at 3.197 GHz, 0.09 % slow, and over 190 cycles that is a sixth of a cycle of drift between neighbours. The trial that hung the gate levels from vdd met the same stop at ff and ss.

The kicks are now timed on the band's own period at the tuning voltage of the run, read from the three runs of the lock band, and they step out from phase zero both ways (0, 1, -1, 2, -2 and so on), so that neighbours in phase are struck at most two kicks apart. A period error of 0.4 % then leaves every gap under the 60 degrees that a fit of three harmonics needs (tests/test_blocks_bench.py). At tt the bench gives gamma_rms of 0.796 against 0.808 with the old timing, and the same 0.60 ps jitter estimate (blocks bench, tt, schematic, commit 22bb7e0).
