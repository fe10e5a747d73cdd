# loop ten-cycle transistor run started with dn asserted

The ten-cycle run of the whole loop on transistors is meant to start in lock, with vctrl preset to its lock value, and to show the divide ratio and the sign of the correction. At tt it did not. The pfd left its operating point with dn asserted, and until the first reference edge reset it, 3.4 ns later, the pump's dn switch sank up to 0.92 mA. vctrl fell from its 0.964 V preset to 0.13 V at 2.8 ns and was back only to 0.73 V at 100 ns. The phase error of the loop bench's run went from -300 ps to +820 ps over its ten cycles, and that of loop_tt from +350 ps to +1139 ps (loop and loop_tt benches at tt, schematic, commits 5f050f1 and 5e6b1bc). The divide ratio of 31.7 was the VCO running slow on the low vctrl, and correction_sign read 1 for the loop bench only because vctrl fell in any case.

The deck set only the pfd outputs up and dn low in its initial conditions, which leaves the flops' own state to the operating point. It now also clears both flops (q low, q_n high, the slave latch low) with reset_n high. The loop bench at tt then counts 32.000 VCO cycles a reference cycle, with the correction of the right sign (loop bench, tt, schematic, CI run of commit 7c18c2f).
