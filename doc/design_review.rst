Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. Each finding below was shown by a worked case, and the plan was changed before design work started. A second review of the plan later added the cases S1 to S5, and a review of the first loop on transistors added R1 to R10. A review of the logic, the model and the corners added R11 to R25, a review of the plan as changed for them added R26 to R30, and a review of the drawn core added R31 to R41. The rows below cover the findings that are fixed in the circuits and benches. R11 to R17, R23, R25, R28 and R30, on the logic, the model and the pump bench, were fixed later and have a section of their own at the end. R29 and R38 to R40, on the pump current code, the pump's trims, its static error and the supply ripple, are not fixed yet and stand in signoff/pending. Figures in the last column come from one run of .ci/run on a clean clone of commit 7c18c2f (the CI run), made on the schematic of vco_core before it was drawn, unless another run is named. The section on the drawn core at the end gives what the drawing met and how the figures moved with the extracted core. The last column names the bench or run that covers the finding. Where that part is not built yet, it says so, and the item stands in signoff/pending.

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
     - vco bench at tt, ss and ff, which prints the mean gain of every band over 0.4 to 1.4 V and the lock band's settled gain. Frequency rises with vctrl in every band. In the CI run of commit d200234 (extracted core) the settled gain at the lock point is 52.3, 68.8 and 54.1 MHz/V at tt, ss and ff, so tt and ff lie below the 56 MHz/V edge of the 70 MHz/V +-20 % window (listed in signoff/pending); the schematic's 87.9 MHz/V at ff in the CI run of commit 7c18c2f, above its top, was read before the swing settled. The loop bench's correction sign is 1 at every corner.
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
     - blocks bench at tt, ss and ff with the gain at the lock point: bandwidth 1.73 to 2.13 MHz and peaking 0.93 to 1.66 dB (model). C1 was lowered to 28 pF to shorten the settling tail (R1), and is 32 pF with C2 at 0.25 pF since the varactor wells were counted (row Wells). With the 28 pF filter the model gave 1.45 to 2.59 MHz and at most 1.65 dB over the gain, Icp R2 and MIM spread.
   * - DR5
     - Search, lock windows and failure checks add up to 28 to 34 us from reset, against 30 us.
     - medium
     - 64-cycle windows for the upper bits, lock declared from phase samples, failure taken from the search's own counts, dividers reset on a reference edge.
     - blocks bench, lock_time_us from reset to 50 ps held 1 us, band search included: 14.1 to 16.3 us (model). The logic bench reports lock 21.2, 18.5 and 18.5 us after reset on the tt, ss and ff tables. The bring-up code, run on the model in the blocks bench, reports lock at most 23.74, 23.46 and 25.98 us after its first access over 40 runs a corner (five targets, four release phases, two count phases) and a failed search beyond either end of the bank at every corner (CI run of commit a0fff41).
   * - DR6
     - A loop whose vctrl sits at a rail stays up to 12.5 MHz off with every count within two of its target, so loss of lock is never flagged.
     - medium
     - Loss of lock detected from up and dn sampled on the falling reference edge, 4 of 16 cycles.
     - logic bench with the model's vctrl clipped so that the loop sits 1, 5 and 10 MHz short: lost is flagged within 20 us in each case.
   * - DR7
     - Separate VCO transients, a serial sensitivity run and a slow loop would take 20 to 98 minutes on 8 cores.
     - medium
     - Preset detector, tail and filter voltages, vctrl swept inside one run a band, bands run side by side, every bench prints its CPU seconds.
     - cpu_s printed by every bench in the CI log. The pass took 37 minutes on 8 cores (see R5 and R7).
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
     - vco bench at tt with temp at -40 and 125 C (signoff sim, outside CI), and `make crossings` at ss and ff (doc/crossings.rst). At ss, band 9 found at -40 C needs vctrl 1.316 V at 125 C, and band 8 found at 125 C needs 0.475 V at -40 C. At ff, band 25 found at -40 C needs 1.261 V at 125 C, and band 23 found at 125 C needs 0.628 V at -40 C (runs of commit d4f0d6d, schematic). Every case stayed inside the 0.4 to 1.4 V tuning range and lock_detect's window. On the compact extracted core (commit 27b5f45) ff stays inside it (band 21 from -40 C needs 1.284 V at 125 C, band 19 from 125 C 0.619 V at -40 C) and ss does not: band 8 from -40 C needs 1.333 V at 125 C, but band 7, found at 125 C, lies 5.8 MHz above 3.2 GHz at vctrl 0.4 V at -40 C (signoff/pending).
   * - S4
     - Noise on the varactor bias modulates the VCO at the full tuning gain. A 20 uA mirror into 60 kohm gives about 400 nV/rtHz, which alone is 1.5 ps rms, and the model would not see it.
     - high
     - The bias block filters vvar (1.2 Mohm and 11 pF, 109 nV/rtHz at 10 kHz and 1.7 nV/rtHz at 1 MHz at tt). The model must take the noise of vvar, of the varactor gate dividers and of the tail references through their VCO sensitivities.
     - blocks bench: the model takes the varactor bias (vvar, the gate-bias amplifier and the gate resistors, from .noise of bias and vco_core together) and the tail references through their measured sensitivities. Jitter 0.78 ps at ss, the varactor bias giving 4.6 % of it (model estimate).
   * - S5
     - Measured at vmid only, the static phase error hides the up and down current difference at 0.4 and 1.4 V, where the PMOS source has little headroom.
     - medium
     - The replica amplifier trims the up and down currents equal at whatever vctrl is. The pump bench must report the worst of vctrl 0.4, 0.9 and 1.4 V.
     - pump bench, worst of vctrl 0.4, 0.9 and 1.4 V over eight mismatch samples a corner: 24.4 at tt, 36.7 at ss and 30.9 at ff ps, with the pfd's reset flops built from devices four times as wide as the kit's dfrtp_1.
   * - R1
     - The loop figure was read at 1.6 us while the error still moved about 0.5 ps every ten cycles, with a slow tail near 0.6 us from the filter zero at 221 kHz.
     - high
     - Each settling run lasts three slow-tail time constants of the model at that corner plus two 20-cycle windows and a margin, and prints settle_drift_ps. C1 was lowered from 36 to 28 pF, a zero at 280 kHz and a tail of at most 0.52 us, and is 32 pF since the varactor wells were counted on vctrl (row Wells), a zero at 250 kHz and a tail of at most 0.71 us at ss.
     - loop at tt, ss and ff (fb leading): settle_drift_ps from 0.46 to 0.56 ps, and the model against the run within 4.5 to 8.0 % (model_agreement). loop_tt (reference leading): drift 0.48 ps, model agreement 6.4 %.
   * - R2
     - With vco_core attached the varactor gate bias loaded vvar to about 8 kohm, so the 12 kHz filter pole moved to 1.8 MHz and vdd reached the gates almost whole.
     - medium-high
     - vvar now drives only the input of a small gate-bias amplifier inside vco_core, whose follower and divider set the two gate levels. Each gate sees one 6 kohm resistor.
     - blocks bench: the supply transfer at 100 kHz and 1 MHz is 6.5 and 5.3 MHz/V at tt, where the first cut gave about 31 and 27, and 5.5 and 8.2 at ss, inside the 10 MHz/V budget since the open bank switches were moved from vdd to vdet (R18). Above 1 MHz it is still missed (R9, supply_pushing in signoff/pending). The varactor-bias noise enters the jitter estimate (S4).
   * - R3
     - vco_swing ran band 15 only, where the bottom band is the one whose auxiliary tail runs short.
     - medium
     - vco_swing runs bands 0, 15 and 31 and reports the worst.
     - vco_swing at tt, ss and ff and -40, 27 and 125 C: worst 3.80 %, in band 31 at ss and 125 C.
   * - R4
     - The settled offset of the tt loop on nominal models was already 15 to 20 ps before mismatch.
     - medium
     - The pump bench separates the offset into current mismatch times the reset pulse, PFD path skew, leakage and a remainder, at three tuning voltages.
     - pump bench: with the pfd's minimum-size kit flops the worst of eight samples was 71.7 ps at ss, from the skew of those cells and of the pump's steering lines, while current mismatch gave at most 4 ps and leakage under 0.01 ps. With reset flops four times as wide it is 24.4 at tt, 36.7 at ss and 30.9 at ff ps (see the failure note on the static offset under mismatch).
   * - R5
     - Three benches already took 105 CPU minutes and the rest would take the pass past 45 minutes.
     - medium
     - Every bench prints cpu_s, the vco bench runs four vctrl levels with shorter dwells, and the settling runs use the specification's two runs.
     - The CI log. The pass took 37 minutes on 8 cores, inside its 45-minute aim. The vco bench took 1,047 to 1,231 CPU-s a corner, vco_swing 215 to 297 CPU-s a run, the pump bench 41 to 61 CPU-s a sample and the loop benches 1,006 to 1,138 CPU-s a settling run. The vco bench, every vco_swing run and 11 of the 24 pump samples were over their budgets (signoff/pending).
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
     - blocks bench: 34.9 and 37.2 MHz/V at 10 and 100 MHz at tt, over the 10 MHz/V budget (listed in signoff/pending as supply_pushing).
   * - R10
     - With vctrl at a rail less than 0.3 MHz off, the error ramps slowly enough that 512 clean cycles pass between wraps, and lock is declared on an unlocked clock.
     - medium-low
     - lock_detect sets slip while vctrl lies below 0.35 V or above 1.45 V.
     - logic bench with the model's vctrl clipped 0.1, 0.2 and 0.3 MHz short and fast and the slip threshold at its slow-corner value: lock is never declared. lock_detect's window sits at 0.35 and 1.45 V at tt, and its upper threshold falls to 1.38 V at ss.
   * - R18
     - An open bank switch's node sat at vdd with about 0.65 of the tank swing on top while its gate was at 0 V, so its drain peaked at 1.96 to 2.14 V over the corners against the 1.98 V rating of the oxide.
     - high
     - Open bits are held near vdet instead of vdd, by pull-ups that conduct with vdet alone across them (R26). The fixed capacitance was trimmed to 23.35 um a side, so that 3.2 GHz lies between codes 15 and 16 at tt.
     - vco bench, stress_v over the bank switches, the pair and the tails in every band and through the enable transient in band 0: 1.809, 1.724 and 1.896 V at tt, ss and ff against 1.98 V (the stress row). The lock band is 15, 8 and 25.
   * - R19
     - The detector saw the tank through a 5 um MIM whose bottom plate faced the det node, with no wiring estimated there. 5 fF of wiring on det would have moved the swing set point by 8.5 %.
     - medium-high
     - 12 um coupling capacitors with their bottom plates on the tank, a 5 fF wiring estimate on each det node, and the set-point divider retrimmed to 0.393 of vdet. The replica diode was widened to 1.5 um, so that the set point holds over temperature (see the failure note on the set point over temperature).
     - vco_swing, det_sensitivity_pct at 27 C: 1.61, 1.44 and 1.82 % at tt, ss and ff against 3 % (the detector_wiring row).
   * - R20
     - Two MIM capacitors were over the kit's 30 um side, every res_high_po was at a width that the kit does not draw, and vco_core's .nodeset would not survive extraction.
     - high
     - Capacitors split into parallel units of at most 30 um a side. Every res_high_po at one of the kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) with its length rescaled, each ratio string at one width and the pump's reference resistor at the width of R2. The nodeset is given by the benches on vco_core's nets.
     - tests/test_circuits_drawable.py reads every file in circuits/ and passes them, and it rejects both planted cases in tests/cases (a MIM side over 30 um and a res_high_po width outside the five).
   * - R21
     - With every enable low the supply drew 132 uA at tt, through the vmid and vvar dividers, the hold reset into vdet, lock_detect and the cml_to_cmos gate divider.
     - medium
     - Switches on the enable at the top of the vmid and vvar dividers, every reference current pulled off, the hold reset returned to vss, lock_detect off with pump_en (slip held high) and cml_to_cmos off with vco_en.
     - blocks bench, disabled_current_ua: 0.044, 0.861 and 0.011 uA at tt, ss and ff against 10 uA (the disabled_current row). At the crossing of ff with 1.71 V, 125 C and res and cap low the leakage reaches 21.8 uA (doc/crossings.rst, commit 27b5f45, extracted core, listed in signoff/pending).
   * - R22
     - The coil's series resistance did not rise with temperature, so its Q stayed at 11 where the top metal gives about 8.2 at 125 C and 14.4 at -40 C.
     - medium-high
     - The coil takes met5's temperature coefficients from the kit's resistor models (tc1 3.5e-3, tc2 -7.5e-7) with Q = 11 at 3.2 GHz and 27 C. The amplitude loop was widened both ways (R27).
     - vco_swing in bands 0, 15 and 31 at tt, ss and ff and at -40, 27 and 125 C: worst swing error 1.09, 3.80 and 3.36 % against 12 %.
   * - R24
     - At a 50 ps step the stand-in settling deck froze wherever its error entered a band about one step wide, so the settled figure depended on the step and on the side from which the loop came into lock.
     - medium-high
     - The deck runs at a 10 ps maximum step with a 70 ps divider edge. A run that its own rule does not find settled is carried on 20 reference cycles at a time, for at most 10 added windows (R36), and otherwise the bench exits non-zero with no figure.
     - `make settling` (doc/settling.rst, commit 3339b09): at tt the 10 and 5 ps runs agree within 0.25 ps, and the run with the bias block and lock_detect on transistors agrees with the stand-ins within 0.59 ps; at ff the starts 0.15 V below and above the lock value end 1.97 ps apart in the largest error and 2.01 ps apart in the mean, the mean just over the page's 2 ps bound (signoff/pending, settling_start_sides). tests/test_loop.py gives the bench a run that never settles and requires a non-zero exit without a figure.
   * - R26
     - Pull-ups moved to vdet as 0.42/2 um pfets had 1.0 V of gate drive and 0.7 to 0.9 V of back bias, so an opened bit drifted for up to 200 us and the bank moved while the search counted it.
     - high
     - lvt pfets of 0.42/0.35 um, one for each bank unit, with their wells on their sources. They take their charge from a 10 pF reservoir behind 2 kohm from vdet, so that an opening bit does not disturb the detector bias (see the failure note on the bank pull-up strength).
     - bank_open bench, each bit opened from closed with the tank running: the worst bit is 0.126 and 0.008 fine counts at tt and ff, and 0.136 and 0.129 at ss and -40 and 125 C, against 0.2 counts (the bank_open and bank_open_ss rows).
   * - R27
     - With the coil's loss falling at -40 C the main tail alone overshot the set point in band 0 at ff, and with it rising at 125 C the auxiliary tail's 6 mA cap left band 31 at ss short.
     - high
     - The main tail cut to 60 times the reference (1.2 mA at tt), the auxiliary tail's reach raised to about 10 mA (a 250 uA limit, a diode of four units, a tail of 160 units and a 20 um drive for 1.71 V), and the pair widened to 54 um for start-up at ss and 125 C.
     - vco_swing, the nine runs: the least authority left is 0.93 mA downward (band 0 at ff and -40 C) and 3.58 mA upward (band 31 at ss and 125 C), and the start-up margin is at least 1.84 (band 31 at ss and 125 C) against 1.5 (the startup_margin row).

