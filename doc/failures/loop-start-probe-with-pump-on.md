# loop start phase taken from the wrong probe

The reference delay of a settling run is set from the first divided edge, so that the run starts with the asked lead. That edge comes about a nanosecond after the divider release, while the CML dividers are still starting, and it moves with the start state of the whole deck. A first version took it from the two tuning probes, which run with the pump disabled, interpolated to the lock vctrl. In the runs that followed the start error was far from the asked 250 or 300 ps. loop_tt at tt started at +65 ps against the 200 ps row, and the ten-cycle transistor runs of the loop bench started at -615 ps (tt), -228 ps (ss) and -507 ps (ff). The start probe was put back. It is the settling run's own deck, with the same preset nodes and the pump enabled, and with the reference held low. With no reference edge the PFD holds dn after the first fb edge and vctrl runs down, so nothing but that first edge is read from this probe.

The start probe alone did not cure it. For loop_tt at tt it put the first edge at 3.426 ns, where the earlier settling run had its first edge at 3.111 ns, one VCO period (312 ps) earlier, and the ten-cycle runs were off by the same period. The first edge is decided while the dividers start, and there a change as small as a breakpoint of the reference source can move it by a whole cycle. Placing the reference against the third fb edge gave the asked start (249.9 ps at tt in a short run), but with the pump enabled and no reference edge for 20 ns the PFD held dn, vctrl ran down, and the lag grew to 716 ps over the next three cycles, which is no longer a clean phase step. That change was withdrawn, and the start phase of the transistor runs is still open.
