# bias vvar filter too slow for bring-up

A 300 kohm and 40 pF filter on vvar gave a 12 kHz corner, but vvar had reached only 0.41 V of its 1.2 V six microseconds after power-up, because the filter's time constant is 14 us and the sequencer starts the band search 1.5 us after the bias is enabled. Note that res_high_po measures about 0.33 kohm a square in this kit, so each hundred kohm costs some 300 squares. The filter is now 1.2 Mohm with 11 pF, fed from a 13 kohm divider, and a pass gate bypasses the resistor for 1.3 to 2.5 us after en rises, timed by an RC on en inside the block. vvar is within 1 mV of its final value 2 us after en at every corner.
