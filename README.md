# SLAKE

SLAKE is a 3.2 GHz integer-N charge-pump PLL for SKY130, sold as clock IP for the sampling clock of a data converter on a mixed-signal chip. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A 100 MHz reference and a fixed divide ratio of 32 give 3.2 GHz. The oscillator is an NMOS cross-coupled LC VCO whose swing is held by an amplitude loop: a negative peak detector with a replica, an amplifier, and an auxiliary tail source. The loop keeps the tail out of the large-swing regime, where 2f0 tail noise degrades phase noise.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (circuits/). The VCO core is also drawn (layout/vco_core.py), and every bench that holds it simulates its extraction. The control logic slake_ctrl is synthesisable SystemVerilog (rtl/), and a phase-domain model in Python (model/) gives the loop's transfer functions, its noise and a cycle-by-cycle lock from reset.

## Block diagram

```
 ref 100 MHz                                                          out_p/out_n 3.2 GHz
   |                                                                        ^
   v         up/dn          vctrl                 tank_p/tank_n             |
 [pfd] ---> [charge_pump] ---> [loop_filter] ---> [vco_core + coil] ---+--> [cml_buffer] -> 100 fF per side
   ^    |                        ^ hold, vmid        ^ band[4:0]       |
   |    +--> [lock_detect] <-- vctrl                 |                 v
   |              | slip                             |
   +--- fb 100 MHz <--- [tspc_div8] <--- [cml_to_cmos] <--- [cml_div2] <--- [cml_div2]
                          tap 200 MHz       800 MHz          1.6 GHz        3.2 GHz
 [bias]: beta multiplier, every block's reference current, vmid, vvar, vdet
 [slake_ctrl] (logic on ref): sequencer, band search on tap, lock from slip, registers;
              drives band[4:0], hold/holdb, bias_en, vco_en, pump_en, div_rst_n
```

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.spice | reference currents, pump reference as a voltage over res_high_po, vmid, vvar, vdet, every divider and output off with bias_en |
| pfd | circuits/pfd.spice | tri-state PFD of two reset flops built from kit devices four times as wide as the kit's dfrtp_1, reset delay above 150 ps |
| charge_pump | circuits/charge_pump.spice | 200 uA steering pump, replica amplifier holding the dummy node at vctrl |
| loop_filter | circuits/loop_filter.spice | R2 = 20 kohm, C1 = 32 pF, C2 = 0.25 pF, hold switch to vmid; the varactor wells add 1.1 to 1.3 pF on vctrl |
| lock_detect | circuits/lock_detect.spice | slip for a cycle whose up or dn pulse outlasts the reset pulse by about 0.5 ns, or while vctrl lies outside 0.35 to 1.45 V, held high while pump_en is low |
| vco_core | circuits/vco_core.spice | cross-coupled pair, main and auxiliary tails, AC-coupled varactors with a buffered gate bias, 5-bit MIM bank whose open bits are held near vdet, amplitude loop |
| coil | circuits/coil.spice | 2 nH differential pi model, Q of 11 at 3.2 GHz and 27 C, with met5's temperature coefficients, and each tank line's inductance and resistance in series with its lead (not a cell); the benches put each tank branch's drawn wiring in series with its capacitor |
| cml_div2 | circuits/cml_div2.spice | CML divide-by-2, used twice |
| cml_to_cmos | circuits/cml_to_cmos.spice | 800 MHz CML to CMOS, off with vco_en |
| tspc_div8 | circuits/tspc_div8.spice | three TSPC divide-by-2 stages, 200 MHz tap for the band search |
| cml_buffer | circuits/cml_buffer.spice | output driver into 100 fF per side |
| slake_pll | circuits/slake_pll.spice | top level, instances only |
| slake_ctrl | rtl/slake_ctrl.sv and the modules it instantiates | sequencer, band search, lock and loss of lock, registers |

## Results

The figures come from three kinds of run, and each row says which: transistor-level simulations in ngspice, in which vco_core is its extracted drawing (capacitance only, with the drawn wiring's inductance and resistance in series with the coil's leads and with every branch of the tank, "extracted core" below) and every other block its schematic; the model run on parameters that the blocks bench measures at the same corner; and the logic bench. Unless a row names another run, its figure comes from one run of `bash .ci/run` (which runs `signoff run` on signoff/vco_core.toml and signoff/slake.toml) on a clean clone of commit f7cdc56 with an empty HOME, called the CI run below. It ended SIGNOFF OPEN for vco_core and SIGNOFF PASS for slake, took 36 minutes on this machine's 8 cores and 193.8 CPU-minutes, and exited 0. For vco_core, LVS, the kit's KLayout DRC deck, the extraction, the core bench's rows and fault_layout passed; Magic's full DRC stands open on the 'tool:' row of licon.16 on the kit's varactor (see Layout of vco_core), so vco_core's DRC is not signed off. For slake, all 33 rows were met at every corner that they name, the bring-up and flow rows included, and the three planted faults were caught. The 193.8 CPU-minutes are over the 150 that a CI of 2 cores within 120 minutes allows (signoff/pending, ci_cpu_budget). A clean-clone run of commit 2354ae0, whose benches write the same decks through one shared function for the sweep and the load steps, gave the same figures for every row of both configurations, ended the same way and took 185.6 CPU-minutes in 34 minutes. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low).

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Lowest frequency of all bands (GHz) | at most 3.12 | 2.872 | 2.734 | 2.995 | extracted core | CI run, vco |
| Highest frequency of all bands (GHz) | at least 3.28 | 3.522 | 3.418 | 3.603 | extracted core | CI run, vco |
| Least overlap of adjacent bands (%) | at least 30 | 75.4 | 63.7 | 81.7 | extracted core | CI run, vco |
| Core alone: lowest frequency, band 31 at vctrl 0.4 V (GHz) | at most 3.12 | 2.872 | 2.734 | 2.997 | extracted core | CI run, core (vco_core) |
| Core alone: highest frequency, band 0 at vctrl 1.4 V (GHz) | at least 3.28 | 3.521 | 3.418 | 3.612 | extracted core | CI run, core (vco_core) |
| Area of vco_core, vco_core.area_um2 (um2) | reported, not bound | 153,027 |  |  | drawn | CI run, vco_core |
| Swing error, worst of bands 0, 15 and 31 at -40, 27 and 125 C (%) | at most 12 | 7.76 | 5.46 | 11.38 | extracted core | CI run, vco_swing |
| Reference spur, worst of 8 mismatch samples (dBc) | at most -42 (stretch -45) | -81.8 | -73.6 | -80.5 | extracted core | CI run, pump |
| Static phase error, worst of vctrl 0.4, 0.9, 1.4 V and 8 samples (ps) | at most 40 | 30.2 | 29.2 | 35.1 | extracted core | CI run, pump |
| Static phase error without mismatch at 0.4, 0.9, 1.4 V (ps) | reported | 13.3, 9.7, -4.6 | 0.5, -4.7, -5.4 | 21.4, 18.9, -3.9 | extracted core | CI run, pump |
| Random jitter, 10 kHz to 50 MHz, estimate (ps) | at most 1.5 at ss (stretch 1.2) | 0.93 | 1.17 | 0.49 | model on the extracted core | CI run, blocks |
| Closed-loop bandwidth (MHz) | 1.2 to 3 | 1.57 | 1.81 | 1.78 | model on the extracted core | CI run, blocks |
| Closed-loop peaking (dB) | at most 2 | 1.36 | 0.97 | 1.62 | model on the extracted core | CI run, blocks |
| Lock from reset to 50 ps held 1 us, band search included (us) | at most 30 | 19.4 | 17.2 | 17.0 | model on the extracted core | CI run, blocks |
| Bandwidth at the lock band's local gain over vctrl 0.55 to 1.25 V, least and most (MHz) | none yet (signoff/pending) | 1.44, 3.01 | 1.48, 2.22 | 1.35, 3.79 | model on the extracted core | CI run, blocks |
| Peaking over the same range, most (dB) | none yet | 1.45 | 1.12 | 1.98 | model on the extracted core | CI run, blocks |
| Start error of the settling run, fb leading (ps) | at least 200 | 300.0 | 300.2 | 300.4 | stand-in (see below) | CI run, loop |
| Largest phase error over the last 20 reference cycles (ps) | at most 50 | 10.57 | 3.34 | 19.10 | stand-in | CI run, loop |
| Mean phase error over the last 20 reference cycles (ps) | reported | 10.32 | -3.09 | 18.91 | stand-in | CI run, loop |
| VCO cycles a reference cycle, tank edges between two fb edges over ten cycles | 31.5 to 32.5 | 32.0 | 32.0 | 32.0 | extracted core | CI run, loop |
| Correction of the right sign (1) | 1 | 1 | 1 | 1 | extracted core | CI run, loop |
| Model against the settling run after the phase step, on the blocks bench's parameters (%) | at most 20 | 5.2 | 6.8 | 4.7 | model and stand-in | CI run, loop |
| Start error, reference leading (ps) | at least 200 | 349.8 |  |  | stand-in | CI run, loop_tt |
| Largest phase error over the last 20 cycles, reference leading (ps) | at most 50 | 8.33 |  |  | stand-in | CI run, loop_tt |
| Supply power in lock (mW) | at most 36 | 25.9 |  |  | extracted core | CI run, loop_tt |
| Bring-up code, reset to its lock report, worst of 40 runs (us) | at most 30 | 26.10 | 24.85 | 26.68 | model on the extracted core | CI run, blocks |
| Bring-up code reports a failed search beyond either end of the bank (1 if so) | at least 1 | 1 | 1 | 1 | model on the extracted core | CI run, blocks |
| Logic bench failures | 0 | 0 |  |  | logic bench | CI run, logic |
| Cycle of lock after release, RTL minus model, at WINDOW 8 and 9 | reported | 1, 1 |  |  | logic bench | CI run, logic |
| Outputs unknown after reset | 0 | 0 |  |  | Icarus | CI run, logic |
| Worst setup slack of slake_ctrl, slow and fast Liberty corners, 5 % derate (ns) | at least 0 | 0.422 |  |  | routed layout | CI run, flow |
| Worst hold slack, the same corners (ns) | at least 0 | 0.135 |  |  | routed layout | CI run, flow |
| Violations left after detailed routing | 0 | 0 |  |  | routed layout | CI run, flow |

