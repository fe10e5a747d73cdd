# vco_core supply pushing through the coupling capacitors

The transfer from vdd to VCO frequency at the lock point is 36 MHz/V at 10 MHz and 41 MHz/V at 100 MHz (benches/pushing.py, tt, band 13, vctrl 0.9 V, schematic), against the 10 MHz/V that the loop budgets assume. Three trials below close it, the third at every corner, but none is in the circuits yet.

The tank's common mode is vdd, through the centre tap of the coil. Each varactor gate sees its coupling capacitor to the tank, the varactor to its well on vctrl, and its bias resistor. Above the corner of that resistor with the two capacitors, about 13 MHz with 6 kohm, the gate follows the tank's common mode at Cc/(Cc + Cvar), 0.8 to 0.9, while the loop filter holds vctrl to ground. The gate-to-well voltage then moves with vdd, and each group pushes at its own tuning sensitivity (-32 and -25 MHz/V for the upper and lower groups at tt). The path through the tank and the bank switches adds about +4 MHz/V at every frequency.

Moving the gate bias does not help on its own:

- A lower bias resistance raises the corner, but 100 MHz would need about 130 ohm per gate by hand estimate, which would take most of the tank's Q.
- Returning the gate bias to vdd makes the gates follow vdd at every frequency, which gives the full tuning gain as pushing (about 55 MHz/V at tt from the measured gate sensitivities) while vctrl stays on a ground-referred filter.
- A capacitor from the wells to vdd is loop-filter capacitance. Enough of it to make the wells follow the tank would move the filter's upper pole below the loop bandwidth.

The gate and the well must share one reference. Either the loop filter's C1 and C2 return to vdd, so that vctrl follows vdd above the loop bandwidth, and the gate bias levels are then made as vdd less a bandgap-derived drop, or the coil's centre tap and the gate bias are fed from one regulated VCO rail. Both change loop_filter or the top level as well as vco_core and bias.

## First trial, gate levels hung from vdd

In the first trial (commits 89e7ca5 to 604d0a0) the loop filter's C1 and C2 returned to vdd through a new port (ref) of loop_filter, and the two gate levels were made inside vco_core as vdd less a drop: a 20 uA copy of the amplifier reference, cascoded, through 16 and 43 kohm of res_high_po from vdd, with 10 and 7 pF from each level to vdd. The levels were 1.50 and 0.69 V at tt, as before, and followed vdd to within 1 and 3 % at 100 kHz. vvar was no longer used by vco_core.

This took the gates out of the transfer. The figure at every frequency then lay within 1 MHz/V of the share that bypasses the gates, which is itself over the budget at tt and ss (blocks bench, schematic, commit 604d0a0 at tt and ss, 498367e at ff).

| Corner | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Bypassing the gates |
|---|---|---|---|---|---|
| tt | 14.3 | 13.6 | 11.5 | 11.3 | 13.6 |
| ss | 25.3 | 24.2 | 22.7 | 22.7 | 24.2 |
| ff | 18.4 | 18.8 | 21.5 | 21.5 | -18.4 |

All figures are in MHz/V. The change also failed in three other ways, so it was not taken into the circuits.

- A drop that is fixed against vdd moves the gate levels against vmid (vdd/2) by half of the corner's supply offset, and the drop itself, a flat current through res_high_po, grows with temperature. The lower level sits 0.31 V below vmid at ss and 0.11 V below it at ff, against 0.21 V at tt, where the divider of vdd kept it within 0.02 V of that at every corner. The gain at the lock point falls from 75.4 to 62.8 MHz/V at ss and rises from 85.4 to 125.1 MHz/V at ff, where the closed-loop bandwidth reaches 3.50 MHz, over its 3 MHz row (blocks bench, commit 604d0a0 at ss and 498367e at ff, against commit 0c0efb3).
- The drop carries the relative noise of the bias block's reference current, mostly from its ptat core, and the varactor bias share of the jitter estimate rises from 4.8 to 23.7 % at tt (0.57 to 0.63 ps) and from 4.7 to 20.7 % at ss (0.73 to 0.80 ps, model estimate, commit 604d0a0). A filter on the sink gate lowers it to 16 %, but the sink current then settles far too slowly after the VCO is enabled, because a small gate error is a large current error near threshold.
- At ff the first guess of the lock point, made with a 70 MHz/V gain, now lands about 6 MHz below the target, and the impulse sensitivity kicks, spaced on the target's period, drift across the cycle and leave a 100 degree gap, so the blocks bench stopped at ff. Running the kicks at the measured lock point (commit 498367e) gave the ff figures above but left an 88 degree gap at ss. The blocks bench has since been mended at the cause: its kicks step out from phase zero both ways and are timed on the band's own period, so that neighbours in phase are struck at most two kicks apart.

