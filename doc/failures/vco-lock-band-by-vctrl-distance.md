# vco bench kept another band than the search at ff

On the compact core the vco bench kept band 21 at ff (lock point 0.817 V, 89.3 MHz/V) where the blocks bench and the model's search settle on band 22 (1.086 V, 48.3 MHz/V), with vmid at 0.943 V (CI run of commit 937cd01). The vco bench's gain at ff was then 85 % over the blocks bench's.

Cause: benches/vco.py (searched_band) kept the band whose lock point lay nearest vmid in vctrl. The search's last comparison counts both bands with vctrl held at vmid and keeps the one whose count lies nearer the target, which is a comparison of frequency offsets. Band 21 lies 0.126 V from vmid and band 22 0.143 V, but at their gains that is 11.2 MHz against 6.9 MHz at vmid.

Fix: searched_band keeps the band whose gain times the distance of its lock point from vmid is least. tests/test_vco_benches.py holds the ff case both ways round and with the gains swapped. In the CI run of commit 27b5f45 the vco bench keeps band 22 at ff with 48.07 MHz/V, within 0.4 % of the blocks bench's 48.27, and tt and ss did not change.