The drawn core
--------------

vco_core was drawn after these findings were fixed (layout/vco_core.py, `make layout`). The rows below are what the drawing met, each with its failure note in doc/failures/. Figures come from the CI run of commit f571f88 unless another run is named; in that run every bench that holds vco_core simulates the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The kit's Magic generator draws a varactor with a guard ring and several rows in one cell, and Magic's full rules flagged every finger for varac.5, in Magic's database and again once the GDS was read back.
     - high
     - Each varactor row is its own cell without a ring, the rows stand 1.8 um apart, and the layout script draws one nwell over each row, 0.2 um past the gate contacts.
     - signoff's DRC on build/vco_core.gds: the kit's KLayout deck passes. Magic's full rules still flag licon.16 on the gate region of all 240 cap_var_lvt fingers, as they do on a lone generated finger and not on a cap_var_hvt one (a 'tool:' row in signoff/pending; tests/test_layout.py).
   * - L2
     - A resistor of one segment has its ends one above the other, so the jumper from the upper end crossed the lower one: vss, vctrl and vdet were each shorted to another net in the first LVS run. A via of the well line also sat inside the tail strap.
     - high
     - Every resistor is drawn in an even number of segments, with both ends at the bottom, and the schematic lists the segments. The well line's via moved to the edge of the centre.
     - signoff's LVS: the drawing matches circuits/vco_core.spice. fault_layout leaves out the via1 under the pair's met1 gate lines in a copy of the layout script, and LVS fails on it.
   * - L3
     - The met4 ground strap under the tank devices reached the vss trunk only through the guard rings, and the pair's rings had no metal, so a bank switch reached vss through the substrate.
     - high
     - The trunk runs up into the strap, and both pair rings drop to it on met2 between the tails.
     - signoff's LVS.
   * - L4
     - A via4 over part of a via3 on a MIM top plate split that contact in Magic's view: 262 contacts under width.
     - medium
     - Each via4 sits centred over a square of four via3.
     - signoff's DRC, Magic's full rules.
   * - L5
     - Magic extracts every finger as a device, 894 in all, and the core bench at ss had not finished band 0 in its 10 minutes.
     - high
     - layout/merge_fingers.py joins parallel fingers into nf, and MIM units and varactor fingers into m, keeping all the wiring.
     - tests/test_layout.py; the core bench took 42 to 47 CPU-s a corner.
   * - L6
     - The first extraction reached 3.126 GHz at ss in band 0, below the 3.28 GHz of the specification: Magic counts a MIM's top plate over its bottom plate as wiring, a met5 plane over the bank added fringe to vss, and the switch strips couple drain to source.
     - high
     - The MIM overlap term is removed in the merge, the tank line is a 3 um met5 line with a riser to each top plate, the met3 sheets became straps, and the fixed capacitors were cut from 23.35 to 20.4 um a side.
     - core bench on the extracted core: 2.925 and 3.526 GHz at tt, 2.775 and 3.390 GHz at ss and 3.069 and 3.653 GHz at ff for the lowest and highest frequencies, so the upper end at ss is 3.4 % above 3.28 GHz. Wiring on tank_p and tank_n: 172.6 and 173.9 fF, against the former 30 fF estimate.
   * - L7
     - With the extracted core, gmin stepping drove a varactor model out of range in a pump deck at ff and in band 0 of vco_swing at ss and 27 C.
     - medium
     - Both benches run a deck that stops on that overflow once more with gmin stepping off.
     - tests/test_pump.py and tests/test_vco_swing.py check the second setting; in the CI run vco_swing at ss and 27 C served band 0 with its second setting, the blocks bench at ff one deck with its second, and pump sample 7 at ff with its third.
   * - L8
     - The bank switches drawn on 10 um fingers fell in the kit's 7 um bin, whose channel noise is not finite for a closed switch at ff and -40 C, and the blocks bench stopped at ff.
     - high
     - 6.67 um fingers, six a unit, in the 5 um bin.
     - blocks bench at ff: the oscillator noise runs are finite, and the jitter estimate is 0.47 ps there.
   * - L9
     - The jumper of the gate-bias bypass switch's filtered terminal ran 65 um beside the jumpers of the switch's gate and of the gate logic's inner node. When the bypass opened, the coupling stepped the filtered node by 2.8 mV and var_hi dipped by 12.5 mV, so the gate levels settled after the band search had started (3.5 to 4.6 us after bias_en), and at ff the model's search counted a VCO that it took as not yet started and did not lock.
     - high
     - The switch is drawn with its terminals the other way round, so the diode side lies beside those jumpers.
     - blocks bench, gate_levels_ready_us: 2.10, 2.15 and 2.02 us after bias_en at tt, ss and ff, 0.50, 0.45 and 0.58 us before the search starts; the model locks in 16.9, 14.7 and 16.8 us.

