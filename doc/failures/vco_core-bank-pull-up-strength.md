# vco_core bank pull-ups too weak for the search's wait at ss and -40 C

The open bank bits are held at vdet by lvt pfets with their well on vdet, one 0.42 um device for each bank unit. At a length of 1 um, bit 4 opened from closed at ss and -40 C was still 0.205 fine counts from its final frequency at the end of the band search's 16-cycle wait, with its node at 0.94 V of about 1.0 V (prototype of the bank_open bench, schematic). At 0.5 um it was 0.128 counts. At 0.35 um the node is within 60 mV of its final level about 30 ns after the bit opens, and the bench gives at most 0.11 counts at ss and -40 C and 0.14 at ss and 125 C. The stronger pull-ups draw their charge from vdet, which dips by up to 0.14 V when bit 4 opens and recovers within the wait.
