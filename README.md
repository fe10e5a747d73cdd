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
| loop_filter | circuits/loop_filter.spice | R2 = 20 kohm, C1 = 28 pF, C2 = 1 pF, hold switch to vmid |
| lock_detect | circuits/lock_detect.spice | slip for a cycle whose up or dn pulse outlasts the reset pulse by about 0.5 ns, or while vctrl lies outside 0.35 to 1.45 V, held high while pump_en is low |
| vco_core | circuits/vco_core.spice | cross-coupled pair, main and auxiliary tails, AC-coupled varactors with a buffered gate bias, 5-bit MIM bank whose open bits are held near vdet, amplitude loop |
| coil | circuits/coil.spice | 2 nH differential pi model, Q of 11 at 3.2 GHz and 27 C, with met5's temperature coefficients, and each tank line's inductance and resistance in series with its lead (not a cell) |
| cml_div2 | circuits/cml_div2.spice | CML divide-by-2, used twice |
| cml_to_cmos | circuits/cml_to_cmos.spice | 800 MHz CML to CMOS, off with vco_en |
| tspc_div8 | circuits/tspc_div8.spice | three TSPC divide-by-2 stages, 200 MHz tap for the band search |
| cml_buffer | circuits/cml_buffer.spice | output driver into 100 fF per side |
| slake_pll | circuits/slake_pll.spice | top level, instances only |
| slake_ctrl | rtl/slake_ctrl.sv and the modules it instantiates | sequencer, band search, lock and loss of lock, registers |

## Results

The figures come from three kinds of run, and each row says which: transistor-level simulations in ngspice, in which vco_core is its extracted drawing (capacitance only, with the drawn tank lines' inductance and resistance in series with the coil's leads, "extracted core" below) and every other block its schematic; the model run on parameters that the blocks bench measures at the same corner; and the logic bench. Unless a row names another run, its figure comes from one run of `bash .ci/run` (which runs `signoff run` on signoff/vco_core.toml and signoff/slake.toml) on a clean clone of commit 27b5f45 with an empty HOME, called the CI run below. It ended SIGNOFF OPEN twice. For vco_core, LVS, the kit's KLayout DRC deck, the extraction, the core bench's rows and fault_layout passed; Magic's full DRC stands open on the 'tool:' row of licon.16 on the kit's varactor (see Layout of vco_core), so vco_core's DRC is not signed off. For slake, 26 of the 31 rows were met, the five that failed (the bring-up and flow rows, not built yet) stand in signoff/pending with their reason, and the three planted faults were caught. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low).

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Lowest frequency of all bands (GHz) | at most 3.12 | 2.880 | 2.728 | 3.017 | extracted core | CI run, vco |
| Highest frequency of all bands (GHz) | at least 3.28 | 3.535 | 3.406 | 3.642 | extracted core | CI run, vco |
| Least overlap of adjacent bands (%) | at least 30 | 51.6 | 32.0 | 61.7 | extracted core | CI run, vco |
| Core alone: lowest frequency, band 31 at vctrl 0.4 V (GHz) | at most 3.12 | 2.879 | 2.728 | 3.020 | extracted core | CI run, core (vco_core) |
| Core alone: highest frequency, band 0 at vctrl 1.4 V (GHz) | at least 3.28 | 3.534 | 3.406 | 3.651 | extracted core | CI run, core (vco_core) |
| Area of vco_core, vco_core.area_um2 (um2) | reported, not bound | 186,609 | | | drawn | CI run, vco_core |
| Swing error, worst of bands 0, 15 and 31 at -40, 27 and 125 C (%) | at most 12 | 4.22 | 2.26 | 7.46 | extracted core | CI run, vco_swing |
| Reference spur, worst of 8 mismatch samples (dBc) | at most -42 (stretch -45) | -76.3 | -69.1 | -83.0 | extracted core | CI run, pump |
| Static phase error, worst of vctrl 0.4, 0.9, 1.4 V and 8 samples (ps) | at most 40 | 24.9 | 35.9 | 31.2 | extracted core | CI run, pump |
| Random jitter, 10 kHz to 50 MHz, estimate (ps) | at most 1.5 at ss (stretch 1.2) | 0.54 | 0.82 | 0.42 | model on the extracted core | CI run, blocks |
| Closed-loop bandwidth (MHz) | 1.2 to 3 | 1.62 | 1.88 | 1.41 | model on the extracted core | CI run, blocks |
| Closed-loop peaking (dB) | at most 2 | 1.39 | 1.01 | 1.96 | model on the extracted core | CI run, blocks |
| Lock from reset to 50 ps held 1 us, band search included (us) | at most 30 | 16.2 | 17.0 | 16.4 | model on the extracted core | CI run, blocks |
| Start error of the settling run, fb leading (ps) | at least 200 | 300.0 | 278.6 | 315.8 | stand-in (see below) | CI run, loop |
| Largest phase error over the last 20 reference cycles (ps) | at most 50 | 5.14 | 23.0 | 3.46 | stand-in | CI run, loop |
| VCO cycles a reference cycle over ten cycles | 31.5 to 32.5 | 32.0 | 32.0 | 31.9 | extracted core | CI run, loop |
| Correction of the right sign (1) | 1 | 1 | 1 | 1 | extracted core | CI run, loop |
| Model against the settling run after the phase step, on the blocks bench's parameters (%) | at most 20 | 4.7 | 6.6 | 3.4 | model and stand-in | CI run, loop |
| Start error, reference leading (ps) | at least 200 | 349.8 | | | stand-in | CI run, loop_tt |
| Largest phase error over the last 20 cycles, reference leading (ps) | at most 50 | 6.46 | | | stand-in | CI run, loop_tt |
| Supply power in lock (mW) | at most 36 | 25.3 | | | extracted core | CI run, loop_tt |
| Logic bench failures | 0 | 0 | | | logic bench | CI run, logic |
| Outputs unknown after reset | 0 | 0 | | | Icarus | CI run, logic |

