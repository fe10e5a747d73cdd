# pump deck's operating points with the fb stage

With fb driven through the kit buffer and the divider's clkbuf_2, every operating point that the pump deck solves after its transient (the one of the .ac run and the two that read the up and down currents) printed "out of range for cosh" from a varactor gate of the tied VCO, although it went on to converge with gmin stepping. The printed error fails the run, and all three solver settings failed the same way (pump deck at ss without mismatch, vctrl = 0.9 V). The same deck with fb from a source through 50 ohm gave no such line. A nodeset of 0 V on fb_drive, div8 and fb, their levels at the start of the run, lets every operating point converge without the overflow.
