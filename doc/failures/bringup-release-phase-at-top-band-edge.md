# Bring-up lock lost to the reach check at band 0's top edge

With the target 2 MHz inside band 0's reach, the bring-up code reported lock_failed for every release delay of 3.07 ns or more after the reference edge, at tt on the blocks bench's own table (signoff sim on the code before the fix) and on the ss and ff tables in tests/cases. At ss the target 2 MHz inside band 31's bottom failed the same way at 9.69 ns. fb starts that far behind the reference, and the pump drives vctrl up, but band 0 can run only 2 MHz over the target at 1.4 V and the model's table is flat beyond it, so fb closes the lag by under 6 ps a cycle. Every cycle slips, from the up pulse and from vctrl above 1.45 V (tens of volts in the unclipped model), and the reach check ends the run after 1,024 of them although the target is reachable. With the end slopes continued past 0.4 and 1.4 V every such run locked within 22.1 us, and with vctrl clipped to 0 and 1.8 V on the flat table two runs of twelve still failed at each corner. Fix: the bench's first targets sat 2 MHz inside the bank's own ends, 2.86 and 3.53 GHz at tt, far outside the specified 3.12 to 3.28 GHz. The bench now takes 3.2 GHz, both ends of the specified range and 2 MHz inside either end of the band chosen at 3.2 GHz, each over the same release phases and count phases, and every one of those runs locked (23.74 us at most at tt in the CI run of commit a0fff41, 24.19 us at ss and 25.28 us at ff on the tables in tests/cases). The bank-end cases are not fixed and stay in tests/test_bringup.py as listed misses. A fix would need the VCO measured beyond 0.4 and 1.4 V, or a reach check that waits while the phase still closes.
