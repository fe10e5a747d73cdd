# pump static error against the stand-in settling run

The pump bench drove ref and fb alike, each from a 100 ps ramp through 50 ohm, and read the zero of the net charge from a straight line through offsets of +60 and -60 ps. Without mismatch it gave -13.5 ps at ss and vctrl = 0.9 V, while the stand-in settling run of the loop bench settled at -22.82 ps at ss (mean of its last 20 reference cycles, lock vctrl 0.865 V, `signoff sim signoff/slake.toml loop --corner ss` at commit bc82e42). The bench had no sample without mismatch, so the two could not be set side by side in CI.

The pump bench now drives fb through the divider's output stage, the kit clkbuf_2 with its 3 fF wire, which takes its edge from a kit buffer as it takes it from the last TSPC stage in the loop. ref keeps the loop bench's reference source. The first two cycles give a first estimate of the zero, the last two are placed 15 ps either side of it, and the zero is interpolated between them, with the run failing where the pair does not straddle it. The offset of each cycle is read at the PFD inputs. At ss fb now rises in 67 to 68 ps from 10 to 90 %, and the whole loop on transistors (the loop bench's ten-cycle run at ss) shows 66 ps. The straight line through +-60 ps was 2 ps off the straddled zero at ss and 0.9 V.

| Corner | Without mismatch, before (ps, 0.4, 0.9, 1.4 V) | Without mismatch, now (ps) | Worst of 8 samples, before (ps) | Worst of 8 samples, now (ps) |
|---|---|---|---|---|
| tt | 4.20, 2.82, -4.76 | 13.13, 9.95, -2.72 | 24.9 | 30.32 |
| ss | -11.97, -13.51, -7.04 | 0.11, -3.88, -1.55 | 35.9 | 27.72 |
| ff | 15.69, 14.26, 0.29 | 21.17, 18.54, -2.94 | 31.2 | 34.13 |

The figures now come from the pump bench in the CI run of commit a0fff41, and those before from the pump decks of commit bc82e42 run by hand on the same corners without mismatch, with the worst of 8 samples from the CI run of bc82e42. The static phase error row stays met at every corner.

The loop's figure and the pump bench's still disagree: at ss the loop settles at -22.82 ps and the pump bench gives -3.88 ps at 0.9 V and 0.11 ps at 0.4 V, about 19 ps apart. The cause is the stand-in's own fb stage. Its tanh edge drives a kit buf_1, whose output rises in 150 ps at the PFD against the divider's 66 ps, and the slower edge reaches the PFD flop's switching point later. With the stand-in's stage in place of the divider's in the same pump deck (run by hand, without mismatch), the zero moves to -25.51 ps at ss and 0.9 V, within 2.7 ps of the settled loop, and to -5.51 ps at tt and 9.44 ps at ff (0.9 V). The stand-in's fb now runs through the same stage as the pump bench's: its tanh edge into a kit buf_1, the 3 fF wire estimate and the kit clkbuf_2. The stage's delay is measured at the corner in a short run with the pfd as its load (235.6 ps at ss), and the stand-in's source leads by it, so that the first fb edge still falls where the transistor loop puts it. The first settling run with that stage did not settle within its added windows. Its dn flop came out of the operating point set, and the pump pulled vctrl from 0.865 to 0.07 V before the first reference edge, because the settling deck, unlike the ten-cycle deck, left the pfd's flops to the operating point. Both flops are now held cleared at the start, as in the ten-cycle deck. The loop then settles at -4.04 ps at ss (`signoff sim signoff/slake.toml loop --corner ss`), within 0.2 ps of the pump bench's -3.88 ps without mismatch at 0.9 V.

A later version packed the two first-estimate cycles 4 ns apart, to take 7.5 ns off the 41 ns run, and saved about 0.3 CPU-s a pump deck. The first estimate then fell up to 17 ps from the zero (ss, sample 3, vctrl = 1.4 V: 12.9 ps against -1.6 ps), and three of the eight ss samples failed on a pair that did not straddle it (pump bench at ss, on that version, which was not kept). The first-estimate cycles run a reference period apart again.
