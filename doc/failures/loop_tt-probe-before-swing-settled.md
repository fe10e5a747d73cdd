# loop_tt tuning probe read before the swing settled

The first whole-loop run took its preset tuning voltage from two 60 ns open-loop probes at 0.75 and 1.05 V. The amplitude loop had no preset and was still building the swing, so the probes read 47 MHz/V and put the lock point at 1.40 V. The loop then settled at 1.20 V, with a 450 ps excursion on the way, and still ended within 26 ps over the last 20 reference cycles. The tank was also started by an .ic of 0.2 V either side of vdd, which drives about 100 mA through the coil's series resistance in the operating point. The probes now run 100 ns with amp_out and tail preset and measure over the last 40 ns, and the tank is started by a 2 mA, 200 ps current kick.
