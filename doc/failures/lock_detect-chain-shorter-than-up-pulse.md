# lock_detect delay chain shorter than the up pulse

The first cut delayed each of up and dn by a nand2, two buf_1 and a second nand2 followed by seven buf_1, about 650 ps at tt, on the assumption that a pulse in lock lasts about as long as the 210 ps reset delay. Driven by the pfd and the charge pump, the up pulse at zero phase offset measured 395 ps, because the flop's reset-to-output delay and the output inverters add to the reset path. slip then set at about 150 ps of offset instead of 0.5 ns. The chain now has a nor2 input, two buf_1, a nand2 and fifteen buf_1, and it is shared between up and dn. The nor2 starts it on the first of the two pulses, which gives the same discrimination because the wider pulse always ends with the other one, and it halves the devices that toggle every reference cycle.
