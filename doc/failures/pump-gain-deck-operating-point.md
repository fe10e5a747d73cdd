# pump bench's VCO gain deck stopped in mismatch samples at ff

With the bank held at vdet and the gate-bias nodeset given by the benches, the operating point of the pump bench's VCO gain deck failed in four of the eight mismatch samples at ff: ngspice's gmin stepping, and then its source stepping, drove a varactor of the lower gate group far enough to print "out of range for cosh", or left the varactor's inner node singular (pump bench at ff, schematic). The vco bench runs the same oscillator without mismatch and converged at every corner. The old circuits failed the same sample, with the new bias and benches.

No one solver setting cured every sample. 1 Tohm from every node to ground (rshunt) with gmin stepped in 100 fixed steps cured six of the eight, and the plain solver with guesses of the gate levels at 0.83 and 0.38 of vdd cured the other two and failed one of the six. The deck now runs with the first setting, and a run that overflows the varactor model is run once more with the second. Any other error fails the bench, and the bench prints which setting served (gain_solver).

At the crossing of ff with the passives high (benches/crossings.toml, pump, sample 1), both settings overflowed: gmin stepping with the first, source stepping with the second. The first had gone on to source stepping and found the operating point, but the overflow printed on the way is an error line and fails the run. The same deck with gmin stepping off (rshunt=1e12 gminsteps=0) went straight to source stepping and ran with no error line, so it is now the third setting, tried only after both others overflow.
