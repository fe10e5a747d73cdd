# The blocks bench read the gain one band off the search's band at tt

In the CI run of commit d4b99d8, after the bank units were grown, the blocks bench read band 13 at tt, whose lock point lies at 0.639 V, 0.26 V below vmid, and gave 93.4 MHz/V there, where the vco bench kept band 14 at 0.928 V and 56.1 MHz/V. The blocks bench chose its band from a fit to the frequencies of bands 0, 16 and 31 at vmid, and with a band step of about 0.4 V at the lock point's gain the fit's error was enough to pick the neighbour. The model's rows and the loop benches ran on that reading: the bandwidth at tt was 2.59 MHz.

Fix: the blocks bench, and the loop benches that run its code, read the neighbour towards vmid too when the fitted band's lock point lies more than half a band step from vmid, and keep the band whose lock point lies nearer vmid, as the vco bench does (vco.searched_band). At tt it then keeps band 14 at 0.970 V, 58.6 MHz/V, and the bandwidth is 1.62 MHz (`signoff sim signoff/slake.toml blocks --corner tt`, commit 460e83f with this change).
