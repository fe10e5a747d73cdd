# vco_core range lowered by the tank sheets

The stacked core's tank sheets run over every cell of each half and add capacitance from the sheets to the cells' wiring and to vss. The merged extraction gave 429 fF of wiring on each tank net against 202 fF on the former compact drawing. The benches also put every branch's series inductance behind its capacitor, which raises the branch's capacitance as the tank sees it, most in the upper bank bits. With the fixed capacitors at 18.9 um a side, the core bench at ss gave 3.2458 GHz for the top of band 0, under the range row's 3.28 GHz, and 2.6405 GHz for the bottom of band 31.

Fix: the fixed capacitors were cut to 16 um a side (0.52 pF against 0.73 pF), which takes back about the wiring that the sheets add. The core bench then gives:

| Corner | Bottom of band 31 (GHz) | Top of band 0 (GHz) |
|---|---|---|
| tt | 2.8747 | 3.5282 |
| ss | 2.7342 | 3.4202 |
| ff | 3.0031 | 3.6244 |

The top at ss keeps 4.3 % over 3.28 GHz and the bottom at ff 3.7 % under 3.12 GHz. The pair's narrower fingers (see the note on the pair drain riser) then added 43 fF a side, which took the top at ss to 3.3725 GHz, under the 3.38 GHz that keeps 3 % of margin. The fixed capacitors were cut again, to 15.2 um a side, and the core bench gives:

| Corner | Bottom of band 31 (GHz) | Top of band 0 (GHz) |
|---|---|---|
| tt | 2.8719 | 3.5209 |
| ss | 2.7338 | 3.4179 |
| ff | 2.9970 | 3.6116 |

The vco bench on this drawing gives 2.8720 and 3.5214 GHz at tt, 2.7340 and 3.4180 GHz at ss and 2.9947 and 3.6030 GHz at ff, with a least band overlap of 75.5, 63.7 and 81.8 %. The lock bands moved to 13, 7 and 20 at tt, ss and ff, which the pump bench follows.

