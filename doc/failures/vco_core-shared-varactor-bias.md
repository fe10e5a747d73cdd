# vco_core frequency creeping after a tuning step

The two varactor bias levels were first made by one divider each, decoupled by a MIM capacitor, with 12 kohm from each gate to its divider. A step of vctrl pushes charge through the varactors into the gates, and that charge had to leave through the 25 to 48 kohm of the shared divider and its decoupling, a mode of 90 to 180 ns. The frequency was still moving by 1 MHz 80 ns after each step, which would have made the vco bench either slow or wrong in its gain. Each gate now has its own undecoupled divider whose two resistors make 12 kohm in parallel, and a step settles to within 0.1 MHz in about 40 ns. The dividers take about 50 uA from vdd, and one more resistor returns to vvar the current that the low dividers draw from it.
