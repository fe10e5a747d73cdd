# pump decks overflow the varactor model with the drawn core

With the extracted core, the pump deck at vctrl 0.9 V of mismatch sample 7 at ff printed the varactor model's cosh overflow during gmin stepping of its operating point, then ran to the end. The strict error-line rule failed the run. The pump decks now go through run_settings like the gain deck, with a second setting that turns gmin stepping off. This fix has not yet been rerun under signoff. The same overflow stopped vco_swing at ss and 27 C in band 0, and .noise of the extracted core at ff gave values that are not finite. Neither is mended yet.
