# Phase-domain model

The model is a Python package (numpy and scipy) that gives the loop's transfer functions, its phase noise by source and a cycle-by-cycle lock simulation from reset, band search included. It is imported from the project root as `model`. Its parameters come from the block benches at each corner, and every noise figure that it gives is an estimate built from noise densities and transfer functions.

## Parameters

`model.parameters.LoopParameters` holds the loop in SI units. `from_mapping` and `from_json` raise `ParameterError`, naming the field, for a missing, unknown, non-numeric, non-finite or out-of-range value. `nominal()` returns the design values below, with any field changed by keyword.

| Field | Design value | Meaning |
|---|---|---|
| reference_hz | 100e6 | reference frequency |
| divide | 32 | feedback divide ratio N |
| pump_up_a, pump_dn_a | 200e-6 | up and down pump currents (Icp is their mean) |
| r2_ohm, c1_f, c2_f | 20e3, 32e-12, 1.45e-12 | R2 in series with C1, and in shunt every capacitance on vctrl: the filter's C2 (0.25 pF) and the oscillator's varactor wells (`OSCILLATOR_LOAD_F`, 1.2 pF) |
| vmid_v | 0.9 | hold voltage |
| vco_gain_hz_per_v | 70e6 | VCO gain at the lock point |
| reset_pulse_s | 0.21e-9 | PFD reset pulse |
| slip_threshold_s | 0.5e-9 | pulse width above the reset pulse that counts as a slip |
| vctrl_window_v | (0.35, 1.45) | vctrl window of the lock detector |
| bias_settle_s, vco_start_s | 0.5e-6, 0.3e-6 | bias settling after bias_en, oscillator start after vco_en |

`model.tuning.TuningTable` reads the rows `band,vctrl_v,frequency_hz` that the vco bench writes to tuning.csv and raises `ParameterError` on a garbled or incomplete table. Frequency is linear between the table's levels and flat beyond its ends. `gain` is the slope of that curve, the mean of both segments at an inner level and zero beyond the ends.

## Transfer functions

The open loop is G(s) = Icp Z(s) Kvco / (N s), with Z(s) the impedance of the filter and Kvco in Hz/V. `closed_loop` returns G / (1 + G), which is the output phase over N times the reference phase and is 1 at low frequency. `error_transfer` returns 1 / (1 + G). The bandwidth is the -3 dB frequency of the closed loop above its peak, the peaking is its maximum, and the phase margin is taken where |G| = 1. `phase_step_response` gives the phase error after a unit step of reference phase, and `slow_time_constant_s` the longest time constant among the closed-loop poles. `local_gains` gives the slope of a tuning curve between neighbouring levels inside a vctrl range, and `over_gains` the bandwidth and peaking at each of a set of gains with the pump and filter held. The blocks bench uses both on its sweep of the lock band to report the bandwidth and peaking over vctrl 0.55 to 1.25 V, which gate nothing.

## Loop

`model.loop.Loop` steps the loop one reference cycle at a time. A tri-state PFD sees the reference edge at the start of the cycle and every fb edge within it. Each pump pulse, including the reset pulse with both currents on, drives the filter with a constant current, and the filter's two node voltages are advanced in closed form. The VCO phase advances by the integral of the band's frequency at vctrl plus any frequency offset, and an fb edge falls after every N VCO cycles. `cycle(band, hold, pump_en, div_reset)` returns a `Cycle`.

| Field | Meaning |
|---|---|
| vco_hz, tap_hz | mean VCO frequency over the cycle, and a sixteenth of it |
| phase_error_s | fb edge time minus reference edge time for the fb edge nearest the reference edge (positive when fb lags), NaN while the divider is held or before its first fb edge |
| up_s, dn_s | widest up and dn pulse that ended in the cycle, or the length of one still open since the cycle began |
| vctrl_v | vctrl at the end of the cycle |
| slip | an up or dn pulse longer than reset_pulse_s + slip_threshold_s, or vctrl outside vctrl_window_v |
| time_s | reference edge that starts the cycle |

With hold set, vctrl is tied to vmid and C1 charges towards it through R2. With div_reset set, fb stays low, and on the first cycle without it the divider restarts on that reference edge so that its first fb edge comes N VCO cycles plus release_delay_s later. vctrl_limits clips both filter nodes, to model a loop whose vctrl runs to a rail. An edge that comes during the PFD reset is lost, as in the circuit.