The stacked core holds every branch's drawn wiring and its tank line in every bench, and its range was re-centred for them (fixed capacitors 15.2 um a side), so the top at ss keeps 4.2 % over 3.28 GHz and the bottom at ff 4.0 % under 3.12 GHz. The lock bands are 13, 7 and 20 at tt, ss and ff.

The varactor wells of vco_core sit on vctrl beside the filter's C2, and the model and the settling run hold both. The blocks bench steps vctrl by +20, -20, -20 and +20 mV about the lock point in the lock band once the swing has settled, and the charge of each step, averaged over whole tank cycles, gives 1.139, 1.067 and 1.260 pF at tt, ss and ff, against the filter's own C2 of 0.254, 0.286 and 0.224 pF (CI run, blocks). The lock band's tuning sweep reads the same load from the chords of its 50 mV steps, 1.217, 1.133 and 1.361 pF at the lock point, and the project's row vctrl_load holds the stepped reading within 10 % of it. The sweep reads 6 to 7 % more, since in its staircase each window also takes up what earlier steps still draw. The filter is sized with the load counted (R2 = 20 kohm, C1 = 32 pF, C2 = 0.25 pF), which leaves margin for a lock one band over at ff. At 54.4 MHz/V and 225 uA, the local slope and pump current of band 19 near 1.07 V at ff on an extraction 0.5 to 0.8 % lower in frequency than this one (figures not measured by a bench here), the model with the blocks bench's filter and load at ff gives 1.87 dB of peaking and 1.47 MHz (doc/failures).

The VCO gain at the lock point, read by the one routine in each bench of the CI run (MHz/V, with the lock band and vctrl and the worst swing drift over the reading windows):

| Corner | vco | blocks | loop | pump, 8 mismatch samples |
|---|---|---|---|---|
| tt | 55.95 (band 13, 0.937 V, 0.35 %) | 55.94 (band 13, 0.937 V, 0.35 %) | 55.94 (band 13, 0.937 V) | 55.9 to 112.5 (band 13, 0.71 to 1.16 V, drift up to 0.77 %) |
| ss | 65.21 (band 7, 0.842 V, 0.17 %) | 65.37 (band 7, 0.842 V, 0.15 %) | 65.37 (band 7, 0.842 V) | 46.8 to 111.4 (band 7, 0.59 to 1.04 V, drift up to 0.76 %) |
| ff | 61.46 (band 20, 0.924 V, 0.86 %) | 61.60 (band 20, 0.923 V, 0.84 %) | 61.60 (band 20, 0.923 V) | 30.3 to 103.1 (band 20, 0.75 to 1.25 V, drift up to 0.92 %) |

The vco, blocks and loop benches agree within 0.2 % at every corner (the loop bench runs the blocks bench's code again, so its figure repeats the blocks bench's). Each bench keeps the band that the search settles on: of the lock band that the bank's tuning points to and its neighbour towards vmid, the one whose frequency at vmid lies nearer 3.2 GHz, since the search's last comparison counts both bands with vctrl held at vmid. With mismatch each sample's band reaches 3.2 GHz at another vctrl, and the band's gain is far from straight: it has its least slope near the middle of the range and rises towards both ends. The spread over the samples is that of the lock point, not of the reading; every sample's reading settled under 1 %.

The loop and loop_tt settling runs use an oscillator and dividers fitted to the settled reading of the blocks bench's code at that corner, with the oscillator's load on vctrl as a capacitor, the bias block as its measured outputs, lock_detect as the capacitance of its inputs and every other block on transistors (the stand-in), because a whole transistor run takes over 30 minutes. The divide ratio, the correction sign and the power come from ten reference cycles of the whole loop on transistors. The model row compares the run with the model on the parameters that the blocks bench's code measures (the settled gain above and the pump deck's up and down currents, 203.8 and 202.2 uA at tt, 168.9 and 167.3 uA at ss, 245.7 and 244.1 uA at ff). The bench also prints the stand-in's own figures beside them: its gain is the reading that it is fitted to, and the pump current fitted to the run's first 12 cycles is 201.0, 158.2 and 250.1 uA, with which the model is 5.6, 8.3 and 3.8 % from the run. loop_tt, with the reference leading, agrees within 4.9 %, which no row judges.

The pump bench and the settling run see fb through the same output stage of the divider, and the first pump sample of each corner also runs without mismatch. Its static error at the three vctrl levels, taken straight between them to the loop's settled vctrl (0.938, 0.842 and 0.923 V), gives 8.6, -4.1 and 17.9 ps at tt, ss and ff, against the settling run's mean error over its last 20 reference cycles of 10.3, -3.1 and 18.9 ps, so the two agree within 1.7, 1.0 and 1.1 ps (the straight line between the levels is taken here, not in a bench).

The bring-up rows' figures at every corner are under Bring-up code, and the flow's under Flow of slake_ctrl. The reference manual, doc/datasheet.rst, is generated from the CI run (`make datasheet`) with every row at each corner and the power by block.

