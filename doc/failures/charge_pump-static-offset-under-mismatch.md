# charge_pump and pfd static offset under mismatch

With eight fixed-seed mismatch samples (seeds 1 to 8, schematic), the pump bench gave a worst static phase error of 39.6 ps at tt, 71.7 ps at ss and 27.7 ps at ff, against the specification's 40 ps. Seed 2 is the worst at tt and ss, and six of the eight ss samples lie between 30 and 45 ps. Without mismatch the same bench gives about -5 ps at tt and -25, -22 and -3 ps at ss for vctrl of 0.4, 0.9 and 1.4 V, so ss starts with a systematic offset of about -22 ps in the lower half of the range.

The up and down currents, read with the trims held at their settled values, differ by less than 1 % in every sample, and times the reset pulse they account for at most 4 ps (12 ps in one ss sample at 1.4 V). The rest splits into the difference between the ref-to-up and fb-to-dn delays at the pfd outputs, which moves by up to 35 ps between samples, and a remainder of the same size and often the opposite sign. The remainder is most likely the pump's response to the timing of its four steering lines, which the pfd's complement paths set, as the earlier wire-load fault on one side of the complement pair showed. Every device in these paths is a minimum-size kit cell (dfrtp_1, inv_1, inv_2) or a 0.42 um pass gate, so their delays carry the mismatch of devices of under 0.1 um2.

A first trial with inv_4 and inv_8 in the output paths and 1.68 um pass gates, with nothing else changed, gave -18 to 87 ps at ss and vctrl = 0.9 V over six seeds. Wider output stages alone therefore move the balance between each line and its complement and do not narrow the spread, and the flops' clock-to-output path, which the kit cell fixes at minimum size, stays as it is.

A second trial put 1 pF (cap_mim_m3_1) on each of the pump's tail nodes, p_tail to vdd and n_tail to vss, with the pfd unchanged. The worst offset at ss rose to 91.6 ps (pump bench, ss, 8 samples, commit 7752b64 with the two capacitors), and the offset of one sample ran from +55 ps at vctrl = 0.4 V to -92 ps at 1.4 V. At 0.4 V the capacitor on p_tail alone moved the remainder by about +110 ps (pump decks at ss, seeds 2, 4 and 8). While both switches of a steering pair are off, the source charges p_tail, and with the added capacitance that charge is released over longer than the pulse, so the share that reaches vctrl depends on vctrl. The capacitors were taken out.

The third trial went to the flops. The pfd now uses pfd_flop, the circuit of the kit's dfrtp_1 drawn from kit devices four times as wide at the same lengths, which halves the threshold mismatch of every device in the clock-to-output and reset-to-output paths. With the pass gates still at 0.2 um, the worst offset fell to 40.4 ps at ss and 19.6 ps at tt (pump bench, 8 samples, commit 7752b64 with pfd_flop), and every sample was negative at both corners (about -30 ps at ss and -11 ps at tt at vctrl = 0.4 V). The stronger flop output had made the complement lines late against up and dn, so the pass gates went back to the minimum length of 0.15 um. The master's reset devices must stay as wide as the latch that they clear: at the kit's width the flop set again as reset ended and the pfd oscillated.

| Corner | Worst of 8 samples (ps) | Range at vctrl 0.4, 0.9, 1.4 V (ps) |
|---|---|---|
| tt | 15.3 | -15.3 to 14.8 |
| ss | 23.4 | -23.4 to 9.0 |
| ff | 23.9 | -5.8 to 23.9 |

These come from the pump bench with 8 samples at each corner, commit af46ed3, and the row is met at every corner. The reset pulse is about 50 ps longer than with the kit flops, because reset_n now drives gates four times as wide. The up and dn overlap at vctrl = 0.9 V is 412 to 443 ps at tt (349 to 397 ps before) and 546 to 596 ps at ss (490 to 557 ps before). lock_detect's delay chain is unchanged, so its slip threshold beyond the reset pulse is about 50 ps shorter. The blocks bench at tt gives a reset pulse of 428 ps and a slip threshold of 397 ps (commit 463663c), against 381 and 444 ps in the CI run. The pfd draws 56 uA at tt against 27 uA with the kit flops (pfd with the pump as load, ref and fb at 100 MHz, tt, seed 1).
