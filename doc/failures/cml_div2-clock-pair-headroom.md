# cml_div2 clock pair out of saturation with a tail source

The first divider was drawn as a textbook master-slave latch pair, with a tail source under each clock pair and the clock gates AC-coupled and biased from a resistor divider. At 1.71 V there was no room for the load drop, the data pair, the clock pair and the tail. With the clock bias at 0.55 of vdd the tail sat at 0.07 V, and at 0.7 of vdd the clock transistors went into triode at the clock peaks. In both cases the latches did not switch and the outputs stayed balanced at 3.2 GHz. The tail sources were removed. Each clock pair now goes straight to vss, and its gates are biased from the lvt diode on ibn through 20 kohm, so the bias block still sets the current at rest. The supply current then depends on the clock swing, 2.3 to 2.9 mA across the corners with the tank at 0.4 V.