With the extracted core, the rows of the CI run of commit f571f88 that moved most against the schematic's CI run of commit 7c18c2f were the upper end of the range at ss (3.428 to 3.389 GHz, still met), the worst swing error (3.80 to 7.07 %, at ff and -40 C, against 12 %) and the supply pushing at 1 MHz (2.8 to 8.2 MHz/V before, 10.6 to 11.1 then, over the 10 MHz/V budget). Every row of the specification that is built was met at the three corners.

Review of the drawn core
------------------------

The rows below cover the findings of the review of the drawn core that are fixed: the compact drawing (R31 to R34), the cost of CI, the gain read settled and the model's check. Figures of R31 to R34 come from the CI run of commit 27b5f45 (extracted core, the README's CI run), and those of R35 to R41 from the CI run of commit fa7545b, unless another run is named. Three items of R31, R32 and R34 are not met and stand in signoff/pending: the farthest capacitor, the pair's drain riser and the mirror image.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - Each tank line was a 3 um by 323 um met5 strip with the capacitors spread along it, about 125 to 210 pH and 2 ohm a side by the geometry, which no bench held. With 60 pH and 0.8 ohm in each coil lead the top of the range at ss fell from 3.390 to 3.273 GHz, under 3.28 GHz.
     - high
     - A compact core: the pair at the centre, the halves of each bank bit and varactor group side by side in tiers around it, and the tank lines 5 um wide on met4 and met5 with a met5 vss return beside them. The layout script computes each line's inductance and resistance from the drawing (Grover's formula and the kit's sheet resistances with their temperature coefficients) and writes them to build/; circuits/coil.spice takes them as parameters in series with its leads, and every bench on the extracted core uses them. The bank units went from 4.43 to 4.65 um and the fixed capacitors from 20.4 to 18.9 um a side to re-centre the range.
     - Layout script and core bench: 13.6 and 10.6 pH, 65.3 and 47.6 mohm at 27 C; the coil's Q at 3.2 GHz 10.99 without and 10.75 with the lines at tt (8.23 and 8.05 at ss). vco bench: top at ss 3.406 GHz (3.8 % over 3.28) and bottom at ff 3.017 GHz (3.3 % under 3.12), least overlap 32 % at ss; start-up margin at least 1.72 (ss, 125 C). The farthest capacitor lies 68.5 um from the pair's centre against about 60 (signoff/pending).
   * - R32
     - Every strip of the tails and the pair had one via a level and carried 0.5 to 0.63 mA against the kit's 0.29 mA a via1 at 90 C, and the tail current returned through a 2.6 um met4 strap, about 50 mV at 11 mA.
     - medium-high
     - Via arrays along every strip of the pair and both tails, a met4 tail sheet from the pair down to the tails, each tail on its own vss bar with via3 and via4 arrays onto the met5 vss strips, and both reference diodes grounded on their tail's bar. The layout script prints every array and strip against the LEF's limits derated to 125 C by Black's equation.
     - Layout script, at the worst vco_swing current (11.2 mA, ff, 125 C, band 0): every via array and strip within its derated limit except the pair's met2 drain riser, 2.22 mA/um against 0.91 (within the 2.76 of 90 C), which stands in signoff/pending with its attempts in doc/failures. README, Layout of vco_core.
   * - R33
     - hold had 332 fF of wiring, 32.7 fF of it to band4 and 56 fF to enb, and aux_gate 21 fF to band0, so a band edge stepped hold by about 90 mV.
     - medium
     - hold and its capacitor, pull-up and reset sit beside the detectors and the amplifier's input in one tier, and in every channel hold and aux_gate run first between vss shields, with the band and enable lines last.
     - Layout script on the merged extraction: the largest coupling of hold or aux_gate to any band or enable line is 0.468 fF (hold to band0). bank_open on the compact core: 0.147 counts at tt, 0.099 at ff, 0.124 at ss and -40 C (at most 0.2).
   * - R34
     - The pair's halves were translated 18-finger blocks with unequal cross-connections (16 um of met4 against 5 um of met3), no interdigitation and no dummies.
     - medium
     - The halves interdigitated two fingers at a time with a held-off dummy at each end, and the wiring of the bottom side drawn as that of the top side turned half a circle. Mirror images about one axis would make both cross-connections cross it at one point, so they are not drawn as mirrors (signoff/pending).
     - Layout script on the merged extraction: tank_p and tank_n carry 202.34 and 202.36 fF of wiring (0.01 % apart), and each half's gate 29.65 and 29.64 fF to the tail and 66.74 and 66.72 fF to vss (within 0.03 %).
   * - R35
     - A clean clone's CI took 277.5 CPU-minutes, 139 to 162 minutes on 2 cores against the 120 that CI allows.
     - high
     - Oscillator runs start from the settled node levels of each band (benches/oscillator_presets.csv, `make presets`) and read within 16 to 35 ns; the vco bench reads every band at its two ends only and the lock band through the settled routine; a gain reading still moving is started again from where one warm-up run settles; the oscillator benches take the bias block's measured outputs, the settling deck the bias block's outputs and lock_detect's input capacitance, and the pump deck lock_detect's input capacitance, in place of the blocks (doc/standin.rst and doc/settling.rst compare each at tt); the loop benches take their parameters from the blocks bench's decks in place of open-loop runs of the whole loop. No row, corner, band, sample, temperature end or fault was dropped.
     - .ci/run prints its own CPU minutes last: 122.2 CPU-minutes in the CI run, the longest bench run 379 CPU-s; the README's CPU table gives each bench. This machine's speed varies by up to a third between runs (the previous bench code took 138.8 to 185.5 CPU-minutes in five clean-clone runs).
   * - R36
     - The settling run was carried on while the bench's projected CPU seconds stayed under 1,400, so a slower machine stopped it sooner.
     - medium
     - The run is carried on for at most 10 added windows of 20 reference cycles, and no bench compares its CPU time with a bound.
     - tests/test_loop.py: a trace that never settles stops at the count of added windows and the bench exits without a figure. windows_added is 0 at every corner in the CI run.
   * - R37
     - Every bench read the VCO gain while the swing still settled: 75.8 MHz/V at tt in the blocks bench where the settled oscillator gives about 53, and the model's loop was some 45 % too fast.
     - high
     - One routine (benches/settled_gain.py) for the vco, blocks, pump and loop benches: the lock band at the lock vctrl and 0.1 V either side, each level a run of its own from the presets, read only when the swing's drift over the reading window is under 1 %, a set that is not started again for 35 ns from the end of one warm-up run at the lock point that it shows, run to 115 ns and to 195 ns while still moving, and read again centred on the lock point when that lies over 0.02 V from the centre; the vco bench keeps the band that the search settles on, the one whose frequency at vmid lies nearest the target.
     - tests/test_settled_gain.py. In the CI run the vco, blocks and loop benches read 52.28, 52.27 and 52.27 MHz/V at tt, 68.83, 68.63 and 68.63 at ss and 54.05, 53.88 and 53.88 at ff, within 0.4 %, each reading's swing drift at most 0.53 %; the pump bench's mismatch samples spread with their lock points, their readings' drift at most 0.97 % (README). The model's rows moved to a bandwidth of 1.45, 1.88 and 1.55 MHz and a peaking of 1.51, 1.01 and 1.81 dB, all met.
   * - R41
     - The loop bench compared the model with the settling run on the stand-in's own gain and pump current, so it could not see a wrong gain in the blocks bench.
     - medium-high
     - The loop bench runs the blocks bench's code at its corner and compares the run with the model on those parameters; the stand-in's fitted pump current and the step error with it are printed beside.
     - loop bench, step_error_pct: 4.8, 6.6 and 3.6 % at tt, ss and ff (at most 20), and 5.5, 8.1 and 3.5 % on the stand-in's fitted pump current.

