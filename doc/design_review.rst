Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. Each finding below was shown by a worked case, and the plan was changed before design work started. A second review of the plan later added the cases S1 to S5. The last column names the bench or run that covers the finding. Where that part is not built yet, it says so, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the varactor gates on the tank they sit at vdd, on the flat top of the cap_var_lvt curve. A band tunes by a few MHz, the gain spreads 20 to 1 and its sign reverses, so the pump corrects the wrong way.
     - high
     - Gates AC-coupled through MIM capacitors and biased at vvar near 1.2 V through res_high_po, so the gate-to-well voltage crosses the steep part of the curve near vmid and frequency rises with vctrl. At least 70 MHz of fine range a band.
     - vco bench at tt, ss and ff, which prints the gain at vmid of every band. Frequency rises with vctrl in every band, and the gain at the lock point is 64.7, 78.9 and 89.0 MHz/V at tt, ss and ff, so ff lies above the 84 MHz/V edge of the window (listed in signoff/pending). lock_sign at every corner is not built yet.
   * - DR2
     - A DC-coupled detector and its replica would need 1.9 to 2.25 V, above vdd, so both read vdd and the amplitude loop runs to a rail.
     - high
     - Tank AC-coupled into the detector diodes' sources, which are biased with the replica from one reference vdet near 1.0 V, so the hold node sits near 1.2 V.
     - vco_swing bench at tt, ss and ff and at -40, 27 and 125 C, with the 15 % tail step, printing hold and replica beside vdd.
   * - DR3
     - Keeping a bit while the count is above target always lands up to 35 MHz fast, beyond the reach of a 45 MHz band.
     - high
     - Fine range of at least 70 MHz, count of the 200 MHz tap, and a last comparison with the neighbouring band, so the lock point lies within about 13 MHz of vmid.
     - Not built yet: the band search in slake_ctrl, its logic bench and the model's sweep of the target across a band step.
   * - DR4
     - R2 = 36 kohm, C1 = 11 pF, C2 = 0.8 pF leaves 1.2 to 3 MHz and 2 dB within the plan's own spread of gain and pump current.
     - medium-high
     - Gain held to 70 MHz/V within 20 % at the lock point, pump current made as a voltage over res_high_po, and R2 = 20 kohm, C1 = 36 pF, C2 = 1.0 pF.
     - loop_filter and charge_pump as built. Bandwidth and peaking rows are not built yet (the model).
   * - DR5
     - Search, lock windows and failure checks add up to 28 to 34 us from reset, against 30 us.
     - medium
     - 64-cycle windows for the upper bits, lock declared from phase samples, failure taken from the search's own counts, dividers reset on a reference edge.
     - Not built yet: the bring-up rows of the blocks bench.
   * - DR6
     - A loop whose vctrl sits at a rail stays up to 12.5 MHz off with every count within two of its target, so loss of lock is never flagged.
     - medium
     - Loss of lock detected from up and dn sampled on the falling reference edge, 4 of 16 cycles.
     - Not built yet: slake_ctrl and its logic bench.
   * - DR7
     - Separate VCO transients, a serial sensitivity run and a slow loop would take 20 to 98 minutes on 8 cores.
     - medium
     - Preset detector, tail and filter voltages, vctrl swept inside one run a band, bands run side by side, every bench prints its CPU seconds.
     - cpu_s printed by the vco, vco_swing and loop_tt benches in the CI log.
   * - S1
     - A manual band that ends 3 MHz short of 3.2 GHz slips a cycle every 10.7 us. Sampled on the falling reference edge, up and dn are both low for about 530 cycles of each slip and the count is within one, so lock is declared on an unlocked clock. The same 5 ns window declares lock before the loop has settled to 50 ps.
     - high
     - Lock detection must flag up or dn pulses more than about 0.5 ns wider than the reset pulse, require 512 clean cycles, and take a fresh in-range count after hold is released.
     - Not built yet: slake_ctrl. The rule stands in the pending row for slake_ctrl.
   * - S2
     - One en output for bias, VCO and pump lets the pump drive vctrl against the hold switch during the band search, which moves the VCO by up to 35 MHz while it is counted.
     - high
     - The top level brings out bias_en, vco_en and pump_en separately, each to its own block. slake_ctrl must keep pump_en low until the search has ended.
     - circuits/slake_pll.spice. The sequence itself is not built yet (slake_ctrl).
   * - S3
     - With the band code frozen after lock at -40 C, warming to 125 C moves the lock point by the drift of device capacitance, MIM and vvar, and only about 22 MHz of tuning is left for it.
     - medium
     - The drift is measured by finding the band at each temperature end and the tuning voltage that the other end then needs. At tt the case does not hold: band 13, found at either end, needs vctrl 0.83 V at -40 C and 0.99 V at 125 C, which is about 10 MHz of drift against the 90 MHz that the band tunes.
     - vco bench at tt with temp at -40 and 125 C (signoff sim, outside CI). Not run at ss and ff.
   * - S4
     - Noise on the varactor bias modulates the VCO at the full tuning gain. A 20 uA mirror into 60 kohm gives about 400 nV/rtHz, which alone is 1.5 ps rms, and the model would not see it.
     - high
     - The bias block filters vvar (1.2 Mohm and 11 pF, 109 nV/rtHz at 10 kHz and 1.7 nV/rtHz at 1 MHz at tt). The model must take the noise of vvar, of the varactor gate dividers and of the tail references through their VCO sensitivities.
     - Not built yet: the phase-domain model. The rule stands in the pending row for the jitter row.
   * - S5
     - Measured at vmid only, the static phase error hides the up and down current difference at 0.4 and 1.4 V, where the PMOS source has little headroom.
     - medium
     - The replica amplifier trims the up and down currents equal at whatever vctrl is. The pump bench must report the worst of vctrl 0.4, 0.9 and 1.4 V.
     - Block simulations of bias, pfd, charge_pump and loop_filter at tt, ss and ff on nominal models, not kept as benches: static offset from -11 to +16 ps at vctrl 0.4, 0.9 and 1.4 V. Not built yet: the pump bench with fixed-seed mismatch, which must report the worst of the three voltages.
