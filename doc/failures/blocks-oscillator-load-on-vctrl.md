# Peaking over 2 dB at ff with the varactor wells on vctrl

The wells of vco_core's varactor groups sit on vctrl, and so does their wiring. The model took C2 from the blocks bench's filter deck, which measures loop_filter alone, and the settling run's fitted oscillator put nothing on vctrl either, so the model-against-loop row shared the omission. Only the pump bench loaded vctrl with the wells.

With the oscillator running, the wells draw 1.139, 1.067 and 1.260 pF at the lock point at tt, ss and ff (steps of 20 mV, blocks bench on the extracted core, CI run of commit f7cdc56), more than the first filter's own C2 of 1.0 pF. Counted beside C2, they put the filter's third pole at less than half the frequency that the model had assumed. With the first filter (R2 = 20 kohm, C1 = 28 pF, C2 = 1.0 pF) the blocks bench at ff gave 1.65 dB of peaking without the wells and 1.99 dB with them, at a phase margin of 58.3 degrees (`signoff sim` of the blocks bench at ff on the benches of commit 53cffef with the first filter). A lock one band over gives 2.26 dB there. That case is taken at 54.4 MHz/V and 225 uA, the local slope and pump current of band 19 near 1.07 V at ff on an extraction 0.5 to 0.8 % lower in frequency than this one, figures that no bench here measured.

Fix: the blocks bench steps vctrl by +20, -20, -20 and +20 mV about the lock point after the swing has settled and reads the charge that each step draws, averaged over whole tank cycles. The model's C2 is the filter's plus that load, and the settling run's fitted oscillator holds the same capacitance on vctrl. The lock band's tuning sweep gives the load from its 50 mV steps as a check (the row vctrl_load, within 10 %). The sweep reads 6 to 7 % more than the steps, since in a staircase each window also takes up what earlier steps still draw.

The filter was then sized with the load counted. More damping lowers the peaking at the low-gain lock points but lengthens the settling tail, and a higher bandwidth would take the bandwidth over the lock band (signoff/pending) further over 3 MHz. C1 went from 28 to 32 pF and C2 from 1.0 to 0.25 pF, with R2 kept at 20 kohm so that the pump's reference still tracks it. In the CI run of commit f7cdc56 the peaking is 1.36, 0.97 and 1.62 dB at tt, ss and ff (phase margin 64.3 degrees at ff), and the case one band over gives 1.87 dB at 1.47 MHz with the ff run's filter and load. The slow-tail time constant at ss grew from 0.61 to 0.71 us, and the smaller C2 raised the worst spur at ss from -78.0 to -73.6 dBc.
