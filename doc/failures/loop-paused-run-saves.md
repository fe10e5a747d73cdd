# loop paused settling run lost its pump currents

The settling run is held open in ngspice's pipe mode and paused at each stop. A first version cleared the stops with `delete all` before every run command. That command also clears the deck's .save lines, so ngspice kept every node at every 10 ps step, and the pump switch currents (@m...[id]) were written as their value at the pause followed by zeros. The loop bench at tt then stopped on a missing pump current after 13.7 minutes (signoff sim, schematic, working tree on commit 5f050f1). Only the stop that paused the run is now deleted, by the number that ngspice prints when it pauses. A paused run also names a device vector without its i( ), which the pump current now accepts. The Session test pauses an RC deck and checks that its saved resistor current is kept across the pause.
