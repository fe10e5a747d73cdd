# vco_core resistors of one segment shorted end to end

In the first LVS run, vss, vctrl and vdet were each merged with another net. Every jumper runs down from its terminal to a track, and a resistor of one segment has its two ends one above the other, so the jumper from the upper end crossed the stack on the lower one. This shorted xrbank (vdet to vbank) and the varactor level chain xra_var, xrb_var and xrc_var (var_hi to vss). Every resistor is now drawn in an even number of segments, which puts both ends at the bottom side by side. The schematic lists the segments, so that it simulates their end resistance as drawn. A second short joined vctrl and the tail: the via that takes the varactor wells across the centre sat inside the tail strap, and it moved out to the edge of the centre.
