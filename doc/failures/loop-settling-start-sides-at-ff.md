# The settling runs started either side of the lock value end 2 ps apart at ff

`make settling` starts the loop bench's settling run at ff with vctrl 0.15 V below and 0.15 V above its lock value. At commit 3339b09, with the settled gain (53.9 MHz/V at ff, where the gain read before the swing settled was 73.0) and the bias block and lock_detect as their measured ports, the two runs ended with mean errors of 6.35 and 8.36 ps over their last 20 reference cycles, 2.01 ps apart, just over the page's 2 ps bound (1.11 ps on the schematic at commit d4f0d6d). The loop bench's own run at ff, from the lock value, ends at 7.47 ps, between them.

Probable cause, not yet tested by a longer run: both runs stop at 1.953 us, the length that the model gives for the phase step from the start error, as soon as their last two windows differ by under 1 ps. A start away from the lock value adds a frequency step, which the model's run length leaves out, and with the lower loop gain of the settled reading its slow tail is longer, so each run stops with about 1 ps of tail left on its own side. Not fixed yet: the run length of an offset start should take the frequency step into the model's settling, or the rule should be judged from a later point. The item stands in signoff/pending.
