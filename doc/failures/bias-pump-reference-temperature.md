# bias pump reference product drifting with temperature

The pump reference was a divider tap at 4/9 of vdd forced over res_high_po, with a fifth of the current taken from the beta multiplier to cancel the supply term. That held ibp_cp times the filter resistor within 1 % at the three standard corners, but the beta multiplier current roughly doubles from -40 to 125 C, so the product ranged from 0.35 to 0.50 V (about +-18 %) once each process was run at both temperature ends and at both supply ends. The amplifier now forces a tap at three quarters of the bandgap-derived vdet reference over four res_high_po units of the filter resistor's width, and the beta multiplier copy and the vdd divider are gone. The product stays between 0.389 and 0.401 V at every process, temperature and supply tested.
