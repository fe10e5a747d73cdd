# vco_core extracted netlist too slow to simulate

Magic extracts each finger of a transistor, each MIM unit and each varactor finger as a device of its own, 894 in the core against 145 lines in the schematic. With that netlist the core bench at ss had not finished band 0 after the bench's 10 minutes, where the schematic takes 35 CPU-s. layout/merge_fingers.py now joins parallel fingers of one width into one device with nf fingers, their junctions summed by net, and parallel MIM units and varactor fingers into one device with m. Every bench that holds vco_core simulates that netlist (extracted in the configurations), which keeps all of Magic's wiring capacitance except the MIM overlap described in the note on the extracted tuning range. The core bench then takes 41 to 47 CPU-s a corner.
