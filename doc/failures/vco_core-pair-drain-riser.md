# vco_core pair drain riser over its current limit

The current table of `make layout` on the compact core (0493c07) listed one line over its limit at 125 C:

    pair drain riser, met2 0.28 um   2.222 mA/um  limit 0.910  over

Each half of the pair carries half of the 11.2 mA tail current, which is 0.62 mA on each of its 9 drain strips. The strip left the diffusion on a met2 strip 0.28 um wide and met3 took the current over only from y = 1.8 um. The met2 therefore had to be at least 0.68 um wide where the strip leaves the diffusion. The strips sit at a pitch of 0.48 um and every drain has a tail strip on each side with its own met2, met3 and via stack to the tail sheet, so there is no room for that width over the diffusion.

The table's tail strip rows also held each tail strip to the current of one finger. A tail strip lies between a finger of each half, so it carries 11.2 mA / 18 = 0.62 mA at all times, twice the figure used. The rows were corrected in a612af1. With the correction the original drawing's tail strips read 0.069 mA per via1 and 0.089 mA per via2 and via3, still within their limits of 0.094 and 0.156.

The first attempt (809393e) grew the drain's met2 to 0.40 um over the diffusion, the most that the tail strips' met2 allows. Above the diffusion it added a met2 and met3 riser 1.36 um wide, which reaches from the gate riser on one side to the gate riser on the other. The riser's met3 and a via2 array of 51 cuts start at y = 1.7 um, 0.3 um above the tail strips' met3. The riser reads 0.458 mA/um, but the 0.40 um exit from the diffusion still carries the whole strip's current and reads 1.556 mA/um against 0.910.

The second attempt (a612af1) widened each drain to 0.82 um over the tail strip on its right, at the end where the drain leaves the diffusion. That tail strip's met2 and met3 were stopped short of this end, keeping the 7 via1 that its 0.62 mA needs and 5 via2 and via3 cuts (0.124 mA each). Every drain widens to the right, so the two halves are mirror images there, and the gate to tail coupling of the two halves moved 0.89 % apart. The 0.40 um part below the widening still carries the current of 7 of the strip's 9 via1 and reads 1.210 mA/um. Letting the current leave at both ends of the strip was not drawn. The far end's current would have to cross the other half's side on a met3 band about 1.5 um tall to reach its own tank line. From the sheet and via resistances, the near end would still carry 64 to 71 % of the strip's current, above the 58 % that a 0.40 um exit allows.

The third attempt (fdea6d2) draws the pair in 1.5 um fingers, 36 to a half, at the same total width of 54 um. The schematic's pair and dummy lines were changed to match. A tail strip of this width has no via1 to spare, so the drain is drawn as in the first attempt, with the gate wiring following the diffusion's edge (7bd1932). Each drain strip now carries 0.31 mA. The 0.40 um exit reads 0.778 mA/um, the drain's via1 0.078 mA and the tail strip's via1 and via2 0.078 and 0.104 mA, and every line of the table is within its limit. It is the only attempt that meets the limits, and it costs capacitance and area.

| Figure from the merged extraction | 0493c07 | 809393e | a612af1 | fdea6d2 |
|---|---|---|---|---|
| Worst drain path figure (mA/um, limit 0.910) | 2.222 | 1.556 | 1.210 | 0.778 |
| Wiring on tank_p and tank_n (fF) | 202.3, 202.4 | 207.3, 207.3 | 207.7, 207.4 | 244.7, 244.8 |
| Gate to tail, xpair_p and xpair_n (fF) | 29.65, 29.64 | 31.98, 31.97 | 30.65, 30.93 | 46.69, 46.68 |
| Gate to vss, xpair_p and xpair_n (fF) | 66.74, 66.72 | 66.92, 66.89 | 66.93, 66.94 | 76.62, 76.59 |
| Pair cell (um) | 19.8 by 5.0 | 19.8 by 5.0 | 19.8 by 5.0 | 37.1 by 3.5 |

The narrower fingers add 42 fF of wiring to each tank line and raise the drain perimeter from 59.2 to 64.4 um a half. The pair cell grows from 99 to 129 um2, which moves the tank lines out and the farthest tank capacitor from 68.5 to 76.7 um from the pair's centre, while the core's outline stays at 186,610 um2. The oscillator benches were not rerun on fdea6d2, so its tuning range and start-up margin are not known yet. DRC and LVS of vco_core and tests/test_layout.py pass on every attempt, with only the pending licon.16 rows of the varactors in DRC.

The drawing in use stays on the 3 um fingers, with the tail strips' rows of the table corrected. The third attempt's 42 fF more on each tank line would lower the range by about 1 % (an estimate from the tank capacitance, not a run), which would take the top at ss (3.406 GHz) under the 3.38 GHz that keeps 3 % over the specification's limit, so it needs the range re-centred, the presets run again and every oscillator bench rerun before it can replace the drawing. Until then the drain's exit stands in signoff/pending as pair_drain_current.

The fourth option, each drain strip taken up through a via array along its whole length to a wide bar on an upper metal over the fingers, was worked through on the stacked core's drawing and not drawn. A drain strip can reach a bar above met2 only through met3, and over the diffusion met3 is taken: the tail strips between the drains carry met3 strips 0.4 um wide at a pitch of 0.96 um, and met4 over the fingers is the tail sheet. A drain's met3 between two of them would need 0.9 um of the 0.56 um gap (0.3 um of width and 0.3 um to each side). Giving the tail strips' met3 to the drains instead moves the problem to the tail strips, whose 0.62 mA would leave on met2 0.28 um wide at 2.2 mA/um against 0.91.

The stacked core therefore takes the third attempt's pair, 1.5 um fingers with the first attempt's 0.40 um exits and 1.36 um risers, since its tank was re-centred anyway. The current table gives 0.778 mA/um on the exit, 0.229 mA/um on the riser's met2 and 0.078 and 0.104 mA on the drain's via1 and the tail strip's via2 and via3, all within their limits. The merged extraction gives 469.25 and 469.20 fF on tank_p and tank_n (43 fF more a side than the stacked core on 3 um fingers), 47.25 and 46.90 fF from gate to tail and 168.30 and 168.94 fF from gate to vss. The fixed capacitors were cut from 16 to 15.2 um a side for the added wiring, after which the core bench gives 3.4179 GHz for the top at ss and 2.9970 GHz for the bottom at ff.
