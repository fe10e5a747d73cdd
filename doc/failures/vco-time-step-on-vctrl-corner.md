# vco bench stopped where a vctrl corner fell on the step grid

The vco bench stopped in band 30 at ss with "timestep too small" at 80 ns, where vctrl starts its step from 1.0 to 1.4 V (vco bench, ss, signoff sim, commit ab761a3). The maximum step was 7.04 ps, written with four digits, and the 19.8 ns between the last two corners of the vctrl source was exactly 2812.5 steps. The same deck ran to its end with a 7.041 ps step, and also with the corner moved by 3 ps, so the circuit was not at fault.

Both vco benches now write the step with six digits and shorten it by 0.1 % at a time until no interval between the corners of their sources (the start kick, vctrl and the tail step) lies within a twentieth of a multiple of half a step. A shorter step keeps the rule of at least 50 steps a cycle. Across the 96 bands and corners the step is shortened by at most 1 %.

## Too few steps at a crossing

The step is set from a table of the highest frequency of bands 0 and 31 at each sign-off corner, and the benches check that every measured frequency got at least 50 steps a cycle. The table was first looked up by process, so at the crossing of ss with res and cap low, where band 0 reaches 3.66 GHz against 3.39 GHz at the ss corner, vco_swing stopped with 47.3 steps a period (`make crossings`, commit 364d654). The table is now looked up by corner name, and any corner that it does not name takes the fastest of its rows.
