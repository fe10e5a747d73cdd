# charge_pump offset read with a coarse time step

The pump bench first integrated the pump current with a 100 ps maximum time step. At tt and vctrl = 0.4 V it gave a static phase error of -3.3 ps, against -5.1 ps with 30 ps and -5.0 ps with 10 ps. The bench now runs with a 30 ps maximum step, which costs about 40 % more CPU time than 100 ps and agrees with 10 ps within 0.1 ps of offset.