Of the lesser remarks of that review, the 'tool:' row on licon.16 now says what tests/test_layout.py checks and that the kit's KLayout deck checks licon.16 on tap alone; tests/test_bank_open.py feeds a frequency that steps when the bit opens, so a window read before the bit opens fails it, and tests/test_merge_fingers.py pins layout/merge_fingers.py's merge key (gate, body and length), each with a planted slip in tests/faults that tests/test_slips.py applies to a copy; the README no longer says that vco_core's DRC passed; the gain window's row above is corrected. The crossings were run on the compact extracted core at commit 27b5f45 (doc/crossings.rst, README), and the pump's noise share has not been cut.

Repairs of logic, model and corners
-----------------------------------

The rows below cover the findings of the review of logic, model and corners (R11 to R25) and of the plan as changed for them (R26 to R30) that were left open when the core was drawn. Figures come from the CI run of commit a0fff41 (extracted core) unless another run is named. R29, the pump current code, is not built and stands in signoff/pending with the later findings R38 to R54.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The search failed an end band only when its count lay more than 4 counts off, 100 MHz at WINDOW 6 and 6.25 MHz at WINDOW 10, so an unreachable target was reported done at WINDOW 6 and a reachable one failed at WINDOW 10.
     - high
     - At codes 0 and 31 on the wrong side the loop's own reach decides (R28). Elsewhere a count further from the target than a band step and a count fails, the band step being the larger count difference to the neighbours that the walk has measured. The RTL and the model's sequencer share the rule.
     - logic bench, end_band_reach_tt, _ss and _ff: bands 0 and 31 at WINDOW 6, 8 and 10 with the target 2 MHz inside and outside the band's table, each inside one locked and each outside one failed with the pump off, and the model agrees in every case. failures = 0.
   * - R12
     - A tap that stopped in mid-search left every later count at zero, and the search reported done and enabled the pump.
     - medium-high
     - A zero count of the chosen band or of a neighbour fails at any code. A tap that stops in the last cycles of the walk's last count still counts within a band step, so a closed-loop window without a tap edge fails too, with the pump off and hold closed again.
     - logic bench, tap_stops_mid_search (stops at cycles 450 and 700: failed, never done alone, pump never on) and tap_stops_after_search (6 and 2 cycles before release and 300 after it: failed within a window); tests/test_model_sequencer.py for the model.
   * - R13
     - COUNT_LO and COUNT_HI returned the live count, and 3 of 102 pairs read through a search and lock were torn.
     - medium
     - The rising edge that ends a cycle addressing COUNT_LO takes bits 11:8 of the same count, which COUNT_HI returns. The register map, the generated header and the README give the edge and the order.
     - logic bench, count_read_whole: no torn pair in 1,059 reads through a search and lock, 4 of them across a change of the count (the earlier RTL tore 3).
   * - R14
     - The first closed-loop window began at the release while the count reached ref_clk three cycles late, so it read 508 at WINDOW 8 and 1020 at WINDOW 9 and lock came a window late; the model counted a whole window.
     - medium
     - The first window starts two cycles after the dividers restart, the tap synchroniser's latency, in the RTL and the model alike.
     - logic bench, lock_cycle_against_model: lock after release 1 cycle later in the RTL than in the model at WINDOW 8 and 1 at WINDOW 9 (the earlier RTL gave 510 at WINDOW 9).
   * - R15
     - Loss of lock was counted in fixed 16-cycle blocks, so 3 and 3 slips across a block edge were not flagged, and no case held slip low.
     - medium
     - 4 slips in any 16 consecutive cycles, a sliding window, in the RTL and the model.
     - logic bench, loss_burst (3 and 3 slips across a 16-cycle edge flagged, 3 and 3 slips 16 cycles apart not) and slip_stuck_low (slip held low with a manual band 100 MHz fast: never locked, the count out of range).
   * - R16
     - pytest.approx without an absolute tolerance of zero passed any value under 1e-12, so seven planted slips in the noise code passed every test, and one test still expected C1 = 36 pF.
     - high
     - Every comparison of the model's and the measurements' tests is relative (abs=0) or in dB. The third-order open loop with C2 is checked against its hand formula in magnitude and phase, and the noise assembly of the amplitude loop runs on run files written by tests/cases/make_amplitude_case.py from known transfers and densities.
     - tests/test_slips.py applies each of the seven slips (pump noise doubled, a single-sided jitter integral, R2's divider dropped, R2's pole 30 % off, the ISF denominator 4 q_max^2, the duty floor doubled, the flicker fold doubled) to a copy, and each fails the tests that it names.
   * - R17
     - The tail references' noise was folded through the mean of the ISF with a sign, a near cancellation, in a noise deck with the amplitude loop open, so the loop's suppression of tail noise and its own detector, amplifier and set-point noise were left out.
     - medium-high
     - The amplitude loop's sources are taken with the loop closed (R30), and vdet, which reaches the frequency through the open bank junctions and the set point, joins them.
     - blocks bench at ss: jitter 1.13 ps on the closed-loop estimate (vdet 59 %, the pump 29 %, the detector 5.5 %, the tail reference 0.4 %; 0.91 and 0.64 ps at tt and ff), against 0.82 ps with the fold (CI run of commit 27b5f45).
   * - R23
     - The bandwidth row was judged at the lock point alone, while the gain inside the chosen band runs over two to one.
     - medium
     - The blocks bench sweeps the lock band over vctrl 0.4 to 1.4 V in one run, and the model gives the bandwidth and peaking at the local gain over 0.55 to 1.25 V with the bench's own pump and filter. The same sweep is the lock simulation's tuning table. The rows stay judged at the lock point until the pump current code is built.
     - blocks bench: over the lock band's local gain from 0.55 to 1.25 V the bandwidth runs from 1.36 to 3.02 MHz at tt, 1.41 to 2.27 at ss and 1.27 to 3.77 at ff, the peaking up to 1.58, 1.24 and 2.13 dB, while the rows at the lock point read 1.62, 1.88 and 1.41 MHz and 1.39, 1.01 and 1.96 dB (no row; signoff/pending).
   * - R25
     - The pump bench drove ref and fb from ideal ramps and read the zero from a line through +-60 ps, while the stand-in loop settled near -27 ps at ss with no mismatch.
     - medium
     - The pump bench drives fb through the divider's output stage (a kit buffer, its wire and the kit clkbuf_2) and ref through the loop's 50 ohm source, reads the zero between two offsets 15 ps either side of a first estimate, and runs the first sample of each draw without mismatch as well. The stand-in loop's fb goes through the same stage, whose delay is measured at the corner, and its pfd flops start cleared.
     - pump bench without mismatch against the loop's settled mean error: at the settled vctrl, taken straight between the pump bench's levels, 8.3, -3.6 and 10.6 ps against 9.3, -4.0 and 13.1 ps at tt, ss and ff, within 1.1, 0.4 and 2.6 ps (README). The worst of 8 samples is 30.3, 27.7 and 34.1 ps against 40 ps. Before, the loop settled at -22.8 ps at ss where the pump bench without mismatch reads -3.9 ps (doc/failures).
   * - R28
     - No fixed margin in counts separates a reachable target from an unreachable one at the end bands, since band 0 reaches 54.5 MHz above vmid at tt and band 31 24.4 MHz below it at ss, while a count is 25 MHz at WINDOW 6.
     - medium-high
     - At code 0 or 31 on the wrong side hold is released and the pump enabled, and failed is reported, with the pump off and hold closed again, once slip has held for 1,024 consecutive cycles. An end band more than a sixteenth of the target count (200 MHz) off fails at once.
     - logic bench, end_band_reach_tt, _ss and _ff (see R11). The model's longest pull-in of a reachable target is 274 cycles (band 31 at ff, lock point 1 mV inside lock_detect's window), under half the 1,024 (tests/test_model_sequencer.py).
   * - R30
     - A single settled sensitivity a source would misstate the noise, because the amplitude loop suppresses tail noise only below a few MHz.
     - medium
     - One step response a source with the amplitude loop regulating (the tail reference by 15 %, the set point by about 10 mV, vdet by 10 mV, each read against a run with no step), fitted to a second-order closed-loop transfer and applied offset by offset from 10 kHz to 50 MHz.
     - blocks bench: at ss the tail reference's transfer settles at 14.3 kHz/uA against 297 kHz/uA before the loop acts (corner 11.2 MHz, misfit 5.8 %), so the loop holds it to 0.049 of its open-loop value at 100 kHz and 0.10 at 1 MHz; the set point gives -51.1 MHz/V settled and vdet 29.4 MHz/V. tests/test_blocks_measure.py fits known transfers.
   * - Wells
     - The model left out the wells' 1.1 to 1.3 pF on vctrl and ff peaked 1.99 dB.
     - medium-high
     - Wells measured at the lock point join C2, now 0.25 pF, with C1 32 pF.
     - blocks bench, rows peaking and vctrl_load.