The bypassing share is junction capacitance that follows the tank's common mode. By hand estimate most of it is in the open bank switches, which their pull-ups hold at vdd, so that a supply change moves the drain junction in series with every open bank capacitor (about 8 MHz/V at tt for band 13). The pair's drain junctions add to it. The gate levels should keep their old offset from vmid over the corners while following vdd above the loop bandwidth, for example with the old gate-bias amplifier and its compensation returned to vdd and vvar's filter capacitor returned to vdd.

## Second trial, open bank switches held at vdet

On top of the first trial (commit c902d3b), the pull-ups of the open bank switches returned to vdet (near 1.0 V, referred to ground) instead of vdd, so the junction in series with each open bank capacitor no longer moved with the supply. The share that bypasses the gates fell to -0.4 MHz/V at tt and 2.4 MHz/V at ss, and the transfer met the budget at both (blocks bench, schematic, commit c902d3b).

| Corner | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Bypassing the gates |
|---|---|---|---|---|---|
| tt | 0.3 | 0.8 | 2.7 | 2.6 | -0.4 |
| ss | 3.4 | 2.4 | 1.0 | 0.9 | 2.4 |

All figures are in MHz/V. The open switches' junctions then carried less reverse bias and more capacitance, so the bank moved down: the lock band was 12 at tt (vctrl 0.79 V, 83.9 MHz/V) and 5 at ss (vctrl 0.67 V, 60.4 MHz/V), and the fixed capacitance would need trimming to put 3.2 GHz back near code 13. Jitter was 0.56 ps at tt and 0.78 ps at ss (model estimate). At ff the blocks bench stopped in the start-up margin deck, where the operating point drove the lower varactor model out of range ("out of range for cosh"), so ff was not measured.

## Third trial, gate levels on a low-pass to vdd

The third trial (commit eea0aec) kept the gate-bias amplifier of the circuits, whose levels are fixed ratios of vvar and so keep their offset from vmid over the corners. Each level reached its gate resistors through a 2 kHz low-pass of 4 Mohm (res_xhigh_po) and 20 pF returned to vdd, so that above 2 kHz the levels followed vdd. The loop filter returned to vdd as in the first trial, the open bank switches were held at vdet as in the second, and the fixed capacitance was trimmed from 24.6 to 24.3 um a side to keep 3.2 GHz in band 13 at tt. A switch across each 4 Mohm resistor, closed for 2 to 4 us after en rises, brought the levels up before the band search.

| Corner | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Bypassing the gates | Lock band | Gain (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt | 1.5 | 0.7 | 2.1 | 2.0 | 0.3 | 13 | 82.7 |
| ss | 1.5 | 1.1 | 0.9 | 0.7 | 1.1 | 6 | 75.6 |
| ff | 1.8 | 0.8 | 1.5 | 1.4 | 0.7 | 23 | 74.6 |

Pushing figures are in MHz/V (blocks bench, schematic, circuits of commit eea0aec). The closed-loop bandwidth was 2.28, 2.09 and 2.08 MHz and the jitter estimate 0.56, 0.72 and 0.46 ps, with the varactor bias at 0.09 to 0.16 % of it.

The trial was not taken, because the 4 Mohm level nodes left ngspice's operating point fragile. The decks of the pump bench and of vco_swing failed in some bands, corners and mismatch samples with the varactor model out of range, and the switch sizes that cured it were too weak to bring the levels up in time (see the note on the gate-level operating point).

## Next step

The circuits keep the ground-referred gate bias and the bank pull-ups on vdd. The third trial's levels should be driven by a low-impedance stage, for example a source follower on each level whose gate carries the 2 kHz low-pass, so that no node with a varactor on it hangs on megohms.
