# vco_swing drive deck stopped at ff, 1.71 V and -40 C

The operating point of the drive deck, which gives the tail current at full drive and the start-up margin, failed at the crossing of ff with 1.71 V and -40 C: ngspice's gmin stepping drove a lower-group varactor far enough to print "out of range for cosh" (vco_swing, `make crossings`, schematic). The deck now skips gmin stepping, so that ngspice uses source stepping. At tt, ss and ff and at that crossing it gives the same currents as before, 11.76 mA at full drive and 1.34 mA with the auxiliary tail off at the crossing, and the same margins.