The project's own rows in signoff/slake.toml hold the oscillator, the power-down and the model's load on vctrl to their design.

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Largest gate-drain, gate-source or drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (V) | at most 1.98 | 1.808 | 1.724 | 1.894 | extracted core | CI run, vco |
| Supply current with bias_en, vco_en and pump_en low (uA) | at most 10 | 0.039 | 0.752 | 0.007 | extracted core | CI run, blocks |
| Start-up margin, small-signal loop gain of the pair over the tank loss, least of bands 0, 15 and 31 at -40, 27 and 125 C | at least 1.5 | 2.06 | 1.64 | 2.57 | extracted core | CI run, vco_swing |
| Change of the swing set point with 5 fF more on each detector node, 27 C (%) | at most 3 | 0.86 | 0.76 | 0.98 | extracted core | CI run, vco_swing |
| Frequency left to settle at the end of the search's 16-cycle wait after a bank bit opens, worst bit (fine counts) | at most 0.2 | 0.155 | 0.125 at -40 C, 0.099 at 125 C | 0.095 | extracted core | CI run, bank_open |
| Oscillator's load on vctrl in the model, from the steps at the lock point, against the sweep's chord there (%) | -10 to 10 | -6.5 | -5.9 | -7.4 | extracted core | CI run, blocks |