The compact core holds its tank lines (13.6 and 10.6 pH, 65 and 48 mohm a side at 27 C) in every bench, and its range was re-centred for them, so the top at ss keeps 3.8 % over 3.28 GHz and the bottom at ff 3.3 % under 3.12 GHz. Against the CI run of commit fa7545b, on the drawing before the lines were counted, the lock bands moved from 15, 7 and 25 to 14, 7 and 22 at tt, ss and ff, and the model's rows moved with the gain there: bandwidth 1.45, 1.88 and 1.55 MHz became 1.62, 1.88 and 1.41, peaking 1.51, 1.01 and 1.81 dB became 1.39, 1.01 and 1.96, and lock time 17.1, 17.0 and 19.7 us became 16.2, 17.0 and 16.4. The peaking at ff lies 0.04 dB under its limit, from the low gain of band 22 at its lock point.

The VCO gain at the lock point, read by the one routine in each bench of the CI run (MHz/V, with the lock band and vctrl and the worst swing drift over the reading windows):

| Corner | vco | blocks | loop | pump, 8 mismatch samples |
|---|---|---|---|---|
| tt | 58.58 (band 14, 0.966 V, 0.39 %) | 58.54 (band 14, 0.966 V, 0.44 %) | 58.54 (band 14, 0.966 V) | 50.1 to 113.8 (band 14, 0.92 to 1.16 V, drift up to 0.83 %) |
| ss | 68.77 (band 7, 0.865 V, 0.21 %) | 68.56 (band 7, 0.865 V, 0.18 %) | 68.56 (band 7, 0.865 V) | 50.5 to 117.1 (band 7, 0.81 to 1.05 V, up to 0.61 %) |
| ff | 48.07 (band 22, 1.087 V, 0.55 %) | 48.27 (band 22, 1.086 V, 0.56 %) | 48.27 (band 22, 1.086 V) | 44.4 to 112.7 (band 22, 1.07 to 1.31 V, up to 0.95 %) |

The vco, blocks and loop benches agree within 0.4 % at every corner (the loop bench runs the blocks bench's code again, so its figure repeats the blocks bench's). Each bench keeps the band that the search settles on: of the lock band that the bank's tuning points to and its neighbour towards vmid, the one whose frequency at vmid lies nearer 3.2 GHz, since the search's last comparison counts both bands with vctrl held at vmid. At ff that is band 22, whose lock point lies 0.143 V above vmid against band 21's 0.126 V below it (doc/failures). With mismatch each sample's band reaches 3.2 GHz at another vctrl, and the band's gain is far from straight: it has its least slope near the middle of the range and rises towards both ends. The spread over the samples is that of the lock point, not of the reading; every sample's reading settled under 1 %.

