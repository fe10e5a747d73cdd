# loop behavioural divider edge stepped over

The stand-in settling run replaces the oscillator and dividers by a phase integrator and a tanh edge on fb, and the first version gave that edge about 70 ps from 10 to 90 % with a 100 ps limit on the time step. The source has no state, so the step control did not see the edge coming, and a step often spanned the whole edge. The PFD then fired up to tens of picoseconds early or late, and the phase error jumped from cycle to cycle (for example -235, -230, -214 and -172 ps on successive cycles from a -300 ps start), where the transistor loop moves smoothly. The edge was widened to about 350 ps and the step limit set to 50 ps, so every edge has several points on it. The error now falls smoothly (-300, -292, -280, -264 ps), and a 0.6 us run takes about two minutes. The slow edge then left the PFD's own threshold to set the timing, and the tt stand-in settled at -36 ps, where the transistor loop_tt run settled at +15.8 ps. A kit buffer (sky130_fd_sc_hd__buf_1) now takes the slow edge and drives fb with a transistor edge, and the source is advanced by 100 ps, close to that delay (the buffer gave about 77 ps at tt). Started in lock at tt, the stand-in then moves from -23 ps towards +10 ps over its first 0.3 us.
