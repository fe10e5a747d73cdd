# vco_core tuning range lower once extracted

The first extracted core reached only 3.126 GHz at ss in band 0 at 1.4 V, against 3.428 GHz on the schematic and the 3.28 GHz of the specification, and 2.606 GHz in band 31. Three causes were found in the extraction:

- Magic counts a MIM's met4 top plate over its met3 bottom plate as wiring, although the capm plate between them is on the top plate's net and the kit's model already holds the capacitance. A lone 20 um MIM gets 35.8 fF this way, of which 32.3 fF is this area term. layout/merge_fingers.py removes the area term of each MIM and keeps the rest, so tank_p's wiring fell from 365 to 170 fF (79 % of Magic's 6.55 pF of wiring in the core is kept).
- A met5 plane over the whole row of tank capacitors added about 60 fF of fringe to vss on each side. The tank line is now a 3 um met5 line along the top with a 2 um riser to each top plate.
- The strips of the bank switches couple drain to source by 0.15 fF a micron of finger, 98 fF on bit 4, which raises the off capacitance of every bit. The met3 sheets over the switches and varactors were cut down to straps along the contacts with a few risers, but the strip coupling stays.

With these the range was still about 7 % low at ss, so the fixed capacitors were cut from 23.35 to 20.4 um a side. The core bench then gives 2.926 and 3.534 GHz at tt, 2.776 and 3.398 GHz at ss and 3.070 and 3.661 GHz at ff for the lowest and highest frequencies. The tuning ratio is smaller than on the schematic (1.224 against 1.246 at ss), so the margin on the lowest frequency at ff fell from 2.0 to 1.6 %.
