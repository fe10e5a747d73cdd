Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. Each finding below was shown by a worked case, and the plan was changed before design work started. A second review of the plan later added the cases S1 to S5, and a review of the first loop on transistors added R1 to R10. Figures in the last column come from one run of .ci/run on a clean clone of commit 78a877f (the CI run) unless another run is named. The last column names the bench or run that covers the finding. Where that part is not built yet, it says so, and the item stands in signoff/pending.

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
     - vco bench at tt, ss and ff, which prints the gain at vmid of every band. Frequency rises with vctrl in every band, and the gain at the lock point is 65.1, 74.6 and 91.9 MHz/V at tt, ss and ff, so ff lies above the 84 MHz/V edge of the window (listed in signoff/pending). The loop bench's correction sign is 1 at every corner.
   * - DR2
     - A DC-coupled detector and its replica would need 1.9 to 2.25 V, above vdd, so both read vdd and the amplitude loop runs to a rail.
     - high
     - Tank AC-coupled into the detector diodes' sources, which are biased with the replica from one reference vdet near 1.0 V, so the hold node sits near 1.2 V.
     - vco_swing bench at tt, ss and ff and at -40, 27 and 125 C, with the 15 % tail step, printing hold and replica beside vdd.
   * - DR3
     - Keeping a bit while the count is above target always lands up to 35 MHz fast, beyond the reach of a 45 MHz band.
     - high
     - Fine range of at least 70 MHz, count of the 200 MHz tap, and a last comparison with the neighbouring band, so the lock point lies within about 13 MHz of vmid.
     - slake_ctrl and the model's sequencer, and the logic bench: the target swept across a band step in 1 MHz steps with both count phases on the tuning tables of tt, ss and ff, every run locked with vctrl from 0.73 to 1.04 V.
   * - DR4
     - R2 = 36 kohm, C1 = 11 pF, C2 = 0.8 pF leaves 1.2 to 3 MHz and 2 dB within the plan's own spread of gain and pump current.
     - medium-high
     - Gain held to 70 MHz/V within 20 % at the lock point, pump current made as a voltage over res_high_po, and R2 = 20 kohm, C1 = 36 pF, C2 = 1.0 pF.
     - blocks bench at tt, ss and ff with the gain at the lock point: bandwidth 2.07 to 2.20 MHz and peaking 0.95 to 1.40 dB (model). C1 was lowered to 28 pF to shorten the settling tail (R1), which the model shows keeps 1.45 to 2.59 MHz and at most 1.65 dB over the gain, Icp R2 and MIM spread.
   * - DR5
     - Search, lock windows and failure checks add up to 28 to 34 us from reset, against 30 us.
     - medium
     - 64-cycle windows for the upper bits, lock declared from phase samples, failure taken from the search's own counts, dividers reset on a reference edge.
     - blocks bench, lock_time_us from reset to 50 ps held 1 us, band search included: 16.7 to 19.4 us (model). The logic bench reports lock 21.2, 18.5 and 18.5 us after reset on the tt, ss and ff tables. The bring-up rows are not built yet.
   * - DR6
     - A loop whose vctrl sits at a rail stays up to 12.5 MHz off with every count within two of its target, so loss of lock is never flagged.
     - medium
     - Loss of lock detected from up and dn sampled on the falling reference edge, 4 of 16 cycles.
     - logic bench with the model's vctrl clipped so that the loop sits 1, 5 and 10 MHz short: lost is flagged within 20 us in each case.
   * - DR7
     - Separate VCO transients, a serial sensitivity run and a slow loop would take 20 to 98 minutes on 8 cores.
     - medium
     - Preset detector, tail and filter voltages, vctrl swept inside one run a band, bands run side by side, every bench prints its CPU seconds.
     - cpu_s printed by every bench in the CI log. The pass took about 24 minutes on 8 cores (see R5 and R7).
   * - S1
     - A manual band that ends 3 MHz short of 3.2 GHz slips a cycle every 10.7 us. Sampled on the falling reference edge, up and dn are both low for about 530 cycles of each slip and the count is within one, so lock is declared on an unlocked clock. The same 5 ns window declares lock before the loop has settled to 50 ps.
     - high
     - Lock detection must flag up or dn pulses more than about 0.5 ns wider than the reset pulse, require 512 clean cycles, and take a fresh in-range count after hold is released.
     - slake_ctrl's lock rule, lock_detect, and the logic bench's case of a manual band 3 MHz short at the rail, run for 200 us: lock is never declared.
   * - S2
     - One en output for bias, VCO and pump lets the pump drive vctrl against the hold switch during the band search, which moves the VCO by up to 35 MHz while it is counted.
     - high
     - The top level brings out bias_en, vco_en and pump_en separately, each to its own block. slake_ctrl must keep pump_en low until the search has ended.
     - slake_ctrl keeps pump_en low and hold closed until the search has ended, checked through the whole search by the logic bench.
   * - S3
     - With the band code frozen after lock at -40 C, warming to 125 C moves the lock point by the drift of device capacitance, MIM and vvar, and only about 22 MHz of tuning is left for it.
     - medium
     - The drift is measured by finding the band at each temperature end and the tuning voltage that the other end then needs. At tt the case does not hold: band 13, found at either end, needs vctrl 0.83 V at -40 C and 0.99 V at 125 C, which is about 10 MHz of drift against the 90 MHz that the band tunes.
     - vco bench at tt with temp at -40 and 125 C (signoff sim, outside CI), and `make crossings` at ss and ff (doc/crossings.rst). At ss, band 7 found at -40 C needs vctrl 1.178 V at 125 C, and band 6 found at 125 C needs 0.700 V at -40 C. At ff, band 21 is found at both ends and needs 0.834 and 0.916 V. Every case stays inside the 0.4 to 1.4 V tuning range and lock_detect's window.
   * - S4
     - Noise on the varactor bias modulates the VCO at the full tuning gain. A 20 uA mirror into 60 kohm gives about 400 nV/rtHz, which alone is 1.5 ps rms, and the model would not see it.
     - high
     - The bias block filters vvar (1.2 Mohm and 11 pF, 109 nV/rtHz at 10 kHz and 1.7 nV/rtHz at 1 MHz at tt). The model must take the noise of vvar, of the varactor gate dividers and of the tail references through their VCO sensitivities.
     - blocks bench: the model takes the varactor bias (vvar, the gate-bias amplifier and the gate resistors, from .noise of bias and vco_core together) and the tail references through their measured sensitivities. Jitter 0.74 ps at ss, the varactor bias giving 4.7 % of it (model estimate).
   * - S5
     - Measured at vmid only, the static phase error hides the up and down current difference at 0.4 and 1.4 V, where the PMOS source has little headroom.
     - medium
     - The replica amplifier trims the up and down currents equal at whatever vctrl is. The pump bench must report the worst of vctrl 0.4, 0.9 and 1.4 V.
     - pump bench, worst of vctrl 0.4, 0.9 and 1.4 V over eight mismatch samples a corner: 15.2 at tt, 23.4 at ss and 23.9 at ff ps, with the pfd's reset flops built from devices four times as wide as the kit's dfrtp_1.
   * - R1
     - The loop figure was read at 1.6 us while the error still moved about 0.5 ps every ten cycles, with a slow tail near 0.6 us from the filter zero at 221 kHz.
     - high
     - Each settling run lasts three slow-tail time constants of the model at that corner plus two 20-cycle windows and a margin, and prints settle_drift_ps. C1 was lowered from 36 to 28 pF, which moves the zero to 280 kHz and shortens the tail to at most 0.52 us while bandwidth and peaking stay inside their rows.
     - loop at tt, ss and ff (fb leading): settle_drift_ps from 0.17 to 0.36 ps, and the model against the run within 7.0 to 8.9 % (model_agreement). loop_tt (reference leading): drift 0.92 ps, model agreement 8.6 %.
   * - R2
     - With vco_core attached the varactor gate bias loaded vvar to about 8 kohm, so the 12 kHz filter pole moved to 1.8 MHz and vdd reached the gates almost whole.
     - medium-high
     - vvar now drives only the input of a small gate-bias amplifier inside vco_core, whose follower and divider set the two gate levels. Each gate sees one 6 kohm resistor.
     - blocks bench: the supply transfer at 100 kHz and 1 MHz is 12.4 and 12.6 MHz/V at tt, where the first cut gave about 31 and 27, and 20.4 and 21.1 at ss, so the 10 MHz/V budget is still missed (supply_pushing in signoff/pending). The varactor-bias noise enters the jitter estimate (S4).
   * - R3
     - vco_swing ran band 15 only, where the bottom band is the one whose auxiliary tail runs short.
     - medium
     - vco_swing runs bands 0, 15 and 31 and reports the worst.
     - vco_swing at tt, ss and ff and -40, 27 and 125 C: worst 5.91 %.
   * - R4
     - The settled offset of the tt loop on nominal models was already 15 to 20 ps before mismatch.
     - medium
     - The pump bench separates the offset into current mismatch times the reset pulse, PFD path skew, leakage and a remainder, at three tuning voltages.
     - pump bench: with the pfd's minimum-size kit flops the worst of eight samples was 71.7 ps at ss, from the skew of those cells and of the pump's steering lines, while current mismatch gave at most 4 ps and leakage under 0.01 ps. With reset flops four times as wide it is 15.2 at tt, 23.4 at ss and 23.9 at ff ps (see the failure note on the static offset under mismatch).
   * - R5
     - Three benches already took 105 CPU minutes and the rest would take the pass past 45 minutes.
     - medium
     - Every bench prints cpu_s, the vco bench runs four vctrl levels with shorter dwells, and the settling runs use the specification's two runs.
     - The CI log. The pass took about 24 minutes on 8 cores, inside its 45-minute aim. The vco bench took 821 to 990 CPU-s a corner, vco_swing 164 to 211 CPU-s a run, the pump bench 36 to 48 CPU-s a sample and the loop benches 543 to 616 CPU-s a settling run. Six of the nine vco_swing runs were up to 6 % over their 200 CPU-s budget (signoff/pending).
   * - R6
     - A settling rule judged from the start holds at the undershoot, where two window means are equal, and a drift rule of 2 ps a window leaves up to 12 ps to come.
     - high
     - The rule is judged only after three slow-tail time constants of the model at that corner, and requires the means of the last 20 cycles and of the 20 before to differ by at most 1 ps.
     - tests/test_measure.py: a two-exponential trace with its undershoot is not judged settled at its extremum and reads within 2 ps of its end value.
   * - R7
     - The first CPU budgets left out the faults, the drawn core and the build, and a 2.4 us transistor run alone was 384 to 1,920 CPU-s.
     - medium-high
     - loop_tt runs the reference leading and loop runs fb leading, so each sign is run once. A whole transistor settling run of 2.14 us took 7,019 CPU-s at tt, so the settling runs use the oscillator and divider fitted at that corner, with ten reference cycles on transistors. The circuit fault in the amplitude loop is caught by one short swing run.
     - The CI log (cpu_s of every bench, and the pass time in R5).
   * - R8
     - A 64-cycle count can decide a coarse bit either way within one count of the target, leaving the lock point 25 MHz from vmid.
     - medium-high
     - The search ends with a walk at 256 cycles over both neighbours, moving while one is nearer.
     - logic bench: the target passed every coarse code from 4 to 28 at offsets of 5, 13 and 21 MHz in both directions with both count phases, 84 runs at tt, every one locked with vctrl from 0.77 to 1.01 V.
   * - R9
     - The coupling capacitors carry vdd to the varactor gates above the gate-bias corner while the wells sit on vctrl, which the filter holds to ground: 40 to 58 MHz/V of pushing.
     - medium
     - Not fixed. Returning the gate bias to vdd alone makes it worse, about 55 MHz/V at every frequency. A first trial returned C1 and C2 to vdd through a new loop_filter port and made the gate levels as vdd less a reference current through res_high_po, which took the gates out of the transfer. A second trial also held the open bank switches at vdet instead of vdd, which took out most of the share that bypasses the gates: 0.3 to 2.7 MHz/V at tt and 0.9 to 3.4 MHz/V at ss (blocks bench, commit c902d3b). The fixed drop moved the gate levels against vmid over the corners, so the gain at the lock point rose to 125 MHz/V and the bandwidth to 3.5 MHz at ff, and neither trial was taken into the circuits. A third trial kept the ratio of vvar and reached the gates through a 2 kHz low-pass returned to vdd, which met the budget at every corner (0.7 to 2.1 MHz/V, blocks bench, commit eea0aec), but the 4 Mohm level nodes made ngspice's operating point fail in pump and vco_swing decks, so it was not taken either (see the failure notes on supply pushing and on the gate-level operating point).
     - blocks bench: 30.4 and 31.6 MHz/V at 10 and 100 MHz at tt, over the 10 MHz/V budget (listed in signoff/pending as supply_pushing).
   * - R10
     - With vctrl at a rail less than 0.3 MHz off, the error ramps slowly enough that 512 clean cycles pass between wraps, and lock is declared on an unlocked clock.
     - medium-low
     - lock_detect sets slip while vctrl lies below 0.35 V or above 1.45 V.
     - logic bench with the model's vctrl clipped 0.1, 0.2 and 0.3 MHz short and fast and the slip threshold at its slow-corner value: lock is never declared. lock_detect's window sits at 0.35 and 1.45 V at tt, and its upper threshold falls to 1.38 V at ss.
