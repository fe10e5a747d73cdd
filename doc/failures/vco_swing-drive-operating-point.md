# vco_swing drive deck stopped at ff, 1.71 V and -40 C

The operating point of the drive deck, which gives the tail current at full drive and the start-up margin, failed at the crossing of ff with 1.71 V and -40 C: ngspice's gmin stepping drove a lower-group varactor far enough to print "out of range for cosh" (vco_swing, `make crossings`, schematic). The deck now skips gmin stepping, so that ngspice uses source stepping. At tt, ss and ff and at that crossing it gives the same currents as before, 11.76 mA at full drive and 1.34 mA with the auxiliary tail off at the crossing, and the same margins.

## Again on the compact core, at ss and -40 C

With the compact core extracted, source stepping itself overflowed the upper-group varactor's cosh (xvco.gate_hi_n, "-857.322 out of range for cosh") in the last operating point of the drive deck at ss and -40 C: band 31 with the amplifier output forced high (CI run of commit cc43894, and `signoff sim` of vco_swing at ss -40 C at commit dabd44e). gmin stepping in fixed steps, with and without 1 Tohm from every node, overflowed the same varactor, so the run gave no start-up margin and no swing there.

Cause: the varactor gates are held only through the 2.9 um high-resistance poly from their bias levels and coupled to the tank through the MIM capacitors, so a stepping iterate can leave them far from any real level; the varactor model takes a cosh of that voltage.

Fix: the drive deck guesses the tank at the supply and each varactor gate at its bias level (.nodeset) and lets direct Newton run for 2000 iterations (itl1) before source stepping. At ss and -40 C it then gives, operating point by operating point, the same tap currents as the overflowed run that ngspice recovered (7.2065 mA at full drive and 1.1334 mA with the auxiliary tail off), without the overflow; `signoff sim` of vco_swing at ss -40 C gives a start-up margin of 3.821 and a swing error of 2.26 %. The earlier settings stay behind it, each tried only where the one before stopped on the overflow.
