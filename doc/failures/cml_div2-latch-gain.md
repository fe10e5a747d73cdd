# cml_div2 division dying out for lack of latch gain

With 8 um track and regeneration pairs and 360 ohm loads, a divider started from a forced output state toggled for a few cycles, and then its swing shrank to nothing. The small-signal gain of each latch at rest was 0.9. Widening both pairs to 16 um made the first divider work at 0.4 V of tank swing. The second divider, on 15 uA and driven through the coupling capacitors by the first, still failed when the tank swing was cut to 0.3 V. Raising the loads to 460 ohm restored division down to 0.25 V of tank swing at ss (3.5 GHz) and ff (2.9 GHz).
