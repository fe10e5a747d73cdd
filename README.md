# SLAKE

SLAKE is a 3.2 GHz integer-N charge-pump PLL for SKY130, sold as clock IP for the sampling clock of a data converter on a mixed-signal chip. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A 100 MHz reference and a fixed divide ratio of 32 give 3.2 GHz. The oscillator is an NMOS cross-coupled LC VCO whose swing is held by an amplitude loop: a negative peak detector with a replica, an amplifier, and an auxiliary tail source. The loop keeps the tail out of the large-swing regime, where 2f0 tail noise degrades phase noise.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (circuits/). The control logic slake_ctrl is synthesisable SystemVerilog (rtl/), and a phase-domain model in Python (model/) gives the loop's transfer functions, its noise and a cycle-by-cycle lock from reset.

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
| coil | circuits/coil.spice | 2 nH differential pi model, Q of 11 at 3.2 GHz and 27 C, with met5's temperature coefficients (not a cell) |
| cml_div2 | circuits/cml_div2.spice | CML divide-by-2, used twice |
| cml_to_cmos | circuits/cml_to_cmos.spice | 800 MHz CML to CMOS, off with vco_en |
| tspc_div8 | circuits/tspc_div8.spice | three TSPC divide-by-2 stages, 200 MHz tap for the band search |
| cml_buffer | circuits/cml_buffer.spice | output driver into 100 fF per side |
| slake_pll | circuits/slake_pll.spice | top level, instances only |
| slake_ctrl | rtl/slake_ctrl.sv and the modules it instantiates | sequencer, band search, lock and loss of lock, registers |

## Results

The figures come from three kinds of run, and each row says which: schematic simulations of the transistor-level blocks in ngspice (no layout is extracted yet), the model run on parameters that the blocks bench measures at the same corner, and the logic bench. Unless a row names another run, its figure comes from one run of `bash .ci/run` (which runs `signoff run signoff/slake.toml`) on a clean clone of commit 7c18c2f with an empty HOME, called the CI run below. It ended SIGNOFF OPEN: 26 of the 31 rows were met, the five that failed (the bring-up and flow rows, not built yet) stand in signoff/pending with their reason, and the three planted faults were caught. Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low).

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Lowest frequency of all bands (GHz) | at most 3.12 | 2.911 | 2.752 | 3.058 | schematic | CI run, vco |
| Highest frequency of all bands (GHz) | at least 3.28 | 3.582 | 3.428 | 3.719 | schematic | CI run, vco |
| Least overlap of adjacent bands (%) | at least 30 | 79.8 | 70.1 | 85.7 | schematic | CI run, vco |
| Swing error, worst of bands 0, 15 and 31 at -40, 27 and 125 C (%) | at most 12 | 1.09 | 3.80 | 3.36 | schematic | CI run, vco_swing |
| Reference spur, worst of 8 mismatch samples (dBc) | at most -42 (stretch -45) | -76.2 | -67.4 | -83.5 | schematic | CI run, pump |
| Static phase error, worst of vctrl 0.4, 0.9, 1.4 V and 8 samples (ps) | at most 40 | 24.4 | 36.7 | 30.9 | schematic | CI run, pump |
| Random jitter, 10 kHz to 50 MHz, estimate (ps) | at most 1.5 at ss (stretch 1.2) | 0.60 | 0.78 | 0.44 | model | CI run, blocks |
| Closed-loop bandwidth (MHz) | 1.2 to 3 | 2.07 | 2.13 | 1.73 | model | CI run, blocks |
| Closed-loop peaking (dB) | at most 2 | 1.16 | 0.93 | 1.66 | model | CI run, blocks |
| Lock from reset to 50 ps held 1 us, band search included (us) | at most 30 | 14.5 | 16.3 | 14.1 | model | CI run, blocks |
| Start error of the settling run, fb leading (ps) | at least 200 | 300.1 | 278.8 | 316.0 | stand-in (see below) | CI run, loop |
| Largest phase error over the last 20 reference cycles (ps) | at most 50 | 6.67 | 26.3 | 10.3 | stand-in | CI run, loop |
| VCO cycles a reference cycle over ten cycles | 31.5 to 32.5 | 32.0 | 31.9 | 31.9 | schematic | CI run, loop |
| Correction of the right sign (1) | 1 | 1 | 1 | 1 | schematic | CI run, loop |
| Model against the settling run after the phase step (%) | at most 20 | 5.9 | 8.0 | 4.5 | model and stand-in | CI run, loop |
| Start error, reference leading (ps) | at least 200 | 349.8 | | | stand-in | CI run, loop_tt |
| Largest phase error over the last 20 cycles, reference leading (ps) | at most 50 | 2.27 | | | stand-in | CI run, loop_tt |
| Supply power in lock (mW) | at most 36 | 25.3 | | | schematic | CI run, loop_tt |
| Logic bench failures | 0 | 0 | | | logic bench | CI run, logic |
| Outputs unknown after reset | 0 | 0 | | | Icarus | CI run, logic |

