# charge_pump and pfd static offset under mismatch

With eight fixed-seed mismatch samples (seeds 1 to 8, schematic), the pump bench gave a worst static phase error of 39.6 ps at tt, 71.7 ps at ss and 27.7 ps at ff, against the specification's 40 ps. Seed 2 is the worst at tt and ss, and six of the eight ss samples lie between 30 and 45 ps. Without mismatch the same bench gives about -5 ps at tt and -25, -22 and -3 ps at ss for vctrl of 0.4, 0.9 and 1.4 V, so ss starts with a systematic offset of about -22 ps in the lower half of the range.

The up and down currents, read with the trims held at their settled values, differ by less than 1 % in every sample, and times the reset pulse they account for at most 4 ps (12 ps in one ss sample at 1.4 V). The rest splits into the difference between the ref-to-up and fb-to-dn delays at the pfd outputs, which moves by up to 35 ps between samples, and a remainder of the same size and often the opposite sign. The remainder is most likely the pump's response to the timing of its four steering lines, which the pfd's complement paths set, as the earlier wire-load fault on one side of the complement pair showed. Every device in these paths is a minimum-size kit cell (dfrtp_1, inv_1, inv_2) or a 0.42 um pass gate, so their delays carry the mismatch of devices of under 0.1 um2.

Not fixed yet. A trial with inv_4 and inv_8 in the output paths and 1.68 um pass gates, with nothing else changed, gave -18 to 87 ps at ss and vctrl = 0.9 V over six seeds. Wider output stages alone therefore move the balance between each line and its complement and do not narrow the spread, and the flops' clock-to-output path, which the kit cell fixes at minimum size, stays as it is. A flop of larger devices with wider output stages, and more capacitance on the pump's tail nodes so that a skew between a line and its complement moves less charge, are the next steps.
