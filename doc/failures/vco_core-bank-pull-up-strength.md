# vco_core bank bits slow to open, and vdet disturbed by their charge

The open bank bits are held near vdet by lvt pfets with their well on their source, one 0.42 um device for each bank unit. At a length of 1 um, bit 4 opened from closed at ss and -40 C was still 0.205 fine counts from its final frequency at the end of the band search's 16-cycle wait, with its node at 0.94 V of about 1.0 V (prototype of the bank_open bench, schematic). At 0.35 um the nodes settle within about 30 ns, but straight from vdet the bench gave 0.187 counts at ss and 125 C (bank_open, schematic, commit 29d026b). Bit 4 draws about 2 pC, which dipped vdet to 0.89 V and left it ringing for some 300 ns, and vdet also sets the detector's bias and the swing set point, so the swing and the frequency rang with it.

The pull-ups now take their charge from a 10 pF reservoir (vbank) behind 2 kohm from vdet. The worst bit is then 0.126 counts at tt, 0.136 at ss and -40 C, 0.129 at ss and 125 C and 0.008 at ff and -40 C (bank_open, schematic, circuits of commit 02f038e, the same in the CI run of commit 7c18c2f). With 1 kohm the dip still reaches vdet (0.25 counts at ss and 125 C), and with 5 kohm the nodes lag the wait (-0.18 counts).