The loop and loop_tt settling runs use an oscillator and dividers fitted to open-loop runs of the whole transistor loop at that corner, with every other block on transistors (the stand-in), because a whole transistor run takes over 30 minutes. The divide ratio, the correction sign and the power come from ten reference cycles of the whole loop on transistors. The model is compared with the run using the pump current measured in the run, from the charge of each of the first 12 cycles against its phase error less the settled error (196, 155 and 244 uA at tt, ss and ff). loop_tt, with the reference leading, agrees within 6.4 %, which no row judges.

Not measured yet: the bring-up rows (the C bring-up code is not written) and the flow rows (slake_ctrl has not been through the OpenROAD flow). Both stand in signoff/pending.

The project's own rows in signoff/slake.toml hold the oscillator and the power-down to their design.

| Row | Limit | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|---|
| Largest gate-drain, gate-source or drain-source voltage of the bank switches, the pair and the tails, every band and the enable transient in band 0 (V) | at most 1.98 | 1.809 | 1.724 | 1.896 | schematic | CI run, vco |
| Supply current with bias_en, vco_en and pump_en low (uA) | at most 10 | 0.044 | 0.861 | 0.011 | schematic | CI run, blocks |
| Start-up margin, small-signal loop gain of the pair over the tank loss, least of bands 0, 15 and 31 at -40, 27 and 125 C | at least 1.5 | 2.29 | 1.84 | 2.79 | schematic | CI run, vco_swing |
| Change of the swing set point with 5 fF more on each detector node, 27 C (%) | at most 3 | 1.61 | 1.44 | 1.82 | schematic | CI run, vco_swing |
| Frequency left to settle at the end of the search's 16-cycle wait after a bank bit opens, worst bit (fine counts) | at most 0.2 | 0.126 | 0.136 at -40 C, 0.129 at 125 C | 0.008 | schematic | CI run, bank_open |

The worst device voltage is on an open bank switch in every case, and the start-up margin is least in band 31 at 125 C at every corner. With every enable low the supply current is leakage alone.

The blocks bench also gives the figures below (CI run, schematic and model).

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock band, gain at the lock point (MHz/V) | 16, 75.4 | 8, 77.1 | 26, 61.0 |
| Phase margin (degrees, model) | 68.9 | 68.2 | 66.5 |
| Pump share of the jitter estimate | 74 % | 66 % | 88 % |
| Supply pushing at 100 kHz, 1 MHz, 10 MHz, 100 MHz (MHz/V, budget 10) | 6.5, 5.3, 34.9, 37.2 | 5.5, 8.2, 31.5, 35.8 | 5.9, 2.8, 27.6, 27.3 |
| Varactor gate levels within 5 mV, after bias_en (us) | 1.56 | 1.77 | 1.34 |
| PFD reset pulse, lock_detect threshold (ps) | 428, 497 | 574, 601 | 330, 394 |
| Amplitude loop authority left downward and upward, least over bands and temperature (mA, vco_swing) | 1.04, 6.13 | 1.11, 3.58 | 0.93, 8.98 |

The supply pushing is within its budget up to 1 MHz but over it at 10 and 100 MHz. Up to 1 MHz it was 6.0 to 21.1 MHz/V over the corners in the CI run of commit 78a877f (blocks bench, schematic), before the open bank switches were moved from vdd to vdet, and it is 2.8 to 8.2 MHz/V now. The varactor gates still follow the tank's common mode (vdd) above the gate-bias corner, while vctrl sits on a ground-referred filter. Three trials on the gate bias are recorded in doc/failures. The third, with the levels behind a 2 kHz low-pass returned to vdd, met the budget at every corner (0.7 to 2.1 MHz/V, blocks bench, schematic, commit eea0aec) but left ngspice's operating point fragile, so none is in the circuits (see signoff/pending).

