# vco_core bottom bands at ss short of current

At ss the lowest band sits near 2.75 GHz, where the coil Q falls to about 9.5 and the bank switches add their loss, so the tank needs more than 4 mA for a 1.6 V swing. With the auxiliary tail capped at 2 mA and a 24 um pair, code 31 started only slowly and stayed below 1 V of swing, and code 15 held 1.42 V with the amplitude loop at its limit. The cap was raised to 3 mA by the second-stage limit, the auxiliary mirror was doubled in width to stay saturated at 1.71 V, and the pair was widened to 36 um for start-up margin. With ideal 20 uA references, the swing bench band (code 15) now settles at 1.52 V at ss.
