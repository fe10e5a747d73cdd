# charge_pump offset read with a coarse time step

The pump bench first integrated the pump current with a 100 ps maximum time step. At tt and vctrl = 0.4 V it gave a static phase error of -3.3 ps, against -5.1 ps with 30 ps and -5.0 ps with 10 ps. The bench now runs with a 30 ps maximum step, which costs about 40 % more CPU time than 100 ps and agrees with 10 ps within 0.1 ps of offset.

At ss the 30 ps step was not fine enough either. For seed 2 at vctrl = 0.4 V it gave -71.7 ps, against -73.5 ps with both 15 ps and 10 ps, and at 1.4 V it gave -39.4 ps against -37.7 ps with 15 ps and -37.4 ps with 10 ps (pump decks of signoff sim, ss, commit 0c0efb3). A 60 ps step was off by up to 10 ps. The bench now runs with a 15 ps maximum step, which costs about 1.5 CPU-s more for each pump deck.