The band search starts 2.6 us after bias_en and counts its first window from 2.76 us, after 16 settling cycles. In the CI run (schematic) the varactor gate levels are within 5 mV 1.04, 0.83 and 1.26 us before the search starts at tt, ss and ff.

Each bench prints its CPU seconds (cpu_s). In the CI run they were 1,047 to 1,231 s for the vco bench at each corner, 215 to 297 s for each vco_swing run, 41 to 61 s for each pump sample, 347 to 435 s for each bank_open run, 167 to 192 s for the blocks bench, 1,006 to 1,138 s for the loop bench, 1,094 s for loop_tt and 118 s for the logic bench, 13,319 CPU-s over the benches. The CI run took 37 minutes on 8 cores, inside the 45-minute aim, with the load average reaching 14 while the benches ran side by side. The vco bench at every corner, every vco_swing run and 11 of the 24 pump samples were over their CPU budgets of 1,000, 200 and 50 s (signoff/pending).

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges that the three corners leave out, and the band drift across temperature at ss and ff (doc/crossings.rst). Every row that is built is met there except two at ff with 1.71 V, 125 C and res and cap low: the closed-loop bandwidth, 3.26 MHz (model), and the supply current with every enable low, 23.7 uA of leakage (schematic). Both stand in signoff/pending. A band found at one temperature end needs 0.475 to 1.316 V at the other, inside the tuning range (vco bench, schematic). These runs were made at commit d4f0d6d.