Of the lesser remarks of that review, the README and the generated header now say that the register port is synchronous to ref_clk, that a CTRL write must carry ENABLE with START, and that BAND reads back the code in use. model/README.md gives the spread figures of the design filter with the varactor wells on vctrl (1.48 to 2.67 MHz, 0.90 to 1.56 dB, from `python3 -m model.spread`). The lock simulation's tuning table is the lock band's sweep over 0.4 to 1.4 V, and the logic bench's tables hold every band at 0.4 and 1.4 V. The loop bench's count reads the tank edges between two fb edges, 32.000 at every corner in the CI run.

Review of the compact core and the settled benches
--------------------------------------------------

The rows below cover the findings of that review that are fixed: the tank drawn as differential cells on the core's axis (R42), every branch's wiring counted (R43), the current of every lead and return (R44) and the open list (R49, whose CPU budget is not held on every run and stays open). Figures come from the CI run of commit 33f6910 (extracted core), and the same figures came again in the README's CI run of commit f7cdc56. The tuning findings (R45 to R48), the fixes of the changed plan (R50 to R54) and the pump findings of the earlier review (R38 to R40) are not built and stand in signoff/pending, each under a key of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - The varactor wells met through one 0.37 um met2 track, about 120 ohm across the cell, and each bank bit's two halves through a 1.5 um vss track, 17 to 40 ohm a side. With those resistances band 31 at ss kept 0.876 V of swing on the core bench, and with the branch inductances it did not start.
     - high
     - Every bank bit is one differential cell on the core's axis: its two capacitors face each other across the axis, both switches between them, their drains on one met3 sheet with the bottom plate and their sources on met2 bars to a strap on the axis. The varactor groups sit back to back on the axis, gates on a met3 sheet joined to their coupling capacitor and wells on 1.9 um met2 bars into the vctrl strap. Nine cells (bits 0 to 4 from the pair, the hi and lo varactor groups, the fixed capacitors and the detectors) stack along the axis under one met5 sheet a half, the coil's terminals at the far end from the pair. The benches put each branch's series inductance and resistance, from the drawing's wiring file, between the tank node and the branch's capacitor on both sides.
     - Layout script: every branch keeps at least 73 % of its device's own Q at 3.2 GHz with its wiring (bits 49.1 to 53.8 against 66.9, gate_lo 98.9 against 112.1, gate_hi 16.6 against 17.4). vco_swing: start-up margin 1.643 in band 31 at ss and 125 C with every branch counted (2.060 at tt and 2.569 at ff, each least at 125 C). vco: the top at ss 3.418 GHz (4.2 % over 3.28) and the bottom at ff 2.995 GHz (4.0 % under 3.12), least overlap 63.7 % at ss. tests/test_simulate.py: every branch goes behind its wiring, and a core short of a branch or a wiring file short of a figure fails.
   * - R43
     - The tank lines' inductance took the vss strip beside each line as its return and each capacitor's share as its MIM capacitance over all 5.35 pF, about 24 pH where the differential loops give 30 to 60 pH.
     - medium
     - Each branch's loop runs from the coil's terminals along the sheets, through the branch and back through the other half. A sheet segment that carries the current of the cells beyond it is given to each branch k as L_s C_s / C_k, with C_s the capacitance beyond the segment in band 31, which keeps every branch's drop and the sum of L I^2. The wiring file holds each branch's figures a side with their temperature coefficients beside the tank line's (the coil's terminals to the stack), and circuits/coil.spice holds the same figures as the schematic path's estimate.
     - Layout script: bank4 47.9 pH and 0.301 ohm a side, bank0 929.1 pH and 3.508 ohm, gate_hi 142.0 pH, gate_lo 103.9 pH, the tank line 2.26 pH and 5.52 mohm at 27 C. The tank's Q with the coil, every branch counted, is 9.87, 9.41 and 9.15 in bands 0, 15 and 31 (9.97, 9.65 and 9.49 with the devices alone). tests/test_layout.py.
   * - R44
     - The current table left out every branch of the tank: bit 4's lead carried 9.0 mA/um against 4.84 at 125 C, the varactors' vctrl track 6.7 mA/um. The pair's drain exit carried 2.22 against 0.91 mA/um.
     - medium-high
     - Every branch lead and return (top plate vias, bottom plate and gate sheets, drain and source strips, vss bars, well bars and the vctrl strap) is sized for its RMS current at 1.7 V of swing and 3.2 GHz, derated to 125 C. The pair is drawn in 1.5 um fingers, 36 a half, with 0.40 um drain exits and 1.36 um risers, and the range was re-centred for its wiring (fixed capacitors 15.2 um a side).
     - Layout script: all 70 rows within their limits at 125 C, the closest the auxiliary tail's vss via4 (0.700 against 0.809 mA), the pair's drain exit (0.778 against 0.910 mA/um) and the main tail's met4 strip (1.867 against 2.211 mA/um). The largest branch row is every bit's top plate via4, 0.283 against 0.809 mA.
   * - R49
     - The unfixed findings stood in doc/design_review.rst only, and the CI pass took 162.7 CPU-minutes.
     - medium
     - Every finding not fixed stands in signoff/pending under a key of its own. The model-row fault reruns the filter bench alone, and each pump sample's gain levels start from one warm-up at 0.9 V with the first set aimed from the warm-up's frequency.
     - signoff/pending against this table. .ci/run's last line: 158.2 CPU-minutes in that run, 144.6 and 152.3 in the runs of commits 5a3685b and 9b6e21a and 115.1 in the run of commit c008aa7, with the same figures, and 193.8 in the run of commit f7cdc56, so the budget does not hold on every run of this machine and stays in signoff/pending (ci_cpu_budget).

Of the lesser remarks of that review, the half-turn drawing of the pair's cross-connections gives tank_p and tank_n 468.54 and 468.50 fF of wiring (0.01 % apart) and each half's gate within 0.74 % to the tail and 0.38 % to vss, so the pair_mirror row is gone; tests/test_bank_open.py now fails when either end check is loosened to 0.95 of the run (two planted slips in tests/test_slips.py); merge_fingers' device test reads a slice in Magic's extraction form (tests/cases/extracted_fingers.spice) and catches a slip in gate, in body or in length; and the vss strips join every cell on both sides. benches/band_drift.py still draws the bands between their ends (R47).
