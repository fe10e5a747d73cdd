# vco_core supply pushing through the coupling capacitors

The transfer from vdd to VCO frequency at the lock point is 36 MHz/V at 10 MHz and 41 MHz/V at 100 MHz (benches/pushing.py, tt, band 13, vctrl 0.9 V, schematic), against the 10 MHz/V that the loop budgets assume. This is still open.

The tank's common mode is vdd, through the centre tap of the coil. Each varactor gate sees its coupling capacitor to the tank, the varactor to its well on vctrl, and its bias resistor. Above the corner of that resistor with the two capacitors, about 13 MHz with 6 kohm, the gate follows the tank's common mode at Cc/(Cc + Cvar), 0.8 to 0.9, while the loop filter holds vctrl to ground. The gate-to-well voltage then moves with vdd, and each group pushes at its own tuning sensitivity (-32 and -25 MHz/V for the upper and lower groups at tt). The path through the tank and the bank switches adds about +4 MHz/V at every frequency.

Moving the gate bias does not help on its own:

- A lower bias resistance raises the corner, but 100 MHz would need about 130 ohm per gate by hand estimate, which would take most of the tank's Q.
- Returning the gate bias to vdd makes the gates follow vdd at every frequency, which gives the full tuning gain as pushing (about 55 MHz/V at tt from the measured gate sensitivities) while vctrl stays on a ground-referred filter.
- A capacitor from the wells to vdd is loop-filter capacitance. Enough of it to make the wells follow the tank would move the filter's upper pole below the loop bandwidth.

The gate and the well must share one reference. Either the loop filter's C1 and C2 return to vdd, so that vctrl follows vdd above the loop bandwidth, and the gate bias levels are then made as vdd less a bandgap-derived drop, or the coil's centre tap and the gate bias are fed from one regulated VCO rail. Both change loop_filter or the top level as well as vco_core and bias.
