# Pump bench: the last two cycles on one side of the zero at ss

With C2 cut from 1.0 to 0.25 pF, two of the eight mismatch samples at ss stopped the pump bench in the clean-clone CI run of commit 53cffef:

    pump: the offsets 8.2 and -22.1 ps do not straddle the zero

The deck reads the net charge of four reference cycles. The first two give a straight-line estimate of the zero, and the last two are placed 15 ps either side of it. At ss the first two cycles fall near +165 and +45 ps at the PFD inputs, not at +-60 ps, since the fb drive's lead is set for the output stage's delay at tt, and there the charge grows faster with the offset than near the zero. In sample 7 at 1.4 V the first two cycles gave 27.30 and 8.27 fC (0.159 fC/ps) and an estimate of -6.9 ps, while the last two gave 3.52 fC at 8.2 ps and 0.06 fC at -22.1 ps (0.114 fC/ps), a zero near -22.6 ps. Sample 8 at 1.4 V missed in the same way.

Fix: a level whose last two cycles lie on one side of the zero is run once more with them centred on the zero of their own line, and its reading comes from that run (centred_LEVEL = 1 in the bench's printout). A second miss stops the bench.