The loop and loop_tt settling runs use an oscillator and dividers fitted to the settled reading of the blocks bench's code at that corner, with the bias block as its measured outputs, lock_detect as the capacitance of its inputs and every other block on transistors (the stand-in), because a whole transistor run takes over 30 minutes. The divide ratio, the correction sign and the power come from ten reference cycles of the whole loop on transistors. The model row compares the run with the model on the parameters that the blocks bench's code measures (the settled gain above and the pump deck's up and down currents, 203.8 and 202.2 uA at tt, 168.9 and 167.3 at ss, 245.7 and 244.1 at ff). The bench also prints the stand-in's own figures beside them: its gain is the reading that it is fitted to, and the pump current fitted to the run's first 12 cycles is 198.7, 157.3 and 245.5 uA, with which the model is 5.6, 8.1 and 3.2 % from the run. loop_tt, with the reference leading, agrees within 4.6 %, which no row judges.

Not measured yet: the bring-up rows (the C bring-up code is not written) and the flow rows (slake_ctrl has not been through the OpenROAD flow). Both stand in signoff/pending.

The project's own rows in signoff/slake.toml hold the oscillator and the power-down to their design.

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Largest gate-drain, gate-source or drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (V) | at most 1.98 | 1.808 | 1.723 | 1.894 | extracted core | CI run, vco |
| Supply current with bias_en, vco_en and pump_en low (uA) | at most 10 | 0.039 | 0.752 | 0.007 | extracted core | CI run, blocks |
| Start-up margin, small-signal loop gain of the pair over the tank loss, least of bands 0, 15 and 31 at -40, 27 and 125 C | at least 1.5 | 2.14 | 1.72 | 2.62 | extracted core | CI run, vco_swing |
| Change of the swing set point with 5 fF more on each detector node, 27 C (%) | at most 3 | 0.92 | 0.81 | 1.04 | extracted core | CI run, vco_swing |
| Frequency left to settle at the end of the search's 16-cycle wait after a bank bit opens, worst bit (fine counts) | at most 0.2 | 0.147 | 0.124 at -40 C, 0.087 at 125 C | 0.099 | extracted core | CI run, bank_open |

The worst device voltage is on an open bank switch in every case, and the start-up margin is least at 125 C at every corner. With every enable low the supply current is leakage alone.

The blocks bench also gives the figures below (CI run, extracted core and model).

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock band, gain at the lock point (MHz/V) | 14, 58.5 | 7, 68.6 | 22, 48.3 |
| Phase margin (degrees, model) | 68.2 | 68.6 | 64.1 |
| Pump share of the jitter estimate | 77 % | 56 % | 84 % |
| Supply pushing at 100 kHz, 1 MHz, 10 MHz, 100 MHz (MHz/V, budget 10) | 5.3, 8.9, 25.4, 26.1 | 5.4, 10.5, 27.3, 30.5 | 3.7, 7.4, 21.1, 21.5 |
| Varactor gate levels within 5 mV, after bias_en (us) | 2.11 | 2.15 | 2.02 |
| PFD reset pulse, lock_detect threshold (ps) | 428, 497 | 574, 601 | 330, 394 |
| Amplitude loop authority left downward and upward, least over bands and temperature (mA, vco_swing) | 0.94, 3.95 | 1.07, 1.93 | 0.76, 6.32 |

The supply pushing is within its budget at 100 kHz at every corner and at 1 MHz at tt and ff, and over it at 1 MHz at ss and from 10 MHz up everywhere. At 1 MHz it was 6.0 to 21.1 MHz/V over the corners in the CI run of commit 78a877f (blocks bench, schematic), before the open bank switches were moved from vdd to vdet, and 2.8 to 8.2 MHz/V on the schematic in the CI run of commit 7c18c2f. The varactor gates still follow the tank's common mode (vdd) above the gate-bias corner, while vctrl sits on a ground-referred filter. Three trials on the gate bias are recorded in doc/failures. The third, with the levels behind a 2 kHz low-pass returned to vdd, met the budget at every corner (0.7 to 2.1 MHz/V, blocks bench, schematic, commit eea0aec) but left ngspice's operating point fragile, so none is in the circuits (see signoff/pending).

The band search starts 2.6 us after bias_en and counts its first window from 2.76 us, after 16 settling cycles. In the CI run the varactor gate levels are within 5 mV 0.49, 0.45 and 0.58 us before the search starts at tt, ss and ff.

Each bench prints its CPU seconds (cpu_s). The CI run shared this machine's 8 cores with `make crossings` at three runs at a time. The table gives two other clean-clone runs: that of commit 937cd01, whose benches differ only in the band choice and the presets' corner column and whose row figures are those of the CI run except the vco bench's lock band at ff, and which shared the machine with `make crossings` at two runs at a time, and that of commit 27f5f4f (the CI run's code merged with these documents), which ran alone and gave every row figure of the CI run.

| Bench | Runs | CPU-s each, 937cd01 | CPU-s in all, 937cd01 | CPU-s in all, 27f5f4f |
|---|---|---|---|---|
| vco | 3 corners | 234 to 348 | 840 | 1,038 |
| vco_swing | 9 corner and temperature runs | 87 to 134 | 945 | 1,081 |
| bank_open | 4 runs | 172 to 191 | 708 | 944 |
| pump | 24 mismatch samples | 58 to 115 | 2,121 | 2,430 |
| blocks | 3 corners | 150 to 194 | 525 | 625 |
| loop | 3 corners | 384 to 422 | 1,191 | 1,674 |
| loop_tt | tt | 444 | 444 | 538 |
| logic | once | 86 | 86 | 123 |
| core (signoff/vco_core.toml) | 3 corners | 47 to 53 | 153 | 160 |
| every bench above | | | 7,014 | 8,616 |

