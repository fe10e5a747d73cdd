# lock_detect threshold read with a coarse time step

The first threshold sweeps ran with a 100 ps maximum time step. The delay from the nor2 output to the sampling edge then varied by up to 95 ps from one reference cycle to the next, and slip set at 640 ps of fb lead, cleared at 680 ps and set again from 720 ps, while the same cell set at 500 ps with fb lagging. Both came from crossings that fell between large steps in the quiet part of the cycle, not from the circuit. With a 10 ps maximum step the same cell set slip at 340 ps with fb lagging and 380 ps with fb leading, so the coarse step had also hidden a chain two stages short. Two more buf_1 bring the threshold to 475 ps at tt in both directions. The probe now runs with a 10 ps maximum step, and a sweep may dither over at most two steps before it fails.