![VCO tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The plots are drawn by benches/plot_tuning.py, benches/plot_lock.py and benches/plot_noise.py (`make plots`) from the CI run: the tuning curves from the vco bench at tt, the lock transient from the loop_tt stand-in settling run at tt (reference leading), and the phase noise by source from the blocks bench at ss (model estimate).

## Setting up and running

The project needs the `signoff` command, ngspice, Icarus Verilog (iverilog), Yosys, the SKY130 PDK under `PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib, pytest and cocotb. `.ci/run` installs the Python packages and make on a fresh machine.

```
make        # signoff run signoff/slake.toml, then the results table in build/results.md
make test   # the project's own tests (pytest)
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and CI prints that list before it runs. `make plots` redraws the tuning curves, the lock transient and the phase noise by source from the last run. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the three corners leave out, four runs side by side, and writes doc/crossings.rst. `make settling` runs the settling deck at tt with a 10 ps and a 5 ps step and at ff from vctrl 0.15 V on either side of its lock value, one run after another (SETTLING_JOBS=4 runs them side by side), and writes doc/settling.rst. `make behavioural` runs the behavioural loop kept for debugging the loop dynamics (benches/loop_behavioural.sp).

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
| vco | benches/vco.py | vco_core with bias, first divider and output buffer, every band at four vctrl levels, and vco_en raised in band 0 | fmin_ghz, fmax_ghz, overlap_min_pct, the gain of every band, lock_band, stress_v (with the enable transient), cpu_s |
| vco_swing | benches/vco_swing.py | the same oscillator in bands 0, 15 and 31 with a 15 % step of the main tail reference, at -40, 27 and 125 C | swing_error_pct (worst band), the amplitude loop's authority up and down, startup_margin, det_sensitivity_pct (27 C), hold, replica and vdd, cpu_s |
| bank_open | benches/bank_open.py | the same oscillator with each bank bit opened from closed, at tt, ff and ss at -40 and 125 C | settle_counts, the frequency left to settle at the end of the search's 16-cycle wait in fine counts (worst bit), cpu_s |
| pump | benches/pump.py | pfd, charge_pump, loop_filter, lock_detect and bias with the VCO's wells as load, eight mismatch samples a corner | phase_offset_ps (worst of vctrl 0.4, 0.9 and 1.4 V, with its parts), spur_dbc, vco_gain_mhz_per_v, cpu_s |
| blocks | benches/blocks.py | every block measured at the corner, then the model on those measurements | bandwidth_mhz, peaking_db, phase_margin_deg, lock_time_us, jitter_rms_ps with each source's share, supply pushing at four frequencies, reset pulse and slip threshold, disabled_current_ua, cpu_s |
| loop_tt | benches/loop_tt.py | the loop at tt from a phase step with the reference leading | start_error_ps, phase_error_ps, settle_drift_ps, windows_added, power_mw, the run of each figure, cpu_s |
| loop | benches/loop.py | the loop at every corner from a phase step with fb leading | start_error_ps, phase_error_ps, settle_drift_ps, windows_added, divide_ratio, correction_sign, step_error_pct, the run of each figure, cpu_s |
| logic | benches/logic.py | slake_ctrl in Icarus under cocotb, with the model's loop closed around it | failures, unknown_outputs, cpu_s |

The loop benches find their band and vctrl from short open-loop runs of the whole loop, and the first divided edge from a run of the settling deck itself. A settling run lasts three slow-tail time constants of the model at that corner, plus two windows of 20 reference cycles and a margin, or longer where the model needs longer to settle from the start error. It counts as settled when the mean phase error of its last 20 reference cycles and that of the 20 before differ by at most 1 ps (settle_drift_ps), judged only once both windows lie three slow-tail time constants past its first edge. A run that is not settled then is carried on from where it stopped, 20 reference cycles at a time (windows_added), for as long as the bench's CPU time, projected over the next window, stays within its budget of 1,400 CPU-s. Otherwise the bench exits with an error that says so and prints no figure. ngspice holds the settling deck open in pipe mode for this, and a run paused at 1 us and resumed followed an uninterrupted one within 0.12 ps of phase error (stand-in deck at tt). A whole transistor run of 2.14 us took 7,019 CPU-s at tt, over the 30 minutes allowed for one run, so the settling runs use an oscillator and divider fitted to the open-loop runs at that corner with every other block on transistors. Ten reference cycles on transistors alone give the divide ratio, the sign of the correction and the supply power. The stand-in runs at a maximum time step of 10 ps, because at 50 ps its settled error froze wherever it entered a band about one step wide (doc/failures). In the runs of `make settling` at commit d4f0d6d (doc/settling.rst, stand-in), the tt run at 10 ps and at 5 ps agree within 0.08 ps, and the ff runs started 0.15 V below and above the lock value agree within 1.11 ps. Its divider edge rises in 70 ps from 10 to 90 %, seven steps, and a kit buffer sharpens it for the PFD. Each bench prints which run gave each figure (run_settling, run_count, run_sign, run_power). Phase error is the time from each rising reference edge to the nearest rising fb edge at the PFD inputs, positive when fb lags.

The logic bench runs slake_ctrl against the model's loop on the tuning tables of tt, ss and ff (tests/cases/), which benches/tuning_cases.py writes from vco bench runs of commit a1919c3. The vco bench ran out of its time under signoff at that commit, so the decks of the bands it had not finished (bands 21 to 31 at tt, every band at ss and ff) were run with the same deck code and signoff's header of that corner, outside signoff. Its cases are lock from reset at each corner, a target that the bank cannot reach, the target swept across a band step in 1 MHz steps and past every coarse code with both count phases, vctrl held at a rail 1, 5 and 10 MHz short (lost within 20 us), a manual band 3 MHz short and vctrl clipped 0.1 to 0.3 MHz short with the slow-corner slip threshold (never locked), the pump and hold through the search, reset in mid-search, and every register.

Three planted faults stand in signoff/slake.toml, each a patch in tests/faults/ applied to a copy. fault_circuit_model_row builds R2 of one resistor segment, which the peaking row catches. fault_circuit swaps the inputs of the amplitude-loop amplifier, which a short swing run at tt catches (`python3 benches/vco_swing.py --short`), because rerunning the swing row at every corner would take about 2,200 CPU-s. fault_logic stops the clean-cycle count from restarting on a slip, which the logic bench catches.

Every device in circuits/ is one that the kit draws, so the drawn VCO core can follow its schematic. tests/test_circuits_drawable.py reads every circuit and fails on a cap_mim_m3_1 side over 30 um or a res_high_po width other than the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 um, and it must reject the two planted cases in tests/cases. Larger capacitors are parallel units, each resistor ratio string is drawn at one width, and the pump's reference resistor has the width of R2, so that Icp R2 keeps tracking. vco_core holds no .nodeset, because it would not survive extraction. The benches give the guesses of its gate-bias nodes on its nets.

With bias_en, vco_en and pump_en low, the vmid and vvar dividers are open, the vdet buffer and every reference current are off, the detector hold node is reset to vss, lock_detect holds slip high and cml_to_cmos is off. The blocks bench finds the top level's operating point in that state by source stepping alone, because gmin stepping overflowed the varactor model at ff and 125 C (doc/failures).

ngspice devices are silent in transient. The jitter and phase noise figures are estimates of the model, built from the impulse sensitivity function of the VCO and from .noise of each source at its bias point, and no figure here is the jitter of a noiseless run.
