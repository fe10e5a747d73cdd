# loop pump current read with the source reversed

The loop benches read the net pump current into vctrl from the drain currents of the two output switches. ngspice gives a conducting pmos a positive id that flows out of its drain and a conducting nmos a positive id that flows into it, but the first version negated both. With fb leading (the loop bench) the up switch conducts only during the reset pulse, so the error was a constant charge a cycle that the fit of charge against phase error took into its intercept, and the pump current came out right (214, 169 and 265 uA at tt, ss and ff). With the reference leading (loop_tt) the up pulses carry the correction, the fitted current came out as -189 uA, and the model's parameter check stopped the bench in the CI run at 5bf7d25.

The source now adds to the net current and the sink takes from it, with a test of both signs. Read again with the corrected code, the loop_tt waveforms of that run give a pump current of 190 uA and a model agreement of 16 %. The same run started at 178.7 ps with a 250 ps lead, because the reference edge crosses mid-supply about 50 ps after its source starts, so loop_tt now leads by 400 ps.