The whole .ci/run, the tests, the layout and extraction, both configurations and the fault reruns included, took 130.8 CPU-minutes at commit 937cd01, under the 150 that a CI of 2 cores within 120 minutes allows, and 160.0 CPU-minutes at commit 27f5f4f running alone (35 minutes on 8 cores), over it; the CI run, beside `make crossings`, took 169.6. No bench run took over 571 CPU-s, under the 20 CPU-minutes allowed a run. The logic bench, whose code has not changed, took 86 and 123 CPU-s in the two runs, so the difference is this machine's speed, not the benches, and the budget is not held on every run here (signoff/pending). .ci/run prints its own CPU minutes as its last line, from the shell's times. This machine's speed varies from run to run: the bench code of commit d200234 took 138.8 to 185.5 CPU-minutes in five clean-clone runs. The oscillator runs start from the settled presets and read within 16 to 35 ns, a reading still moving is started again from where one warm-up run settles, the vco bench reads every band at its two ends only, the oscillator benches take the bias block's measured outputs in place of the block, the settling deck and the pump deck take lock_detect as its input capacitance, the settling deck takes the bias block as its outputs, and the loop benches take their parameters from the blocks bench's decks in place of open-loop runs of the whole loop. The pump bench still spends the most, since each of its 24 mismatch samples reads its own gain.

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges that the three corners leave out, and the band drift across temperature at ss and ff (doc/crossings.rst, commit 27b5f45, extracted core). Every built row of the vco, vco_swing and pump benches was measured at every crossing, and of the blocks bench at three. Three figures miss: the least band overlap at ss with 1.71 V, -40 C and res and cap high is 28.8 % (30 % in the specification), the supply current with every enable low at ff with 1.71 V, 125 C and res and cap low is 21.8 uA of leakage (the project's 10 uA), and at ss band 7, found at 125 C, lies 5.8 MHz above 3.2 GHz at the bottom of its range at -40 C. At ff with 1.89 V, -40 C and res and cap high the blocks bench did not finish (its VCO noise deck's operating point). All four stand in signoff/pending. The closed-loop bandwidth at ff with 1.71 V, 125 C and res and cap low, 3.26 MHz on the schematic at commit d4f0d6d, is 1.97 MHz on the compact core.