## Sequencer

`model.sequencer.Sequencer` runs the control sequence of slake_ctrl against a `Loop`, one `step()` a reference cycle, and has the register port of slake_ctrl (`read` and `write` by address). `run_from_reset` runs it from reset and returns the found band, failed, locked, the lock report time, the lock time and a per-cycle trace. The lock time is the start of the first stretch, with the pump enabled, in which |phase error| stays under 50 ps for 1 us.

`model.bringup` compiles the C bring-up code with gcc, loads it with ctypes and runs it on a `Sequencer` through the register port, one access a reference cycle: a read returns the register in its cycle and then steps, and a write steps and takes effect at the edge that ends the cycle. An exception in a callback is raised again after the C call returns.

The points below are not fixed by the control sequence and are taken as follows, so the logic must match them.

| Point | Model |
|---|---|
| closing walk order | code, then code - 1, then code + 1, each only if not yet counted at the fine window |
| both neighbours nearer | the lower code (only on a table whose frequency does not fall with the code) |
| STATUS.done | set when the search ends, before the dividers are reset |
| slip synchroniser | a slip is seen by the counters two cycles after the cycle that made it |
| loss window | 4 slips in any 16 consecutive synchronised cycles, a sliding window |
| first closed-loop window | starts two cycles after the dividers restart, the tap synchroniser's latency, so it covers one whole window |
| search failure | a zero count of the chosen band or a neighbour, or a count further from the target than a band step and a count; at code 0 or 31 on the wrong side by under a sixteenth of the target count, slip held for 1,024 cycles with the pump on |
| closed-loop failure | a window without a tap edge, with the pump off and hold closed again |
| COUNT_HI | bits 11:8 of the count taken when COUNT_LO is read |
| WINDOW outside 6 to 10 | the write is ignored |
| CTRL.enable written | a change of enable, or start, restarts the sequence from the reset state of the outputs |
| count phase | phase of tap, in tap cycles, at each divider release, where tap starts once the VCO has started |

## Noise

Phase noise is given as the single-sideband L(f) in 1/Hz, and rms jitter as sqrt(2 integral L(f) df) / (2 pi f0) over 10 kHz to 50 MHz, with f0 = N times the reference. `noise.budget` returns each source's output phase noise and jitter share and the total.

| Source | Input | Transfer to the output |
|---|---|---|
| Oscillator | ISF figures (Gamma_rms, Gamma_dc, q_max), white current noise and its 1/f corner | 1 / (1 + G) |
| OpenLoopOscillator | open-loop L(f) | 1 / (1 + G) |
| Pump | current noise in A^2/Hz, averaged over the reference cycle | 2 pi N / Icp times G / (1 + G) |
| FilterResistor | 4 k T R2 | C1 / ((C1 + C2)(1 + s R2 C1 C2 / (C1 + C2))), then Kvco / f and 1 / (1 + G) |
| TuningNode | voltage noise in V^2/Hz at a sensitivity in Hz/V | sensitivity / f and 1 / (1 + G) |
| Dividers | white edge jitter at the PFD | N times G / (1 + G) |
| Reference | the crystal figures in model/noise.py | N times G / (1 + G) |

Oscillator noise follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998), in its white and 1/f^3 regions. `impulse_sensitivity` takes the phase shift per injected charge of each kick over one cycle, with the node capacitance and amplitude that set q_max, and returns Gamma_rms, Gamma_dc and q_max.

## Figures

The loop's figures over the lock-point gains of the vco bench (56 to 90 MHz/V), Icp R2 within 5 % and the MIM capacitance within 11.5 %, with the design values above, are model estimates printed by `python3 -m model.spread`. The spread scales all of c2_f with the MIM capacitance, the varactor wells included.

| Figure | Lowest | Highest |
|---|---|---|
| Bandwidth | 1.48 MHz | 2.67 MHz |
| Peaking | 0.90 dB | 1.56 dB |
| Phase margin | 64.1 deg | 66.5 deg |
| Slow-tail time constant | 0.27 us | 0.62 us |
