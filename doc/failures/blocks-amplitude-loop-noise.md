# blocks amplitude-loop noise read from step runs

The blocks bench reads the amplitude loop's sources from runs of the lock band started from its presets, each with one source stepped at 65 ns. The first reading took the frequency before the step as its base. The runs are still settling from their start at that point: at ss in band 7 the frequency rose by 0.3 MHz over the 45 ns before the step, and vdet fell by about 5 mV over the 150 ns after it, in every run alike. That drift was as large as the settled response to the tail step. Each step is therefore read against a fourth run with the same breakpoints and no step, and the difference is exactly zero up to the step.

The set point's noise deck holds the tank still, so the detector sees no swing and the amplifier cannot balance by itself. A slow pull on both detector nodes sets amp_out to its running level. With a pull of 1 mS or more, the operating point at ss settled with hold and the replica at vdd, where the gain from the tap to amp_out was 0.008 instead of 60, and every source referred to the set point read about 8000 times too high. The pull is now 0.1 mS, which balances hold within 3 mV of the replica at ss and tt, and the bench fails when the two lie 20 mV or more apart.

With the loop closed, vdet is the largest source in the jitter estimate: 59 % of 1.13 ps at ss and 55 % of 0.91 ps at tt (blocks bench, CI run of commit a0fff41, extracted core). Its density at 1 MHz is 450 nV/sqrt(Hz) at ss with its loads, and it reaches the frequency at 29 MHz/V settled, through the open bank junctions and through the set point.
