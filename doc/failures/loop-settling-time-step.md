# loop settled error frozen by the stand-in's time step

The stand-in settling deck ran at a 50 ps maximum time step with a divider edge of 350 ps. The loop bench at tt (signoff sim, schematic, commit 5f050f1) ended with a mean error of -11.89 ps and a largest |phase error| of 13.70 ps over its last 20 reference cycles, and over its last microsecond the error, read every 20 cycles, jumped between -9.1, -10.1, -11.0, -13.7, -10.9 and -13.6 ps. The same deck at a 10 ps step with a 70 ps edge, from the same start and run with the same header outside signoff, moved smoothly through -2.5, -4.3, -5.1 and -5.5 ps and ended at -5.36 ps mean and 5.53 ps largest. The up and dn pulses are resolved only to a step, so near lock a cycle can carry no net charge anywhere in a band about one step wide, and the error stops wherever it enters that band. The settled figure therefore depended on the step and on the side from which the loop came into lock.

The stand-in now runs at a 10 ps maximum step. Its divider edge rises in 70 ps from 10 to 90 %, which keeps the seven points a step that the 50 ps deck had on its edge. With the sharper edge the kit buffer's delay is 89 to 90 ps at tt, so the source is advanced by 90 ps instead of 100 ps, and the run starts at the asked 300 ps (300.2 ps, against 310.2 ps with a 100 ps advance). The loop bench at tt now ends at -5.39 ps mean and 5.55 ps largest, with the model within 5.7 % of the run, and takes 856.5 CPU-s against 395.8 CPU-s before (signoff sim, schematic, both runs on this machine while other work ran on it). A run that ended unsettled used to print its figures with settled = 0. It is now carried on 20 reference cycles at a time while the bench stays within its CPU budget, and otherwise the bench fails. At a 5 ps step the tt run ends at -5.14 ps mean and 5.34 ps largest. At ff, started with vctrl 0.15 V below and above its lock value, the deck ends at 11.19 and 9.85 ps mean (11.43 and 10.04 ps largest), after two and one added windows, so the two sides now agree within 1.4 ps (make settling, schematic, commit 5e6b1bc, recorded on the page Settling checks).
