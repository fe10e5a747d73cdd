# slake_ctrl's walk decision longer than a reference cycle at the slow corner

The first flow run of slake_ctrl (sky130hd, ss_100C_1v60 Liberty with the kit's largest wiring RC, 5 % derate) left a setup slack of -1.72 ns on 67 endpoints, all in the sequencer. The worst path ran from center_count through the three distances from the target, the comparison of the neighbours, the band step and the failure rules to the next state and wait_cycles: 11.4 ns of logic against the 10 ns reference period. Timing repair after the clock tree and after global routing resized 597 cells and inserted 120 buffers and still left -1.86 ns, since the depth was in the logic. The fresh-count check (tap_count - snapshot, then its distance from the target) met with 0.00 ns to spare.

Fix: the walk's decision is registered in two stages. The first takes each count's distance from the target, the two band-step differences and the end-band rules (a zero count, the wrong side); the second takes the move and the failure rules. A walk decision is taken only once both stages follow the counts, two cycles after each change of a count or of the centre, which adds a few reference cycles to a search of thousands and does not change its outcome. The fresh-count check is one sum, result - target + 1, held to 0 to 2. The next flow run left 0.422 ns of setup slack at the slow corner and 0.135 ns of hold slack at the fast one, and the logic bench still met every case with the lock cycle within 1 of the model's at WINDOW 8 and 9.
