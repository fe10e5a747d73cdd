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
     - vco bench at tt, ss and ff (gain at vmid of every band); lock_sign at every corner is not built yet.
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
