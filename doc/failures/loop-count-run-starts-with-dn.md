# loop ten-cycle transistor run starts with dn asserted

The ten-cycle run of the whole loop on transistors is meant to start in lock, with vctrl preset to its lock value, and to show the divide ratio and the sign of the correction. At tt it does not. The pfd leaves its operating point with dn asserted, and until the first reference edge resets it, 3.4 ns later, the pump's dn switch sinks up to 0.92 mA, falling to 0.29 mA at 2.5 ns, far above its 200 uA (the excess was not traced further). vctrl falls from its 0.964 V preset to 0.54 V at 1 ns and 0.13 V at 2.8 ns, and is back only to 0.73 V at 100 ns. The phase error of the loop bench's run goes from -300 ps to +820 ps over its ten cycles, and that of loop_tt from +350 ps to +1139 ps (loop and loop_tt benches at tt, signoff sim, schematic, commits 5f050f1 and 5e6b1bc, and a 3 ns rerun of the same deck that saved up, dn and the pump switch currents). The count run was not changed between those commits.

The figures that this run gives read the start transient, not the loop. The divide ratio of 31.7 is the VCO running slow on the low vctrl. correction_sign reads 1 for the loop bench because vctrl falls in any case, which slows the VCO as a leading fb needs, and reads 0 for loop_tt, whose fb lags, so the lock_sign row does not show the pump's correction. Not fixed yet. The run needs the pfd's flops preset to their reset state, or the pump enabled only after the first reference edge, and the row then has to be read again at every corner.