The worst device voltage is on an open bank switch in every case, and the start-up margin is least in band 31 at 125 C at every corner (1.643 at ss, with every branch's wiring counted). With every enable low the supply current is leakage alone.

The blocks bench also gives the figures below (CI run, extracted core and model).

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock band, gain at the lock point (MHz/V) | 13, 55.9 | 7, 65.4 | 20, 61.6 |
| Phase margin (degrees, model) | 66.7 | 67.8 | 64.3 |
| Pump share of the jitter estimate | 25 % | 26 % | 70 % |
| vdet share of the jitter estimate (amplitude loop closed) | 58 % | 61 % | 17 % |
| Tail reference to frequency with the amplitude loop closed, settled and before the loop acts (kHz/uA), the loop's corner (MHz) | 35.1, 482, 26.1 | 12.6, 305, 10.9 | 72.4, 132, 40.3 |
| Supply pushing at 100 kHz, 1 MHz, 10 MHz, 100 MHz (MHz/V, budget 10) | 4.0, 8.4, 21.7, 16.7 | 4.1, 9.99, 20.7, 18.0 | 3.7, 9.5, 22.3, 18.0 |
| Varactor gate levels within 5 mV, after bias_en (us) | 2.11 | 2.15 | 2.02 |
| PFD reset pulse, lock_detect threshold (ps) | 428, 497 | 574, 601 | 330, 394 |
| Amplitude loop authority left downward and upward, least over bands and temperature (mA, vco_swing) | 1.01, 3.65 | 1.12, 1.62 | 0.87, 5.98 |

The supply pushing is within its budget at 100 kHz and 1 MHz at every corner (9.99 MHz/V at 1 MHz at ss, 10.5 on the compact drawing), and over it from 10 MHz up everywhere. From 10 MHz up it is 8 to 38 % less than with the first filter (C2 = 1.0 pF, CI run of commit 33f6910), since vctrl now rests on less capacitance of its own. At 1 MHz it was 6.0 to 21.1 MHz/V over the corners in the CI run of commit 78a877f (blocks bench, schematic), before the open bank switches were moved from vdd to vdet, and 2.8 to 8.2 MHz/V on the schematic in the CI run of commit 7c18c2f. The varactor gates still follow the tank's common mode (vdd) above the gate-bias corner, while vctrl sits on a ground-referred filter. Three trials on the gate bias are recorded in doc/failures. The third, with the levels behind a 2 kHz low-pass returned to vdd, met the budget at every corner (0.7 to 2.1 MHz/V, blocks bench, schematic, commit eea0aec) but left ngspice's operating point fragile, so none is in the circuits (see signoff/pending).

The amplitude loop's own sources enter the jitter estimate with the loop closed. The blocks bench runs the lock band four times from its presets: with no step, with the tail reference stepped by 15 %, with the set point stepped by about 10 mV and with vdet stepped by 10 mV, each at 65 ns. Each step is read against the run with no step as the cycle-by-cycle frequency, fitted to a second-order closed-loop transfer (its settled value, its value before the loop acts, the loop's corner and the tank's amplitude response), and applied offset by offset to the .noise density of its sources, measured with the blocks that load them: the tail references in Hz/A, the detector, the amplifier and the set-point divider referred to the set point in Hz/V, and vdet, which reaches the frequency through the open bank junctions and the set point. At ss the loop holds the tail reference's effect on the frequency to 12.6 kHz/uA settled against 305 kHz/uA before it acts, a corner of 10.9 MHz. The estimate at ss is 1.17 ps, 0.03 ps under the stretch row, and vdet gives 61 % of it: its buffer's 450 nV/rtHz at 1 MHz reaches the frequency at 30.4 MHz/V settled. At ff the loop holds the tail reference only to 72.4 kHz/uA against 132 before it acts, while vdet reaches the frequency at 13.1 MHz/V, so the pump gives 70 % of the 0.49 ps there. The noise decks hold the tank still, since ngspice has no periodic noise analysis, so the detector and its replica are taken at their DC bias with the amplifier balanced by a slow pull on the detector nodes (doc/failures).

The band search starts 2.6 us after bias_en and counts its first window from 2.76 us, after 16 settling cycles. In the CI run the varactor gate levels are within 5 mV 0.49, 0.45 and 0.58 us before the search starts at tt, ss and ff.

Each bench prints its CPU seconds (cpu_s). The CI run ran alone on the machine.

| Bench | Runs | CPU-s each | CPU-s in all |
|---|---|---|---|
| vco | 3 corners | 247 to 480 | 1,010 |
| vco_swing | 9 corner and temperature runs | 99 to 145 | 1,023 |
| bank_open | 4 runs | 202 to 229 | 844 |
| pump | 24 mismatch samples, the first of each corner also without mismatch | 89 to 290 | 3,510 |
| blocks | 3 corners | 417 to 545 | 1,396 |
| loop | 3 corners | 517 to 566 | 1,638 |
| loop_tt | tt | 570 | 570 |
| filter | 3 corners | about 1 | 3 |
| logic | once | 172 | 172 |
| flow | once | 719 | 719 |
| core (signoff/vco_core.toml) | 3 corners | 49 to 63 | 165 |

The whole .ci/run, the tests, the layout and extraction, both configurations and the fault reruns included, took 193.8 CPU-minutes and 36 minutes on 8 cores, over the 150 CPU-minutes that a CI of 2 cores within 120 minutes allows. The fault reruns took 176 s of wall time, most of it the logic bench again for fault_logic (174 CPU-s); fault_circuit_model_row reruns the filter bench. This machine's speed varies from run to run: the benches that this run shares unchanged with the clean-clone run of commit 33f6910 (158.2 CPU-minutes) took 22 to 45 % more here (vco 1,010 CPU-s against 825, vco_swing 1,023 against 790, bank_open 844 against 664, logic 172 against 118), and the run of commit c008aa7 on the benches of 33f6910 took 115.1 CPU-minutes, so the budget does not hold on every run here and stands in signoff/pending. Of what this run's benches add, the load deck takes 27.5 CPU-s a corner (run alone at tt) in the blocks, loop and loop_tt benches, the settling runs are 5 to 6 % longer for the longer slow tail, and two levels of the pump bench at ss ran again centred on their zero. The flow bench adds 719 CPU-s, over half of it OpenROAD's detailed routing. .ci/run prints its own CPU minutes as its last line, from the shell's times. The oscillator runs start from the settled presets and read within 16 to 35 ns, a reading still moving is started again from where one warm-up run settles, the vco bench reads every band at its two ends only, the oscillator benches take the bias block's measured outputs in place of the block, the settling deck and the pump deck take lock_detect as its input capacitance, the settling deck takes the bias block as its outputs, and the loop benches take their parameters from the blocks bench's decks in place of open-loop runs of the whole loop. The pump bench spends the most, since each of its 24 mismatch samples reads its own gain. Each sample's three gain levels start from one warm-up run at 0.9 V, the first set aimed from the warm-up's frequency at 110 MHz/V, the steepest slope seen between 0.9 V and a lock point, so that no first set of levels runs from the presets unsettled. On the compact core this cut the simulated gain time of 8 samples by 23 % at tt and 30 % at ss (doc/failures).

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges that the three corners leave out, and the band drift across temperature at ss and ff (doc/crossings.rst, commit 27b5f45, on the compact core drawn before the stacked one; not run again on the stacked core). Every built row of the vco, vco_swing and pump benches was measured at every crossing, and of the blocks bench at three. Three figures miss: the least band overlap at ss with 1.71 V, -40 C and res and cap high is 28.8 % (30 % in the specification), the supply current with every enable low at ff with 1.71 V, 125 C and res and cap low is 21.8 uA of leakage (the project's 10 uA), and at ss band 7, found at 125 C, lies 5.8 MHz above 3.2 GHz at the bottom of its range at -40 C. At ff a band found at -40 C fails to reach 3.2 GHz at 125 C on 1.89 V. At ff with 1.89 V, -40 C and res and cap high the blocks bench did not finish (its VCO noise deck's operating point). All four stand in signoff/pending. The closed-loop bandwidth at ff with 1.71 V, 125 C and res and cap low, 3.26 MHz on the schematic at commit d4f0d6d, is 1.97 MHz on the compact core.

![VCO tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The plots are drawn by benches/plot_tuning.py, benches/plot_lock.py and benches/plot_noise.py (`make plots`) from the CI run: the tuning curves from the vco bench at tt (extracted core), each band drawn straight between its two ends at vctrl 0.4 and 1.4 V, the only levels that the bench reads in every band, so the curvature of the gain between them does not show, the lock transient from the loop_tt stand-in settling run at tt (reference leading), and the phase noise by source from the blocks bench at ss (model estimate on the extracted core). layout/plot_layout.py draws the layout of vco_core from build/vco_core.gds (make layout in the CI run).

## Layout of vco_core

vco_core is the one drawn block. `make layout` runs layout/vco_core.py, which draws every device with the kit's own Magic generators and places and wires them with KLayout's Python module into build/vco_core.gds. `signoff extract` then extracts the drawing with Magic (capacitance only), and layout/merge_fingers.py joins the parallel fingers of the extracted netlist into build/vco_core_merged.spice, which signoff/slake.toml gives as vco_core's extracted netlist, so every bench that holds vco_core simulates it. The coil stays a pi model outside the cell. No GDS or extraction is committed.

![vco_core layout](doc/plots/layout.png)

The tank is a stack of differential cells on the core's vertical axis, each half the mirror image of the other. From the pair upward come bank bits 0 to 4, the hi and lo varactor groups, the fixed capacitors and the detectors. In a bank bit the two MIM capacitors face each other across the axis with both switches between them, the switches' drains on one met3 sheet with the bottom plate and their sources on met2 bars to a met2 strap on the axis, so the bit's differential path is a few microns long. The pull-ups sit under their switches. A varactor group is drawn the same way: its two halves back to back on the axis, the gates on a met3 sheet joined to the coupling capacitor, the wells on 1.9 um met2 bars into the vctrl strap, and the gate resistors under the varactor rows. One met5 sheet a half covers the stack as its tank line, 2 um apart at the axis, with met4 and met5 strips from the pair's bars up to it, and the coil's terminals sit between the fixed capacitors and the detectors. A met4 vss strip on each side joins every cell's vss track. The support devices keep their channel-routed rows below the pair and the tails.

The pair is one row of 1.5 um fingers, 36 a half, the halves two fingers at a time in turn with a held-off dummy finger at each end (xpair_dummy in the schematic). The wiring of its top side is that of its bottom side turned half a circle, so both halves see the same parasitics. Each drain strip leaves the diffusion on 0.40 um of met2 and rises on a 1.36 um met2 and met3 riser to the tank bar.

Capacitance-only extraction holds none of the wiring's resistance or inductance, so layout/vco_core.py computes them from what it draws and writes them to build/vco_core_wiring.spice: the tank line from the coil's terminals to the stack, and each branch's series R and L a side. A branch's loop runs from the coil's terminals along the sheets, through the branch's leads, capacitor and switch or well return, and back through the other half. A sheet segment that carries the current of the cells beyond it is given to each branch k as L_s C_s / C_k, with C_s the capacitance beyond the segment in band 31, which keeps every branch's drop and the sum of L I^2. Every bench that holds the extracted core puts each branch's figures between tank_p (and tank_n) and the tank plate of the branch's capacitor (benches/simulate.py), and the coil's leads take the tank line. The schematic path takes the same figures as an estimate, written in circuits/coil.spice as branch_estimate_* and tank_line_estimate_* from this drawing at 27 C.

| Branch, a side in band 31 | C (fF) | Wiring R at 27 C (mohm) | Wiring L (pH) | Q at 3.2 GHz with the wiring | Device's own Q |
|---|---|---|---|---|---|
| bank0 | 46.8 | 3,508 | 929.1 | 53.8 | 66.9 |
| bank1 | 93.6 | 2,014 | 465.7 | 52.4 | 66.9 |
| bank2 | 187.1 | 1,343 | 233.2 | 49.1 | 66.9 |
| bank3 | 374.2 | 647 | 112.0 | 49.6 | 66.9 |
| bank4 | 748.5 | 301 | 47.9 | 50.6 | 66.9 |
| varactor group hi (gate_hi) | 164.1 | 710 | 142.0 | 16.6 | 17.4 |
| varactor group lo (gate_lo) | 114.2 | 497 | 103.9 | 98.9 | 112.1 |
| fixed capacitor | 473.6 | 39.5 | 1.3 | 1,158 | 2,055 |
| detector coupling capacitor | 43.0 | 382 | 8.4 | 2,673 | 22,759 |
| tank line, the coil's terminals to the stack | | 5.52 | 2.26 | | |

A bit's own Q is that of its closed switch (the kit model's on-resistance at its width) with the MIM's, a varactor group's that of the kit's varactor model at its gate level (1.5 V for hi, 0.69 V for lo) with vctrl at 0.9 V, and a capacitor's that of the kit's MIM model. The small bits sit behind the largest share of the sheets, which is why their inductance is the largest. The tank's Q at 3.2 GHz and 27 C with the coil (Q 11), every branch counted, is 9.87 in band 0, 9.41 in band 15 and 9.15 in band 31, against 9.97, 9.65 and 9.49 with the devices alone (make layout in the CI run).

| Figure | Value | Run |
|---|---|---|
| Area, vco_core.area_um2 (um2) | 153,027 | CI run, vco_core |
| DRC errors, the kit's KLayout deck | 0 | CI run, vco_core |
| DRC, Magic's full rules | 240 of licon.16, on the gate region of every cap_var_lvt finger; pending with a reason that starts with 'tool:' | CI run, vco_core |
| LVS against circuits/vco_core.spice | match | CI run, vco_core |
| Stack of tank cells and outline | 132.7 um wide, 266.4 um from the pair's side to the coil's, outline 207.5 by 737.5 um | CI run, make layout |
| Wiring capacitance on tank_p and tank_n (fF) | 468.54 and 468.50, 0.01 % apart | CI run, make layout |
| Capacitance of each half's gate to the tail and to vss (fF) | 47.25 and 46.90, 0.74 % apart; 168.30 and 168.94, 0.38 % apart | CI run, make layout |
| Largest coupling of hold or aux_gate to a band or enable line (fF) | 0.221 (at most 1) | CI run, make layout |

The current that each via array, strip and sheet carries at 125 C is held to the LEF's 90 C limits derated by Black's equation (Ea 0.8 eV, n 2, a factor of 0.33). A tank branch carries 2 pi f C times a quarter of the 1.7 V differential swing, RMS, at 3.2 GHz, a half of the pair half the tail current on average, and each tail the whole 11.2 mA. Every one of the table's 70 rows is within its limit (make layout in the CI run); the closest are below.

| Lead or return | Current at 125 C (mA, or mA a um) | Derated limit |
|---|---|---|
| xtail_aux vss bar, via4 | 0.700 | 0.809 |
| pair drain exit, met2 0.40 um | 0.778 | 0.910 |
| pair drain strip and tail strip, via1 | 0.078 | 0.094 |
| xtail_main strip, met4 0.4 um | 1.867 | 2.211 |
| pair tail strip, via2 and via3 | 0.104 | 0.156 |
| every bank bit's top plate, via4 (RMS) | 0.283 | 0.809 |
| bank bits 2 to 4, vss bar, met2 (RMS) | 0.402 | 1.983 |
| varactor groups, well bars, met2 (RMS) | 0.133 | 1.983 |
| tank sheet, met5 (RMS) | 0.221 | 7.262 |

The core bench (benches/core.py, in signoff/vco_core.toml) runs the extracted core alone with the coil, the drawn tank lines and every branch's wiring, its bias currents fed through pfet copies like the bias block's, vvar behind the bias block's 1.2 Mohm and 11 pF, vdet behind the vdet buffer's output impedance, and the first divider and the output buffer as its loads. It prints the lines' and branches' inductance and resistance at the corner, the coil's Q with and without the lines, and the range: band 31 at vctrl 0.4 V and band 0 at 1.4 V give 2.872 and 3.521 GHz at tt, 2.734 and 3.418 GHz at ss, 2.997 and 3.612 GHz at ff (CI run), so the top at ss lies 4.2 % over 3.28 GHz and the bottom at ff 3.9 % under 3.12 GHz.

| Corner | Coil's Q at 3.2 GHz alone | With the tank lines |
|---|---|---|
| tt (27 C) | 10.99 | 10.98 |
| ss (125 C) | 8.23 | 8.22 |
| ff (-40 C) | 14.42 | 14.41 |

The stacked core's extraction adds about 469 fF of wiring to each tank net, against 202 fF on the compact drawing, most of it between the met5 sheets and the cells under them. The fixed capacitors were cut from 18.9 to 15.2 um a side to re-centre the range on it and on the pair's narrower fingers (doc/failures). What the drawing met is in doc/design_review.rst and doc/failures/.

## Setting up and running

The project needs the `signoff` command, ngspice, Magic (the kit's device generators and the extraction), Icarus Verilog (iverilog), Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (the flow bench), gcc (the bring-up code, in its tests and in the blocks bench), the SKY130 PDK under `PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib, pytest, cocotb, docutils and KLayout's Python module (klayout). `.ci/run` installs the Python packages, make and gcc on a fresh machine.

```
make        # make layout, signoff run signoff/vco_core.toml and signoff/slake.toml, then the results table in build/results.md
make test   # the project's own tests (pytest)
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and CI prints that list before it runs. `make flow` runs slake_ctrl through the OpenROAD flow into build/flow and prints the flow bench's figures. `make plots` redraws the tuning curves, the lock transient and the phase noise by source from the last run. `make datasheet` redraws the plots and writes doc/datasheet.rst, the reference manual with every row's figure at each corner and the power by block, from build/signoff/slake and build/signoff/vco_core, naming the run after the current commit (RUN_NAME=... names it otherwise). The page is generated and is only committed from a whole CI run; the committed one is that of the CI run, and its plots are the committed doc/plots, which that run redrew unchanged. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the three corners leave out, four runs side by side, and writes doc/crossings.rst. `make settling` runs the settling deck at tt with a 10 ps and a 5 ps step, at ff from vctrl 0.15 V on either side of its lock value, and at tt with the bias block and lock_detect on transistors, one run after another (SETTLING_JOBS=4 runs them side by side), and writes doc/settling.rst. `make standin` runs the vco, vco_swing and bank_open benches at tt with the bias block's measured outputs and with the block itself, and writes doc/standin.rst. `make presets` runs the oscillator at each corner and crossing and temperature end in bands 0, 15 and 31 for 250 ns and writes the settled node levels that every oscillator run starts from into benches/oscillator_presets.csv. `make behavioural` runs the behavioural loop kept for debugging the loop dynamics (benches/loop_behavioural.sp).

## Control logic

After reset slake_ctrl enables the bias, waits 0.5 us, enables the VCO and waits 2.1 us more, so that the search starts after the bias block's vvar bypass has ended and the varactor gate levels have settled. The band search then runs with hold closed and pump_en low. Each bit is set, the VCO is given 16 reference cycles, and the tap is counted over 64 reference cycles for the three upper bits and over the fine window (WINDOW, 256 cycles at reset) for the two lower ones. A bit is kept while the VCO is still fast. A closing walk at the fine window compares the chosen band with both neighbours and moves to the nearer one until neither is nearer. The dividers are then reset on a reference edge, hold is released and the pump is enabled. Each of the walk's decisions is taken from two register stages that follow the counts, the distances from the target and the band step's two sides first and the move and the failure rules next, so the walk waits two reference cycles after each change of a count before it decides. Taken in one cycle, that logic was 11.4 ns long at the slow corner against the 10 ns reference period (see Flow of slake_ctrl).

Lock is declared after 512 consecutive cycles without slip and a fresh count within one of its target. The tap count reaches ref_clk through a synchroniser two cycles late, so the first closed-loop window starts two cycles after the dividers restart and covers exactly one window of the running dividers. Lock is lost when 4 of any 16 consecutive cycles slip, judged over a sliding window of the synchronised slip.

The walk's end decides whether the search has failed. The band step is the larger of the count differences between the chosen band and its neighbours, which the walk has already measured at the fine window, so it follows both WINDOW and the bank. At codes 0 and 31 no margin in counts can tell a reachable target from an unreachable one, because band 0 reaches 54.5 MHz above vmid at tt but band 31 only 24.4 MHz below it at ss, and at WINDOW 6 a count is 25 MHz. There the loop itself is tried, and only a vctrl held outside lock_detect's window slips on every cycle for long.

| Count at the end of the walk | Result |
|---|---|
| Zero for the chosen band or a neighbour | failed, pump never enabled |
| Code 0 or 31 on the wrong side by more than a sixteenth of the target count (200 MHz) | failed, pump never enabled |
| Code 0 or 31 on the wrong side by less | hold released and pump enabled, then failed, with the pump off and hold closed again, once slip has held for 1,024 consecutive cycles |
| Any other code further from the target than a band step and a count | failed, pump never enabled |
| Otherwise | done, hold released and pump enabled |
| A later closed-loop window without a tap edge | failed, with the pump off and hold closed again |

The 1,024 cycles must exceed the longest pull-in of a reachable target. In the model's loop the longest is 274 cycles from the pump's enabling to the last slip (band 31 at ff, for every WINDOW from 6 to 10), taken over both end bands at tt, ss and ff with the lock point 1 mV inside lock_detect's window and the tuning table's end slopes continued past its ends (`python3 -m pytest tests/test_model_sequencer.py`, commit a0fff41). The table is flat past 0.4 and 1.4 V, and a lock point within a few millivolts of those ends pulls in slowly on it (878 cycles 0.5 MHz inside band 0 at tt, with vctrl held between the rails), so the logic bench puts its end-band targets 2 MHz inside and outside each end band's table, where the model's pull-in is at most 221 cycles. A VCO that stops in the last cycles of the walk's last count is not seen by the search, and the empty closed-loop window reports it.

The register map is written once in rtl/slake_registers.toml. rtl/generate_registers.py writes the SystemVerilog package and the C header (firmware/slake_registers.h) from it. The register port is synchronous to ref_clk. A write takes effect at the rising edge that ends its cycle, and reads are combinational from the address. A write to CTRL sets every field, so ENABLE must be written with START, and a write of START alone clears ENABLE. BAND reads back the code in use, which is the trial code during the search. COUNT is read as COUNT_LO and then COUNT_HI. The rising edge that ends a cycle addressing COUNT_LO takes bits 11:8 of the same count for COUNT_HI, so the pair is never torn.

| Address | Register | Fields |
|---|---|---|
| 0x0 | CTRL | bit 0 enable (reset 1), bit 1 start (write 1 with enable to restart, reads 0), bit 2 manual band, bit 3 retry on loss |
| 0x1 | BAND | bits 4:0 manual code (write, reset 16), code in use (read) |
| 0x2 | STATUS | bit 0 searching, bit 1 done, bit 2 failed, bit 3 locked, bit 4 lost (sticky, write 1 to clear) |
| 0x3 | WINDOW | bits 3:0 log2 of the fine count window, reset 8, values 6 to 10 |
| 0x4 | COUNT_LO | bits 7:0 of the last tap count |
| 0x5 | COUNT_HI | bits 11:8 of the count whose low part COUNT_LO gave last |

The logic bench tests these rules against the model's loop and compares the RTL with the model's sequencer. Its figures from the CI run are below.

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| lock_cycle_difference_w8 (RTL minus model, cycles from hold release to lock) | 1 |
| lock_cycle_difference_w9 | 1 |
| cpu_s | 171.6 |

## Flow of slake_ctrl

flow/run.sh takes slake_ctrl from its RTL (read by read_slang) through the kit's stock OpenROAD flow scripts in `$FLOW_HOME` on sky130hd, with flow/config.mk, into a run folder under build/ (the flow bench's own folder under signoff). The flow repairs the slow and fast Liberty corners together (CORNERS = slow fast) with a hold margin of 0.1 ns, and repairs timing after the clock tree only once flow/slake_ctrl.sdc has been read again (flow/post_cts.tcl), because its port budgets count from the mean arrival of the built tree. flow/corner_timing.tcl then times the routed layout one corner a session, each on its own OpenRCX extraction: the slow corner with the kit's largest wiring RC and the fast one with its least. The kit's hd library has no 125 C view, so the slow corner is ss_100C_1v60, the slow view nearest the specification's ss (1.71 V, 125 C), 0.11 V lower and 25 C cooler; the fast corner is ff_n40C_1v95, 0.06 V above the specification's ff. `make flow` runs the flow bench's script into build/flow.

The SDC (flow/slake_ctrl.sdc) sets ref_clk (the port clk) at 100 MHz and tap at 200 MHz, a 5 % derate early and late on cells and nets, the drivers of the ports (tap from tspc_div8's clkbuf_2, slip from lock_detect's nand3) and 10 fF on each output, and register port budgets of 3.0 ns (0.5 ns least on the inputs) against a host on ref_clk. The crossings are declared as the synchronisers make them, each bounded with set_max_delay -ignore_clock_latency and freed of its hold check only: the Gray count into gray_meta within a tap period, since one bit changes a tap cycle; rst_n's release of the tap counter within a tap period; rst_n into the reset synchroniser (reset_meta and reset_n) within half a reference period; and slip into slip_meta, on the falling edge of ref_clk, within half a reference period.

The flow bench's figures in the CI run:

| Figure | Value |
|---|---|
| setup_slack_ns, worst of the slow and fast corners (slow: center_count into low_step, the walk's first stage) | 0.4218 |
| hold_slack_ns, worst of the two (fast: a removal check, the reset synchroniser's release into a register's reset) | 0.1354 |
| route_violations after detailed routing | 0 |
| cells, without tap cells | 2,711 |
| area_um2, without tap cells | 24,164 |
| cpu_s | 719.0 |

## Bring-up code

The bring-up code (firmware/slake_bringup.c and firmware/slake_bringup.h) is C11 on the generated register header. It takes the register port as a pair of callbacks with a context pointer, one that reads a byte from an address and one that writes a byte to an address, and a small configuration, and it returns a report. It uses no heap, holds no state outside its call and prints nothing. `slake_default_config(window_log2)` gives the configuration for a window with the bounds below, and `slake_bringup(bus, config)` runs the sequence. Every register access takes one reference cycle.

The code writes CTRL with ENABLE low, which returns the sequence to its reset state and clears STATUS, and then reads WINDOW. WINDOW keeps its value through ENABLE low, so it is written whenever it differs from the configured window, not only when the configured window differs from the reset value. A manual code is written to BAND, and CTRL is then written with ENABLE and START together with MANUAL and RETRY as configured. STATUS is polled until done or failed is seen, and then until locked or failed. BAND, COUNT_LO and COUNT_HI are read last, in that order, whatever the outcome.

| Configuration field | Meaning |
|---|---|
| window_log2 | WINDOW, 6 to 10 |
| manual, manual_band | skip the search and use this code (0 to 31) |
| retry | CTRL.retry, restart on loss of lock after the code has returned |
| search_polls | STATUS polls allowed from the start write to done or failed |
| lock_polls | STATUS polls allowed from done to locked or failed |

A window outside 6 to 10, a code over 31 or a zero bound is rejected before any access, because the logic would ignore such a WINDOW and keep searching at its old one.

| Report field | Meaning |
|---|---|
| outcome | locked, search_failed, search_timeout, lock_timeout, lock_failed or config_rejected |
| band | BAND as read after the outcome |
| count | COUNT_LO, then bits 11:8 from COUNT_HI |
| status | the STATUS last polled |
| accesses | register accesses made, reads and writes |

| Outcome | STATUS seen |
|---|---|
| locked | done, then locked |
| search_failed | failed before done, or failed after done at code 0 with a count more than one under its target (2 times 2^WINDOW), or at code 31 with a count more than one over it |
| search_timeout | neither done nor failed within search_polls |
| lock_timeout | done, then neither locked nor failed within lock_polls |
| lock_failed | done, then failed, with any other band or count |

A target just beyond band 0 or band 31 lies within a sixteenth of the target count of that band at vmid, so the search ends done and the reach check fails the closed loop once slip has held for 1,024 cycles. The code reads that failure from the band and the count, whose windows the loop keeps counting with vctrl at its rail, and reports it as a failed search. A count of zero (a stopped VCO) stays a lock failure.

Both bounds are counts of STATUS polls, one a reference cycle, and each is written once in slake_bringup.h as a macro of the window. The search bound is the bias and VCO waits (50 and 210 cycles), the three coarse trials (16 settling and 64 counting cycles each) and every one of the 32 bands counted once at the fine window (16 plus 2^WINDOW cycles), since the walk never counts a band twice, with a quarter more for the logic's decision cycles. The lock bound is the dividers' reset and release, the tap synchroniser's latency, a pull-in as long as the reach check's 1,024 cycles, the 512 clean cycles and two windows for a fresh count, again with a quarter more.

| WINDOW | search_polls | lock_polls |
|---|---|---|
| 6 | 3,825 | 2,088 |
| 8 | 11,505 | 2,568 |
| 10 | 42,225 | 4,488 |

model/bringup.py compiles the code with gcc (`-std=c11 -O2 -Wall -Wextra -Werror -fPIC`) into a shared library in a given folder, loads it with ctypes and runs it against `model.sequencer.Sequencer`. A read returns the register as it stands in its cycle, after which the sequencer steps one cycle. A write steps the cycle and takes effect at the edge that ends it, as in the RTL. The time of the report is the number of accesses times the reference period from the first access. An exception raised in a callback is kept and raised again once the C call has returned, and a missing source or header or a compile error raises with the file's name or the compiler's message. tests/test_bringup.py runs the code alone on a register fake (a search that never ends, a failed search, a lock with the count read whole, a lock that never comes, the reach failures at both end bands, the order of the reset writes) and on the model with the tuning tables in tests/cases and the model's nominal parameters.

The blocks bench runs the code on the model's parameters and tuning table at the corner after the model's own run from reset. The lock runs take five targets: 3.2 GHz, both ends of the specified range (3.12 and 3.28 GHz), and 2 MHz inside either end of the band that the code chooses at 3.2 GHz. Each target is run with the divider's release delay measured at the corner plus 0, 1/4, 1/2 and 3/4 of the fb period, and with count phases 0 and 0.5. bringup_lock_us is the longest time from the first access to the lock report over these 40 runs, and it is infinite when any run ends in another outcome. bringup_unreachable_reported is 1 only when the code reports a failed search both for a target 3 % above the table's highest frequency and for one 3 % below its lowest. The bench also prints bringup_lock_3200mhz_us (the 3.2 GHz runs alone), bringup_unlocked_runs and bringup_runs (42). The runs take about 2 CPU-s a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| bringup_lock_us (at most 30) | 26.10 | 24.85 | 26.68 |
| bringup_lock_3200mhz_us | 26.10 | 23.49 | 23.50 |
| bringup_unlocked_runs | 0 | 0 | 0 |
| bringup_unreachable_reported (at least 1) | 1 | 1 | 1 |

The figures come from the blocks bench of the CI run, on the model with the parameters and tuning table measured at each corner.

Targets near the bank's own ends, which lie far outside the specified range (2.86 and 3.53 GHz on the tt table), are not part of the bench. There a release late by a quarter of the fb period or more can end in lock_failed: at 2 MHz inside band 0's top the VCO runs at most 2 MHz over the target at vctrl 1.4 V, the table is flat beyond it, so fb closes the lag by under 6 ps a cycle while every cycle slips, and the reach check ends the run after 1,024 of them. Band 31 at 0.4 V is the same case mirrored. tests/test_bringup.py keeps these cases as four listed misses (strict xfail) on the tables in tests/cases, and doc/failures holds the analysis.

## Verification

| Bench | Script | What it runs | Figures |
|---|---|---|---|
| vco | benches/vco.py | vco_core with the bias block's measured outputs, first divider and output buffer, every band at vctrl 0.4 and 1.4 V, each a run from the band's presets, the lock band (the one that the search keeps, whose frequency at vmid lies nearest 3.2 GHz) read by the settled gain routine, and vco_en raised in band 0 | fmin_ghz, fmax_ghz, overlap_min_pct, range_drift_max_pct, the mean gain of every band, lock_band, lock_gain_mhz_per_v with its vctrl, chord and swing drift, stress_v (with the enable transient), cpu_s |
| vco_swing | benches/vco_swing.py | the same oscillator in bands 0, 15 and 31 from their presets, with a 15 % step of the main tail reference at 65 ns, read at 65 and 165 ns (a band still ringing at 165 ns runs again to 225 ns), at -40, 27 and 125 C | swing_error_pct (worst band), the swing drift over each reading window, the amplitude loop's authority up and down, startup_margin, det_sensitivity_pct (27 C), hold, replica and vdd, cpu_s |
| bank_open | benches/bank_open.py | the same oscillator with each bank bit opened from closed, each run from the presets of the band it starts in, at tt, ff and ss at -40 and 125 C | settle_counts, the frequency left to settle at the end of the search's 16-cycle wait in fine counts (worst bit), final_drift_counts, cpu_s |
| pump | benches/pump.py | pfd, charge_pump, loop_filter and bias with lock_detect as its input capacitances (from an .ac run at each vctrl level) and the VCO's wells as load, eight mismatch samples a corner (none with `--samples 0`), ref through the loop's 50 ohm source and fb through the divider's output stage, and the first sample of a draw also run without mismatch; the lock band, the one that the search settles on, read by the settled gain routine in the same sample | phase_offset_ps (worst of vctrl 0.4, 0.9 and 1.4 V, with its parts), phase_offset_nominal_ps (without mismatch), spur_dbc, vco_gain_mhz_per_v with its vctrl, chord and swing drift, cpu_s |
| blocks | benches/blocks.py | every block measured at the corner, the lock band read by the settled gain routine and swept over vctrl 0.4 to 1.4 V in one run, vctrl stepped by +20, -20, -20 and +20 mV at the lock point for the oscillator's load on it, four step runs of the amplitude loop (none, the tail reference, the set point, vdet), then the model on those measurements and the bring-up code on the model | vco_gain_mhz_per_v with its chord and swing drift, vco_load_pf (the oscillator's load on vctrl) with vctrl_capacitance_pf (the model's, C2 and the load) and sweep_load_pf (the sweep's chord at the lock point), vctrl_load_error_pct, bandwidth_mhz, peaking_db, phase_margin_deg, the bandwidth and peaking over vctrl 0.55 to 1.25 V (bandwidth_lock_range_min_mhz, bandwidth_lock_range_max_mhz, peaking_lock_range_max_db), lock_time_us, bringup_lock_us, bringup_lock_3200mhz_us, bringup_unlocked_runs, bringup_unreachable_reported, bringup_runs, jitter_rms_ps with each source's share, the amplitude loop's fitted transfers and its suppression of the tail's noise, supply pushing at four frequencies, reset pulse and slip threshold, disabled_current_ua, cpu_s |
| loop_tt | benches/loop_tt.py | the loop at tt from a phase step with the reference leading | the blocks bench's parameters measured again, start_error_ps, phase_error_ps, settle_drift_ps, windows_added, power_mw, each block's power_BLOCK_mw and power_blocks_sum_mw, the run of each figure, cpu_s |
| loop | benches/loop.py | the loop at every corner from a phase step with fb leading | the blocks bench's parameters measured again, start_error_ps, phase_error_ps, mean_error_ps, settle_drift_ps, windows_added, output_stage_ps, divide_ratio (tank edges between two fb edges), correction_sign, step_error_pct, power_mw with each block's power_BLOCK_mw and power_blocks_sum_mw, the stand-in's own gain and fitted pump current with the step error on them, the run of each figure, cpu_s |
| filter | benches/filter.py | the loop filter's admittance from 1 kHz to 100 MHz with vmid from the bias block, fitted to R2, C1 and C2, and the model's transfer with them at the plan's gain, pump current and 1.2 pF of oscillator load on vctrl | r2_kohm, c1_pf, c2_pf, bandwidth_mhz, peaking_db, cpu_s |
| logic | benches/logic.py | slake_ctrl in Icarus under cocotb, with the model's loop closed around it | failures, unknown_outputs, lock_cycle_difference_w8 and _w9, cpu_s |
| flow | benches/flow.py | slake_ctrl through the kit's OpenROAD flow (flow/run.sh), timed one Liberty corner a session on its routed layout | setup_slack_ns (worst of the slow and fast corners), hold_slack_ns (likewise), route_violations, cells and area_um2 without the tap cells, cpu_s |
| core | benches/core.py (signoff/vco_core.toml) | the extracted vco_core alone with the coil, the drawn tank lines and every branch's wiring, band 31 at vctrl 0.4 V and band 0 at 1.4 V | the tank lines' and branches' inductance and resistance at the corner, the coil's Q with and without the lines, fmin_ghz, fmax_ghz, the swing at each, cpu_s |

The settled gain routine (benches/settled_gain.py) gives the VCO gain to the vco, blocks, pump and loop benches alike. It reads the lock band at three levels, the lock vctrl and 0.1 V either side, each a run of its own from the band's presets (benches/oscillator_presets.csv, the node levels at which the oscillator settles, from `make presets`) with a start kick that puts about the set point's swing on the tank. Each level is read over the 10 ns window that ends its 35 ns run, and only if the swing's peak-to-peak drift over that window is under 1 %. When any level has not settled, one warm-up run at the lock point that the unsettled set shows (at its centre where that lies within 0.02 V) runs to 115 ns, and to 195 ns if its swing is still moving, and the three levels are run again for 35 ns from the node levels at the warm-up's end, since a mismatch sample settles away from the presets and its swing rings on the way; later sets of the same band start from those levels too. A set still moving after that runs to 115 and then 195 ns, all three levels together, so that they are read at the same time, and if the warm-up or that set has not settled by 195 ns the bench fails and says so. The gain is the slope at the lock point of the parabola through the three levels, and the levels are read again centred on the lock point when it lies more than 0.02 V from their centre, at most twice, or the bench fails. Each bench prints the gain, its vctrl, the chord over the three levels and the worst swing drift. The vco bench reads every band's ends, 0.4 and 1.4 V, as two runs from the band's presets in one ngspice process, over the window that ends each 16 ns run, and prints the worst swing drift there too (range_drift_max_pct); those ends are not held to the 1 % check.

The oscillator benches feed vco_core from the bias block's outputs as measured at the corner, in place of the block itself: each reference current through a pfet copy of a diode, vvar behind the block's 1.2 Mohm and 11 pF, and vdet behind the vdet buffer's output impedance. The bias block's devices made up about a third of each time step. `make standin` runs the vco, vco_swing and bank_open benches at tt both ways and doc/standin.rst sets their figures side by side: at commit fd6b504 all ten row figures agreed within their bounds (the band ends within 0.1 MHz, the settled gain 52.28 against 52.55 MHz/V, the worst opened bit 0.115 against 0.105 counts), and the stand-in took 230, 89 and 170 CPU-s against the block's 417, 156 and 283.

The loop benches take their parameters from the blocks bench's own code, run again in the loop bench at that corner (benches share no results): the bank runs at vmid, the lock band and its settled gain and lock vctrl from the routine, the pump's up and down currents from the blocks bench's pump deck, R2, C1 and C2 from its filter deck, and the oscillator's load on vctrl from its load deck. The settling run holds the oscillator and dividers fitted to that reading with that load on vctrl as a capacitor, the bias block as its measured outputs, lock_detect as the capacitance of its inputs at the lock point (about 2 fF on up and dn and 25 fF on vctrl at tt, from an .ac run), and the pfd, charge_pump and loop_filter on transistors; the first divided edge comes from a run of the whole loop on transistors. lock_detect made up more than half of each time step of the settling deck. The model runs on the same parameters, with the load beside C2, and is compared with the settling run after the phase step (step_error_pct); the bench also prints the pump current fitted to the run's first 12 cycles and the step error with it. A settling run lasts three slow-tail time constants of the model at that corner, plus two windows of 20 reference cycles and a margin, or longer where the model needs longer to settle from the start error. It counts as settled when the mean phase error of its last 20 reference cycles and that of the 20 before differ by at most 1 ps (settle_drift_ps), judged only once both windows lie three slow-tail time constants past its first edge. A run that is not settled then is carried on from where it stopped, 20 reference cycles at a time (windows_added), for at most 10 added windows, after which the bench exits with an error that says so and prints no figure. No bench compares its own CPU time with a bound. ngspice holds the settling deck open in pipe mode for this, and a run paused at 1 us and resumed followed an uninterrupted one within 0.12 ps of phase error (stand-in deck at tt). A whole transistor run of 2.14 us took 7,019 CPU-s at tt, over the 30 minutes allowed for one run, so the settling runs use the stand-in. Ten reference cycles of the whole loop on transistors give the divide ratio, the sign of the correction and the supply power. In that run each instance of the top level draws from the supply through a 0 V source of its own, on a copy of circuits/slake_pll.spice made when the deck is written (benches/supplies.py), and the bench fails where the blocks' powers add up to more than 0.1 % away from the supply's. The stand-in runs at a maximum time step of 10 ps, because at 50 ps its settled error froze wherever it entered a band about one step wide (doc/failures). Its divider edge rises in 70 ps from 10 to 90 %, seven steps, and reaches the PFD through the divider's own output stage (a kit buffer for the TSPC output's edge, its wire estimate and the kit clkbuf_2 of tspc_div8), whose delay a short run measures at the corner (output_stage_ps). With a lone kit buffer the stand-in's fb rose in 150 ps at the PFD, against the divider's 66 ps, and its settled error lay about 19 ps from the pump bench's at ss (doc/failures). Each bench prints which run gave each figure (run_settling, run_bias, run_lock_detect, run_count, run_sign, run_power). Phase error is the time from each rising reference edge to the nearest rising fb edge at the PFD inputs, positive when fb lags. In the runs of `make settling` at commit 3339b09 (doc/settling.rst, extracted core), the tt run at 10 ps and at 5 ps agree within 0.25 ps, and the tt run with the bias block and lock_detect on transistors agrees with the stand-ins within 0.59 ps (815 CPU-s against 371). The ff runs started 0.15 V below and above the lock value end 1.97 ps apart in the largest error and 2.01 ps apart in the mean, the mean just over the page's 2 ps bound; that stands in signoff/pending with its probable cause (doc/failures).

The logic bench runs slake_ctrl against the model's loop on the tuning tables of tt, ss and ff (tests/cases/), which benches/tuning_cases.py writes from vco bench runs of commit a1919c3. The vco bench ran out of its time under signoff at that commit, so the decks of the bands it had not finished (bands 21 to 31 at tt, every band at ss and ff) were run with the same deck code and signoff's header of that corner, outside signoff. Its cases are lock from reset at each corner, a target that the bank cannot reach, the target swept across a band step in 1 MHz steps and past every coarse code with both count phases, vctrl held at a rail 1, 5 and 10 MHz short (lost within 20 us), a manual band 3 MHz short and vctrl clipped 0.1 to 0.3 MHz short with the slow-corner slip threshold (never locked), the pump and hold through the search, reset in mid-search, and every register. The cases of the search's failure rules put targets 2 MHz inside and outside each end band's table at WINDOW 6, 8 and 10 on the three tables, stop the tap in mid-search and after it, read COUNT while it changes, compare the cycle of lock after release at WINDOW 8 and 9 with the model's, hold slip low with a manual band 100 MHz fast, and force bursts of 3 and 3 slips across and apart from a 16-cycle edge.

Four planted faults stand in the configurations, each a patch in tests/faults/ applied to a copy. fault_layout, in signoff/vco_core.toml, leaves out the via1 under the pair's met1 gate lines in the layout script, which LVS catches. The other three are in signoff/slake.toml. fault_circuit_model_row builds R2 of one resistor segment, which the project's filter_peaking row catches: the filter bench measures R2, C1 and C2 at each corner and gives the model's peaking with them at the plan's 70 MHz/V, 200 uA and 1.2 pF of oscillator load on vctrl (1.19, 0.85 and 1.69 dB at tt, ss and ff, and 3.02, 2.19 and 4.09 dB with the fault, in the CI run and its fault rerun on a copy with the patch applied), in under a CPU-second a corner where a rerun of the blocks bench's peaking row took about 1,000 CPU-s. fault_circuit swaps the inputs of the amplitude-loop amplifier, which a short swing run at tt on the schematic catches (`python3 benches/vco_swing.py --short`), because rerunning the swing row at every corner and temperature end would take about 760 CPU-s (CI run). fault_logic stops the clean-cycle count from restarting on a slip, which the logic bench catches.

Every device in circuits/ is one that the kit draws, and vco_core's schematic is what its drawing holds (LVS), with no wire estimates left in it. tests/test_circuits_drawable.py reads every circuit and fails on a cap_mim_m3_1 side over 30 um or a res_high_po width other than the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 um, and it must reject the two planted cases in tests/cases. Larger capacitors are parallel units, each resistor ratio string is drawn at one width, and the pump's reference resistor has the width of R2, so that Icp R2 keeps tracking. vco_core holds no .nodeset, because it would not survive extraction. The benches give the guesses of its gate-bias nodes on its nets.

With bias_en, vco_en and pump_en low, the vmid and vvar dividers are open, the vdet buffer and every reference current are off, the detector hold node is reset to vss, lock_detect holds slip high and cml_to_cmos is off. The blocks bench finds the top level's operating point in that state by source stepping alone, because gmin stepping overflowed the varactor model at ff and 125 C (doc/failures).

ngspice devices are silent in transient. The jitter and phase noise figures are estimates of the model, built from the impulse sensitivity function of the VCO and from .noise of each source at its bias point, and no figure here is the jitter of a noiseless run.
