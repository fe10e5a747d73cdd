# SLAKE

SLAKE is a 3.2 GHz integer-N charge-pump PLL for SKY130, sold as clock IP for the sampling clock of a data converter on a mixed-signal chip. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. A 100 MHz reference and a fixed divide ratio of 32 give 3.2 GHz. The oscillator is an NMOS cross-coupled LC VCO whose swing is held by an amplitude loop: a negative peak detector with a replica, an amplifier, and an auxiliary tail source. The loop keeps the tail out of the large-swing regime, where 2f0 tail noise degrades phase noise.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (circuits/), and the whole loop locks on transistors in ngspice.

## Block diagram

```
 ref 100 MHz                                                          out_p/out_n 3.2 GHz
   |                                                                        ^
   v         up/dn          vctrl                 tank_p/tank_n             |
 [pfd] ---> [charge_pump] ---> [loop_filter] ---> [vco_core + coil] ---+--> [cml_buffer] -> 100 fF per side
   ^                             ^ hold, vmid        ^ band[4:0]       |
   |                             |                   |                 v
   +--- fb 100 MHz <--- [tspc_div8] <--- [cml_to_cmos] <--- [cml_div2] <--- [cml_div2]
                          tap 200 MHz       800 MHz          1.6 GHz        3.2 GHz
 [bias]: beta multiplier, every block's reference current, vmid, vvar, vdet
```

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.spice | reference currents, pump reference as a voltage over res_high_po, vmid, vvar, vdet |
| pfd | circuits/pfd.spice | tri-state PFD of two kit flip-flops, reset delay above 150 ps |
| charge_pump | circuits/charge_pump.spice | 200 uA steering pump, replica amplifier holding the dummy node at vctrl |
| loop_filter | circuits/loop_filter.spice | R2 = 20 kohm, C1 = 36 pF, C2 = 1 pF, hold switch to vmid |
| vco_core | circuits/vco_core.spice | cross-coupled pair, main and auxiliary tails, AC-coupled varactors, 5-bit MIM bank, amplitude loop |
| coil | circuits/coil.spice | 2 nH differential pi model, Q of 11 at 3.2 GHz (not a cell) |
| cml_div2 | circuits/cml_div2.spice | CML divide-by-2, used twice |
| cml_to_cmos | circuits/cml_to_cmos.spice | 800 MHz CML to CMOS |
| tspc_div8 | circuits/tspc_div8.spice | three TSPC divide-by-2 stages, 200 MHz tap for the band search |
| cml_buffer | circuits/cml_buffer.spice | output driver into 100 fF per side |
| slake_pll | circuits/slake_pll.spice | top level, instances only |

## Results

All figures are from transistor-level schematics in ngspice, with no layout extracted, in one run of `bash .ci/run` (which runs `signoff run signoff/slake.toml`) on a clean clone of commit 787008b (an earlier run at 65fc46d gave the same figures).

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| Lowest frequency of all bands | at most 3.12 GHz | 3.005 GHz (tt 2.865, ss 2.724) | worst at ff | vco |
| Highest frequency of all bands | at least 3.28 GHz | 3.392 GHz (tt 3.534, ff 3.669) | worst at ss | vco |
| Least overlap of adjacent bands | at least 30 % | 64.4 % (tt 75.8, ff 82.5) | worst at ss | vco |
| Swing error, before and after a 15 % tail step | at most 12 % | 5.9 % | worst at ff, 27 C, of 9 runs (tt, ss, ff at -40, 27, 125 C) | vco_swing |
| Phase error at the start of the loop run | at least 200 ps | 349.9 ps | tt | loop_tt |
| Largest phase error over the last 20 reference cycles | at most 50 ps | 12.3 ps (mean 11.7 ps) | tt | loop_tt |
| Supply power in lock | at most 36 mW | 23.0 mW | tt | loop_tt |

The gain at the 3.2 GHz lock point (vctrl 0.9 V) is 64.7 MHz/V at tt (band 13), 78.9 MHz/V at ss (band 6) and 89.0 MHz/V at ff (band 22), from the same run. Each bench prints its CPU seconds (cpu_s): 1,430 to 1,490 s for the vco bench a corner, 65 to 75 s for each vco_swing run, and 1,056 s for loop_tt. The whole sign-off run took 22 minutes on 8 cores.

The rows of the specification that are not built yet (pump bench, phase-domain model, bring-up code, the loop at every corner, slake_ctrl and its flow) stand in signoff/pending with their reasons.

![VCO tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The plots are drawn by benches/plot_tuning.py and benches/plot_lock.py (`make plots`) from the run folders of `signoff run` at commit 50b1542 (tuning) and of `signoff sim signoff/slake.toml loop_tt --corner tt` at commit 5a2e127 (lock), whose figures equal those in the table.

## Setting up and running

The project needs the `signoff` command, ngspice, the SKY130 PDK under `PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest. `.ci/run` installs the Python packages and make on a fresh machine.

```
make        # signoff run signoff/slake.toml, then the results table in build/results.md
make test   # the project's own tests (pytest)
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. `make plots` redraws the tuning curves and the lock transient from the last run, and `make behavioural` runs the behavioural loop kept for debugging the loop dynamics (benches/loop_behavioural.sp).

## Verification

| Bench | Script | Cells | Figures |
|---|---|---|---|
| vco | benches/vco.py | vco_core, cml_div2, cml_buffer, bias | fmin_ghz, fmax_ghz, overlap_min_pct, gain at vmid of every band, cpu_s |
| vco_swing | benches/vco_swing.py | vco_core, cml_div2, cml_buffer, bias | swing_error_pct before and after a 15 % tail step, hold_v, replica_v, vdd_v, cpu_s |
| loop_tt | benches/loop_tt.py | every block | start_error_ps, phase_error_ps, power_mw, cpu_s |

The loop_tt bench first runs the loop open (pump idle) at two tuning voltages to find the vctrl that gives 3.2 GHz in the preset band, then once more to find the first divided edge. The closed-loop run starts from that vctrl with the reference leading by 400 ps, and runs 1.6 us with trap integration at 50 steps a VCO period. Phase error is the time from each rising reference edge to the nearest rising fb edge at the PFD inputs (positive when fb lags).

ngspice devices are silent in transient, so no figure here is random jitter. Items not met or not built yet are listed in signoff/pending, which every CI run prints.
