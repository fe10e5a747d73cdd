# Decks that overflow the varactor model with the drawn core

With the extracted core, the pump deck at vctrl 0.9 V of mismatch sample 7 at ff printed the varactor model's cosh overflow during gmin stepping of its operating point, then ran to the end. The strict error-line rule failed the run. The same overflow stopped vco_swing at ss and 27 C in band 0, and later the blocks bench's supply deck at ff, where source stepping alone overflowed as well.

Fix: a deck that stops on that overflow alone is run again with the next solver setting (simulate.run_settings), and the bench prints which setting served. The pump decks and the vco_swing decks take gmin stepping off on their second try. After the bypass switch was redrawn, that second try failed on the same pump sample (source stepping did not converge in the operating points after the transient), and gmin in fixed steps, tried on the same deck, ran without the overflow, so the pump decks have it as a third setting. The blocks bench adds its settings on an .option line ahead of each deck's control section (simulate.with_options): gmin in fixed steps first, which ran the supply deck at ff without the overflow, then 1 Tohm from every node with gmin stepping off. Any other error still fails the run at once.
