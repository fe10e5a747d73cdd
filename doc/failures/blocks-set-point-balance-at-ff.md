# Amplitude loop noise deck unbalanced at ff on the stacked core

On the stacked core the blocks bench stopped at ff in the CI run of commit c008aa7:

    blocks: set_point_noise: hold lies 341.1 mV from the replica, so the amplifier did not balance

The set-point noise deck holds the tank still and balances the amplifier by a slow pull on both detector nodes towards the running level of amp_out (1.372 V at ff, read from the kicks run). Its operating point has more than one solution. At ff it settled with hold at 1.625 V, the replica at 1.284 V and amp_out at 0.503 V, where the amplifier has no gain, so the deck's own balance check failed. On the compact core the same deck had balanced (hold 1.282 V, replica 1.282 V).

Fix: the deck starts hold, the replica and the amplifier's inner nodes (ota_m, ota_s) from the lock band's presets by a .nodeset. The operating point then settles with hold 0.4 mV under the replica and amp_out at 1.224 V, and `signoff sim signoff/slake.toml blocks --corner ff` meets every row (jitter 0.49 ps, bandwidth 1.75 MHz, peaking 1.65 dB). The balance check stays, so a deck that still lands on the wrong solution fails.