![VCO tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The plots are drawn by benches/plot_tuning.py, benches/plot_lock.py and benches/plot_noise.py (`make plots`) from the CI run: the tuning curves from the vco bench at tt (extracted core), each band drawn straight between its two ends at vctrl 0.4 and 1.4 V, the only levels that the bench reads in every band, so the curvature of the gain between them does not show, the lock transient from the loop_tt stand-in settling run at tt (reference leading), and the phase noise by source from the blocks bench at ss (model estimate on the extracted core). layout/plot_layout.py draws the layout of vco_core from build/vco_core.gds (make layout at commit 27b5f45).

## Layout of vco_core

vco_core is the one drawn block. `make layout` runs layout/vco_core.py, which draws every device with the kit's own Magic generators and places and wires them with KLayout's Python module into build/vco_core.gds. `signoff extract` then extracts the drawing with Magic (capacitance only), and layout/merge_fingers.py joins the parallel fingers of the extracted netlist into build/vco_core_merged.spice, which signoff/slake.toml gives as vco_core's extracted netlist, so every bench that holds vco_core simulates it. The coil stays a pi model outside the cell. No GDS or extraction is committed.

![vco_core layout](doc/plots/layout.png)

The cross-coupled pair sits at the centre as one row of fingers, the two halves two fingers at a time in turn with a held-off dummy finger at each end (xpair_dummy in the schematic). The wiring of its top side, which takes xpair_p's drains and the gates of both halves' top fingers, is the wiring of its bottom side turned half a circle, so both halves see the same parasitics. It is not a mirror image about one axis, because both cross-connections would then have to cross that axis at one point (signoff/pending). A tank line runs down each side of the pair, 5 um wide on met4 and met5 together with a via4 array between them, and a met5 vss strip beside it carries the return. A met5 branch from the line covers each tank capacitor's top plate. The fixed capacitor sits beside the pair, its bottom plate led on met3 between the pair's bars to a drop of via arrays onto the vss strip. The other tank capacitors stand in tiers below and above the pair, two rows a tier, each tier's rows in the arrangement, tried in full by the script, whose farthest capacitor lies nearest the pair. The two halves of every bank bit and varactor group sit side by side, each side the mirror image of the other. The first row's leads run through a gap under it to lanes beyond the capacitors, so both rows share the channel of their tier, and beyond the lanes sit the devices that each capacitor feeds: the varactors with their gate resistors, each bank bit's switch and pull-up, and the detector diode with its resistor and sink. The hold capacitor, its pull-up and reset and the amplifier's hold input sit beside the detectors in their tier, so hold never leaves that channel. In every channel hold and aux_gate run first, each between two vss shields, and the band and enable lines run last. Both tails sit under the tiers, side by side at the foot of the met4 tail sheet that comes down from the pair, each with its reference diode and off switch grounded on the tail's own vss bar. Two rows below hold the replica and amplifier bias, the rest of the amplifier, the varactor gate bias, and the enable timer and bank reservoir, away from the tank. Signals run on met2 tracks in the channel under each row, reached by met3 jumpers and joined by met4 trunks at the right edge.

Besides the drawing, layout/vco_core.py prints each tank line's series inductance and resistance and writes them to build/vco_core_wiring.spice. They come from the drawn lines, by Grover's formula for two parallel bars (the line and its vss return) and the kit's sheet resistances of met4 and met5 in parallel with their temperature coefficients, each segment weighted by the square of the share of the tank current that it carries. circuits/coil.spice holds each line as a series inductance and resistance in its lead, as parameters. Every bench that holds the extracted core takes the drawn values (benches/simulate.py includes build/vco_core_wiring.spice where the netlist is the extraction), and a schematic run takes the estimate in circuits/coil.spice, 12.1 pH and 56 mohm a line. The script also prints the farthest tank capacitor from the pair's centre and the current on every via array and strip of the pair, the tails and the tank lines against the kit LEF's limits. The LEF gives them at 90 C, and the script derates them to 125 C by Black's equation (n = 2, Ea = 0.8 eV, a factor of 0.33). The currents are those of the worst vco_swing run, the amplifier at full drive at ff and 125 C in band 0 (11.2 mA), and each tank line's is the RMS tank current at 1.7 V of swing. `make layout` then prints the coupling of hold and aux_gate to every band and enable line and the balance of the pair's two halves from the merged extraction (`python3 layout/vco_core.py --coupling build/vco_core_merged.spice`).

| Figure | Value | Run |
|---|---|---|
| Area, vco_core.area_um2 (um2) | 186,609 | CI run, vco_core |
| DRC errors, the kit's KLayout deck | 0 | CI run, vco_core |
| DRC, Magic's full rules | 240 of licon.16, on the gate region of every cap_var_lvt finger; pending with a reason that starts with 'tool:' | CI run, vco_core |
| LVS against circuits/vco_core.spice | match | CI run, vco_core |
| Series inductance of the tank lines, tank_p and tank_n (pH) | 13.6, 10.6 | CI run, make layout |
| Series resistance of the tank lines at 27 C, tank_p and tank_n (mohm) | 65.3, 47.6 | CI run, make layout |
| Farthest tank capacitor from the pair's centre (um) | 68.5 to its centre, 84.5 to its far corner (xcc_hi_p), against about 60 in the plan (signoff/pending) | CI run, make layout |
| Wiring capacitance on tank_p and tank_n (fF) | 202.34 and 202.36, 0.01 % apart | CI run, make layout |
| Capacitance of each half's gate to the tail and to vss (fF) | 29.65 and 29.64, 66.74 and 66.72, within 0.03 % | CI run, make layout |
| Largest coupling of hold or aux_gate to a band or enable line (fF) | 0.468, hold to band0 (at most 1) | CI run, make layout |

The tank's Q at 3.2 GHz, from the coil's pi model and the lines in series with its leads (core bench):

| Corner | Coil alone | With the tank lines |
|---|---|---|
| tt (27 C) | 10.99 | 10.75 |
| ss (125 C) | 8.23 | 8.05 |
| ff (-40 C) | 14.42 | 14.11 |

The current that each via array and strip carries at 125 C (make layout at commit e5f1e76, the same drawing as the CI run's with each pair tail strip's current counted as two fingers' share; mA a via, or mA a um of width):

| Device or line | Current | Derated limit | |
|---|---|---|---|
| pair drain strip, via1 | 0.069 | 0.094 | within |
| pair drain riser, via2 | 0.037 | 0.156 | within |
| pair drain riser, met2 0.28 um | 2.222 | 0.910 | over (signoff/pending) |
| pair tail strip, via1 | 0.069 | 0.094 | within |
| pair tail strip, via2 and via3 | 0.089 | 0.156 | within |
| pair tank bar, met3 | 1.018 | 2.211 | within |
| xtail_main strip, via1 | 0.075 | 0.094 | within |
| xtail_main strip, met4 0.4 um | 1.867 | 2.211 | within |
| xtail_main vss bar, via3 and via4 | 0.090, 0.467 | 0.156, 0.809 | within |
| xtail_aux strip, via1 | 0.024 | 0.094 | within |
| xtail_aux strip, met4 0.4 um | 1.750 | 2.211 | within |
| xtail_aux vss bar, via3 and via4 | 0.112, 0.700 | 0.156, 0.809 | within |
| tail sheet to the tails, met4 | 1.018 | 2.211 | within |
| xcb4_p top plate, via4 (RMS) | 0.283 | 0.809 | within |
| xcf_p vss drop, via3 and via4 (RMS) | 0.110, 0.440 | 0.156, 0.809 | within |
| each tank line, met5 and met4 shares (RMS) | 4.017, 2.450 | 7.262, 4.844 | within |

The pair's drain strips leave the diffusion on met2 0.28 um wide, which carries 2.2 mA/um where met3 has not yet joined it. That is within the LEF's 2.76 mA/um at 90 C and over it derated to 125 C. The finger pitch leaves no room for a wider exit beside the tail strips' met2 and met3. Of three recorded attempts (doc/failures), only a pair of 1.5 um fingers meets the limit, and it adds 42 fF to each tank line, so it waits for the range to be re-centred on it.

The core bench (benches/core.py, in signoff/vco_core.toml) runs the extracted core alone with the coil and the drawn tank lines, its bias currents fed through pfet copies like the bias block's, vvar behind the bias block's 1.2 Mohm and 11 pF, vdet behind the vdet buffer's output impedance, and the first divider and the output buffer as its loads. It prints the lines' inductance and resistance, the coil's Q with and without them, and the range: band 31 at vctrl 0.4 V and band 0 at 1.4 V give 2.879 and 3.534 GHz at tt, 2.728 and 3.406 GHz at ss and 3.020 and 3.651 GHz at ff (CI run), so the top at ss lies 3.8 % over 3.28 GHz and the bottom at ff 3.2 % under 3.12 GHz.

The extraction adds 202.3 fF of wiring on each tank line, against 172.6 and 173.9 fF on the first drawing, whose 3 um met5 tank lines ran 323 um a side, and 194.1 fF on the drawing before the tank lines were counted (commit 8579e60). Magic's raw netlist also counts each MIM's top plate over its own bottom plate, which the kit's MIM model already holds, and merge_fingers.py removes that term (doc/failures). With the lines counted, the range was re-centred: the bank units went from 4.43 to 4.65 um and the fixed capacitors from 20.4 to 18.9 um a side. The detector nodes carry 31 fF of wiring, which had raised the swing at ff and 27 C over its row (12.18 %), and the detector coupling capacitors went from 12 to 15.6 um, which brought it to 7.46 % (CI run). What the drawing met is in doc/design_review.rst and doc/failures/.

## Setting up and running

The project needs the `signoff` command, ngspice, Magic (the kit's device generators and the extraction), Icarus Verilog (iverilog), Yosys, the SKY130 PDK under `PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib, pytest, cocotb and KLayout's Python module (klayout). `.ci/run` installs the Python packages and make on a fresh machine.

```
make        # make layout, signoff run signoff/vco_core.toml and signoff/slake.toml, then the results table in build/results.md
make test   # the project's own tests (pytest)
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and CI prints that list before it runs. `make plots` redraws the tuning curves, the lock transient and the phase noise by source from the last run. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the three corners leave out, four runs side by side, and writes doc/crossings.rst. `make settling` runs the settling deck at tt with a 10 ps and a 5 ps step, at ff from vctrl 0.15 V on either side of its lock value, and at tt with the bias block and lock_detect on transistors, one run after another (SETTLING_JOBS=4 runs them side by side), and writes doc/settling.rst. `make standin` runs the vco, vco_swing and bank_open benches at tt with the bias block's measured outputs and with the block itself, and writes doc/standin.rst. `make presets` runs the oscillator at each corner and crossing and temperature end in bands 0, 15 and 31 for 250 ns and writes the settled node levels that every oscillator run starts from into benches/oscillator_presets.csv. `make behavioural` runs the behavioural loop kept for debugging the loop dynamics (benches/loop_behavioural.sp).

## Control logic

After reset slake_ctrl enables the bias, waits 0.5 us, enables the VCO and waits 2.1 us more, so that the search starts after the bias block's vvar bypass has ended and the varactor gate levels have settled. The band search then runs with hold closed and pump_en low. Each bit is set, the VCO is given 16 reference cycles, and the tap is counted over 64 reference cycles for the three upper bits and 256 for the two lower ones. A bit is kept while the VCO is still fast. A closing walk at 256 cycles compares the chosen band with both neighbours and moves to the nearer one until neither is nearer. The dividers are then reset on a reference edge, hold is released and the pump is enabled. Lock is declared after 512 consecutive cycles without slip and a fresh count, taken after hold release, within one of its target. Lock is lost when 4 of 16 cycles slip. A search that ends at code 0 or 31 more than 4 counts on the wrong side is reported as failed, and the pump stays off.

The register map is written once in rtl/slake_registers.toml. rtl/generate_registers.py writes the SystemVerilog package and the C header (firmware/slake_registers.h) from it.

| Address | Register | Fields |
|---|---|---|
| 0x0 | CTRL | bit 0 enable (reset 1), bit 1 start (write 1 to restart, reads 0), bit 2 manual band, bit 3 retry on loss |
| 0x1 | BAND | bits 4:0 manual code (write, reset 16), code in use (read) |
| 0x2 | STATUS | bit 0 searching, bit 1 done, bit 2 failed, bit 3 locked, bit 4 lost (sticky, write 1 to clear) |
| 0x3 | WINDOW | bits 3:0 log2 of the fine count window, reset 8, values 6 to 10 |
| 0x4 | COUNT_LO | bits 7:0 of the last tap count |
| 0x5 | COUNT_HI | bits 11:8 of the last tap count |

## Verification

| Bench | Script | What it runs | Figures |
|---|---|---|---|
| vco | benches/vco.py | vco_core with the bias block's measured outputs, first divider and output buffer, every band at vctrl 0.4 and 1.4 V, each a run from the band's presets, the lock band (the one that the search keeps, whose frequency at vmid lies nearest 3.2 GHz) read by the settled gain routine, and vco_en raised in band 0 | fmin_ghz, fmax_ghz, overlap_min_pct, range_drift_max_pct, the mean gain of every band, lock_band, lock_gain_mhz_per_v with its vctrl, chord and swing drift, stress_v (with the enable transient), cpu_s |
| vco_swing | benches/vco_swing.py | the same oscillator in bands 0, 15 and 31 from their presets, with a 15 % step of the main tail reference at 65 ns, read at 65 and 165 ns (a band still ringing at 165 ns runs again to 225 ns), at -40, 27 and 125 C | swing_error_pct (worst band), the swing drift over each reading window, the amplitude loop's authority up and down, startup_margin, det_sensitivity_pct (27 C), hold, replica and vdd, cpu_s |
| bank_open | benches/bank_open.py | the same oscillator with each bank bit opened from closed, each run from the presets of the band it starts in, at tt, ff and ss at -40 and 125 C | settle_counts, the frequency left to settle at the end of the search's 16-cycle wait in fine counts (worst bit), final_drift_counts, cpu_s |
| pump | benches/pump.py | pfd, charge_pump, loop_filter and bias with lock_detect as its input capacitances (from an .ac run at each vctrl level) and the VCO's wells as load, eight mismatch samples a corner (none with `--samples 0`); the lock band, the one that the search settles on, read by the settled gain routine in the same sample | phase_offset_ps (worst of vctrl 0.4, 0.9 and 1.4 V, with its parts), spur_dbc, vco_gain_mhz_per_v with its vctrl, chord and swing drift, cpu_s |
| blocks | benches/blocks.py | every block measured at the corner, the lock band read by the settled gain routine, then the model on those measurements | vco_gain_mhz_per_v with its chord and swing drift, bandwidth_mhz, peaking_db, phase_margin_deg, lock_time_us, jitter_rms_ps with each source's share, supply pushing at four frequencies, reset pulse and slip threshold, disabled_current_ua, cpu_s |
| loop_tt | benches/loop_tt.py | the loop at tt from a phase step with the reference leading | the blocks bench's parameters measured again, start_error_ps, phase_error_ps, settle_drift_ps, windows_added, power_mw, the run of each figure, cpu_s |
| loop | benches/loop.py | the loop at every corner from a phase step with fb leading | the blocks bench's parameters measured again, start_error_ps, phase_error_ps, settle_drift_ps, windows_added, divide_ratio, correction_sign, step_error_pct, the stand-in's own gain and fitted pump current with the step error on them, the run of each figure, cpu_s |
| logic | benches/logic.py | slake_ctrl in Icarus under cocotb, with the model's loop closed around it | failures, unknown_outputs, cpu_s |
| core | benches/core.py (signoff/vco_core.toml) | the extracted vco_core alone with the coil and the drawn tank lines, band 31 at vctrl 0.4 V and band 0 at 1.4 V | the tank lines' inductance and resistance, the coil's Q with and without them, fmin_ghz, fmax_ghz, the swing at each, cpu_s |

The settled gain routine (benches/settled_gain.py) gives the VCO gain to the vco, blocks, pump and loop benches alike. It reads the lock band at three levels, the lock vctrl and 0.1 V either side, each a run of its own from the band's presets (benches/oscillator_presets.csv, the node levels at which the oscillator settles, from `make presets`) with a start kick that puts about the set point's swing on the tank. Each level is read over the 10 ns window that ends its 35 ns run, and only if the swing's peak-to-peak drift over that window is under 1 %. When any level has not settled, one warm-up run at the lock point that the unsettled set shows (at its centre where that lies within 0.02 V) runs to 115 ns, and to 195 ns if its swing is still moving, and the three levels are run again for 35 ns from the node levels at the warm-up's end, since a mismatch sample settles away from the presets and its swing rings on the way; later sets of the same band start from those levels too. A set still moving after that runs to 115 and then 195 ns, all three levels together, so that they are read at the same time, and if the warm-up or that set has not settled by 195 ns the bench fails and says so. The gain is the slope at the lock point of the parabola through the three levels, and the levels are read again centred on the lock point when it lies more than 0.02 V from their centre, at most twice, or the bench fails. Each bench prints the gain, its vctrl, the chord over the three levels and the worst swing drift. The vco bench reads every band's ends, 0.4 and 1.4 V, as two runs from the band's presets in one ngspice process, over the window that ends each 16 ns run, and prints the worst swing drift there too (range_drift_max_pct); those ends are not held to the 1 % check.

The oscillator benches feed vco_core from the bias block's outputs as measured at the corner, in place of the block itself: each reference current through a pfet copy of a diode, vvar behind the block's 1.2 Mohm and 11 pF, and vdet behind the vdet buffer's output impedance. The bias block's devices made up about a third of each time step. `make standin` runs the vco, vco_swing and bank_open benches at tt both ways and doc/standin.rst sets their figures side by side: at commit fd6b504 all ten row figures agreed within their bounds (the band ends within 0.1 MHz, the settled gain 52.28 against 52.55 MHz/V, the worst opened bit 0.115 against 0.105 counts), and the stand-in took 230, 89 and 170 CPU-s against the block's 417, 156 and 283.

The loop benches take their parameters from the blocks bench's own code, run again in the loop bench at that corner (benches share no results): the bank runs at vmid, the lock band and its settled gain and lock vctrl from the routine, the pump's up and down currents from the blocks bench's pump deck, and R2, C1 and C2 from its filter deck. The settling run holds the oscillator and dividers fitted to that reading, the bias block as its measured outputs, lock_detect as the capacitance of its inputs at the lock point (about 2 fF on up and dn and 25 fF on vctrl at tt, from an .ac run), and the pfd, charge_pump and loop_filter on transistors; the first divided edge comes from a run of the whole loop on transistors. lock_detect made up more than half of each time step of the settling deck. The model runs on the same parameters and is compared with the settling run after the phase step (step_error_pct); the bench also prints the pump current fitted to the run's first 12 cycles and the step error with it. A settling run lasts three slow-tail time constants of the model at that corner, plus two windows of 20 reference cycles and a margin, or longer where the model needs longer to settle from the start error. It counts as settled when the mean phase error of its last 20 reference cycles and that of the 20 before differ by at most 1 ps (settle_drift_ps), judged only once both windows lie three slow-tail time constants past its first edge. A run that is not settled then is carried on from where it stopped, 20 reference cycles at a time (windows_added), for at most 10 added windows, after which the bench exits with an error that says so and prints no figure. No bench compares its own CPU time with a bound. ngspice holds the settling deck open in pipe mode for this, and a run paused at 1 us and resumed followed an uninterrupted one within 0.12 ps of phase error (stand-in deck at tt). A whole transistor run of 2.14 us took 7,019 CPU-s at tt, over the 30 minutes allowed for one run, so the settling runs use the stand-in. Ten reference cycles of the whole loop on transistors give the divide ratio, the sign of the correction and the supply power. The stand-in runs at a maximum time step of 10 ps, because at 50 ps its settled error froze wherever it entered a band about one step wide (doc/failures). Its divider edge rises in 70 ps from 10 to 90 %, seven steps, and a kit buffer sharpens it for the PFD. Each bench prints which run gave each figure (run_settling, run_bias, run_lock_detect, run_count, run_sign, run_power). Phase error is the time from each rising reference edge to the nearest rising fb edge at the PFD inputs, positive when fb lags. In the runs of `make settling` at commit 3339b09 (doc/settling.rst, extracted core), the tt run at 10 ps and at 5 ps agree within 0.25 ps, and the tt run with the bias block and lock_detect on transistors agrees with the stand-ins within 0.59 ps (815 CPU-s against 371). The ff runs started 0.15 V below and above the lock value end 1.97 ps apart in the largest error and 2.01 ps apart in the mean, the mean just over the page's 2 ps bound; that stands in signoff/pending with its probable cause (doc/failures).

The logic bench runs slake_ctrl against the model's loop on the tuning tables of tt, ss and ff (tests/cases/), which benches/tuning_cases.py writes from vco bench runs of commit a1919c3. The vco bench ran out of its time under signoff at that commit, so the decks of the bands it had not finished (bands 21 to 31 at tt, every band at ss and ff) were run with the same deck code and signoff's header of that corner, outside signoff. Its cases are lock from reset at each corner, a target that the bank cannot reach, the target swept across a band step in 1 MHz steps and past every coarse code with both count phases, vctrl held at a rail 1, 5 and 10 MHz short (lost within 20 us), a manual band 3 MHz short and vctrl clipped 0.1 to 0.3 MHz short with the slow-corner slip threshold (never locked), the pump and hold through the search, reset in mid-search, and every register.

Four planted faults stand in the configurations, each a patch in tests/faults/ applied to a copy. fault_layout, in signoff/vco_core.toml, leaves out the via1 under the pair's met1 gate lines in the layout script, which LVS catches. The other three are in signoff/slake.toml. fault_circuit_model_row builds R2 of one resistor segment, which the peaking row catches. fault_circuit swaps the inputs of the amplitude-loop amplifier, which a short swing run at tt on the schematic catches (`python3 benches/vco_swing.py --short`), because rerunning the swing row at every corner and temperature end would take about 760 CPU-s (CI run). fault_logic stops the clean-cycle count from restarting on a slip, which the logic bench catches.

Every device in circuits/ is one that the kit draws, and vco_core's schematic is what its drawing holds (LVS), with no wire estimates left in it. tests/test_circuits_drawable.py reads every circuit and fails on a cap_mim_m3_1 side over 30 um or a res_high_po width other than the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 um, and it must reject the two planted cases in tests/cases. Larger capacitors are parallel units, each resistor ratio string is drawn at one width, and the pump's reference resistor has the width of R2, so that Icp R2 keeps tracking. vco_core holds no .nodeset, because it would not survive extraction. The benches give the guesses of its gate-bias nodes on its nets.

With bias_en, vco_en and pump_en low, the vmid and vvar dividers are open, the vdet buffer and every reference current are off, the detector hold node is reset to vss, lock_detect holds slip high and cml_to_cmos is off. The blocks bench finds the top level's operating point in that state by source stepping alone, because gmin stepping overflowed the varactor model at ff and 125 C (doc/failures).

ngspice devices are silent in transient. The jitter and phase noise figures are estimates of the model, built from the impulse sensitivity function of the VCO and from .noise of each source at its bias point, and no figure here is the jitter of a noiseless run.
