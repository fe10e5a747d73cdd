# slake_ctrl end bands judged by a fixed count margin

The search failed an end band only when its fine count lay more than 4 counts on the wrong side of the target. That margin is 100 MHz at WINDOW 6 and 6.25 MHz at WINDOW 10, while band 0 reaches 40.6 to 58.9 MHz above vmid and band 31 24.4 to 54.0 MHz below it over the corners. Run on the earlier RTL, the logic bench's end_band_reach cases failed at every corner: a target 2 MHz inside the reach of band 0 or 31 was reported failed at WINDOW 8 and 10 with the pump never enabled, and one 2 MHz outside was reported done at WINDOW 6 with the pump left on (and at WINDOW 8 for band 31 at ss). At the end codes the loop itself now decides. Hold is released with the pump on, and the search reports failed, with the pump off and hold closed again, once slip has held for 1,024 consecutive cycles, about four times the model's longest pull-in of a reachable target (274 cycles). An end band more than 200 MHz short still fails at once, so that a bank far from the target never enables the pump. The same rules are in the model's sequencer.
