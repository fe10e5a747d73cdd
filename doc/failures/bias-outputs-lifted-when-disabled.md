# bias outputs lifted by leakage in power-down

With the vmid and vvar dividers switched off, the top level with every enable low still drew 14.4 uA at ss (schematic, a deck of the top level with each block on its own supply, outside the benches). Of that, 7.7 uA flowed through vco_core's hold reset, and 6.1 uA through the two cml_div2 and the cml_buffer (1.98, 1.27 and 2.86 uA). The outputs ibn_div1, ibn_div2, ibn_conv and ibn_buf sat near 0.3 V. The copies in bias are off, but at 125 C their leakage into the diode-connected lvt devices of those blocks is enough to lift the diodes, and the wide lvt clock and input devices, which take their gates from the same node, mirror it into microamperes.

Each output of bias is now held at vss by a 0.42 um nfet on enb. The three blocks then draw 9 to 10 nA each at ss, and the top level draws 8.34 uA (blocks bench at ss), of which 7.69 uA is vco_core's.
