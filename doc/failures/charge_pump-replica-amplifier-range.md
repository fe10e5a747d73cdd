# charge_pump replica amplifier losing the dummy node at high vctrl

The first replica amplifier had an nmos and a pmos input pair whose outputs were tied together on the gate of one nmos trim sink, near 0.75 V. At vctrl = 1.4 V the nmos pair's tail sat near 0.9 V, above that output, so its input transistor left saturation and the pmos pair was already cut off. The dummy node then sat 70 mV (tt) to 130 mV (ss) below vctrl. The amplifier was split so that the pmos pair drives an nmos trim in the sink and the nmos pair, with standard-vt inputs, drives a pmos trim in the source, each output at the level its own trim needs. The dummy node now follows vctrl within 4 mV from 0.4 to 1.4 V, and the up and down currents agree within 0.25 % except at ss and 1.4 V, where the source runs out of headroom and they differ by 1.4 %.
