# vco_core amplitude loop hunting without its compensation

During an edit of the amplifier the compensation capacitor was left on a net name that no longer existed, so the first-stage output had only its own parasitic capacitance. At ff the amplitude loop then hunted at about 110 MHz, with the differential swing moving between 1.42 and 1.95 V and the hold node following it. The loop looked regulated on average, because the hold and replica voltages still agreed. The capacitor was put back on amp_out (0.52 pF to vdd), which makes amp_out the dominant pole with the loop crossing near 20 MHz, and the swing at ff, with ideal references, settled to 1.69 V. The vco_swing bench measures the swing peak to peak over whole cycles, so it shows this failure as a swing error of about 22 %.
