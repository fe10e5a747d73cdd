import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import blocks_measure as bm
import measure
import oscillator_presets
import settled_gain
import vco
from simulate import ROOT, Corner, cpu_seconds, run_bench, run_decks, run_settings
from vco import KICK_EDGES, check_step, clear_step, oscillator, time_step

SET_POINT = 1.6
BANDS = (0, 15, 31)
PRESET_BAND = 15
VCTRL = 0.9
# Each run starts from its presets. The amplitude loop still rings after the start kick and after the tail
# step, most at -40 C, where the swing drifted up to 0.9 % over windows that ended 60 ns after the start
# and 85 ns after the step.
STEP_AT = 65e-9
STOP = 165e-9
WINDOW = 20e-9
# A band whose swing still moves over the window that ends at STOP is run once more up to LONG_STOP and
# read there. At ff and -40 C band 0 still rang 1.15 % over the window at 165 ns, and under 0.7 % over every
# window from 175 ns on (0.2 % from 195 ns).
LONG_STOP = 225e-9
STEP_SHARE = 0.15
DRIFT_LIMIT = 0.01
WORKERS = 2
PROBES = ("tank_p", "tank_n", "xvco.hold", "xvco.replica", "xvco.amp_out", "xvco.tail", "vdd", "vdet")
SHORT_FOLDER = ROOT / "build" / "vco_swing_short"
SHORT_CELLS = ("bias", "vco_core", "cml_div2", "cml_buffer")
SHORT_TOLERANCE = 12

# The swing decks run with the default solver first. With the drawn core, gmin stepping in band 0 at ss
# drove a varactor model out of range, and source stepping alone serves there.
SWING_SOLVERS = ("", "gminsteps=0")

# wiring added to each detector node for the set point's sensitivity, and the temperature that runs it
DETECTOR_WIRING = 5e-15
SENSITIVITY_TEMP = 27.0

# the coil's centre tap carries the whole tail current
CENTRE_TAP = "centre_tap"
FORCE_OFF = 1e12
FORCE_ON = 1.0


def deck(corner, band, ports, preset, stop=None, detector_wiring=0.0, options=SWING_SOLVERS[0], bias_block=False):
    """The band from its preset with the main tail's reference stepped up by STEP_SHARE at STEP_AT, fed from
    the bias block's measured outputs (ports), or with bias_block from the block itself."""
    stop = STOP if stop is None else stop
    extra = STEP_SHARE * ports[0]["ibn_vco"]
    saved = " ".join(f"v({node})" for node in PROBES) + " i(vtap)"
    lines = [f"* vco swing, band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    lines += [f"* main tail reference up by {STEP_SHARE * 100:g} %",
              f"istep vdd ibn_vco pwl(0 0 {STEP_AT:.4g} 0 {STEP_AT + 1e-9:.4g} {extra:.6g})", ""]
    lines += oscillator(corner, band, f"{VCTRL:g}", centre_tap=CENTRE_TAP, preset=preset,
                        ports=None if bias_block else ports, kick=oscillator_presets.KICK)
    lines += [f"vtap vdd {CENTRE_TAP} 0"]
    if detector_wiring:
        lines += ["* more wiring on each detector node",
                  f"cwire_p xvco.det_p 0 {detector_wiring:g}", f"cwire_n xvco.det_n 0 {detector_wiring:g}"]
    step = clear_step(time_step(corner.name, band), [*KICK_EDGES, STEP_AT, STEP_AT + 1e-9, stop])
    # the default solver, since with KLU the operating point overflowed the varactor model in band 15 at tt, -40 C
    lines += [" ".join([".option method=trap", options]).strip(), f".save {saved}", f".tran {step:.6g} {stop:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", f"wrdata swing.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Source stepping first, since gmin stepping drove a varactor model out of range at ff, 1.71 V and -40 C. On
# the compact core source stepping overflowed the same model at ss and -40 C in band 31 with the amplifier
# forced, and so did gmin stepping with and without 1 Tohm from every node; 2000 direct Newton iterations from
# the varactor gates' guesses (drive_nodeset) reach the same currents there without that overflow.
DRIVE_SOLVERS = ("gminsteps=0 itl1=2000", "gminsteps=0", "rshunt=1e12 gminsteps=100", "gminsteps=100")


def drive_nodeset(corner):
    """First guesses for the tank at the centre tap and the varactor gates at their bias levels."""
    gates = {f"xvco.gate_{group}_{side}": vco.GATE_BIAS_NODESET[f"var_{group}"] for group in ("hi", "lo")
             for side in "pn"}
    guesses = {"tank_p": corner.vdd, "tank_n": corner.vdd} | gates
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in guesses.items())


def drive_deck(corner, bands=BANDS, options=DRIVE_SOLVERS[0]):
    """Tail current with the amplifier at full drive and with the auxiliary tail off, and the tank's
    admittance with vco_en high and low, at the operating point that precedes oscillation."""
    vdd = corner.vdd
    dropped = ("ikick", ".ic", "* start kick")
    lines = [f"* vco drive and start-up at {corner.name}", corner.prelude().rstrip(), ""]
    lines += vco.own_enable([line for line in oscillator(corner, bands[0], f"{VCTRL:g}", centre_tap=CENTRE_TAP)
                             if not line.startswith(dropped)])
    lines += [f"vtap vdd {CENTRE_TAP} 0", f"vvco_en vco_en 0 {vdd:g}", "itest tank_n tank_p dc 0 ac 1",
              "* amplifier output held high, which turns the auxiliary tail off, through a resistor that is",
              "* open until the run closes it",
              f"vforce force 0 {vdd:g}", f"rforce xvco.amp_out force {FORCE_OFF:g}",
              drive_nodeset(corner), f".option {options}"]
    body = ["set filetype=binary"]
    for index, band in enumerate(bands):
        body += [f"alter vband{bit} dc={vdd * (band >> bit & 1):g}" for bit in range(5)]
        body += ["op", f"print i(vtap) > full{index}.txt"]
        for state, level in (("on", vdd), ("off", 0)):
            body += [f"alter vvco_en dc={level:g}", "ac lin 601 2e9 5e9",
                     "let yr = real(1 / (v(tank_p) - v(tank_n)))", "let yi = imag(1 / (v(tank_p) - v(tank_n)))",
                     f"write {state}{index}.raw yr yi"]
        body += [f"alter vvco_en dc={vdd:g}", f"alter rforce = {FORCE_ON:g}", "op", f"print i(vtap) > main{index}.txt",
                 f"alter rforce = {FORCE_OFF:g}"]
    return "\n".join(lines + [".control", *body, ".endc", ".end"]) + "\n"


def settled(time, difference, stop):
    """Peak-to-peak differential swing over the whole cycles that end a window."""
    edges = measure.crossings(time, difference, 0.0)
    edges = edges[(edges >= stop - WINDOW) & (edges <= stop)]
    if edges.size < 3 or stop - edges[-1] > 3 * np.median(np.diff(edges)):
        raise ValueError(f"the oscillator stopped before {stop * 1e9:.0f} ns")
    return measure.swing_pp(time, difference, edges[0], edges[-1])


def reading(time, difference, end):
    """Settled swing over the window that ends at end, and the swing's drift over that window."""
    return settled(time, difference, end), settled_gain.swing_drift(time, difference, end - WINDOW, end)


def after_settled(path):
    """Whether a band's run has a swing drift under DRIFT_LIMIT over the window that ends it."""
    time, tank_p, tank_n, *_ = measure.read_wrdata(path, len(PROBES) + 1)
    return settled_gain.swing_drift(time, tank_p - tank_n, time[-1] - WINDOW, time[-1]) < DRIFT_LIMIT


def unsettled(drifts):
    """Reading windows whose swing drift ({name: share of the swing}) is not under DRIFT_LIMIT, as one
    message, or an empty one when every window settled."""
    if not drifts:
        raise ValueError("no reading window was measured")
    late = [f"{name} {drift * 100:.2f} %" for name, drift in drifts.items() if not drift < DRIFT_LIMIT]
    return f"the swing still moved over {', '.join(late)}, not settled within {DRIFT_LIMIT * 100:g} %" if late else ""


def swing_error(before, after):
    """Larger distance of the two settled swings from the set point, in per cent."""
    return max(abs(before - SET_POINT), abs(after - SET_POINT)) / SET_POINT * 100


def worst_band(errors):
    """The band whose swing lies furthest from the set point."""
    if not errors:
        raise ValueError("no band was measured")
    return max(errors, key=errors.get)


def tail_current(path):
    """Current into the coil's centre tap at an operating point, in A."""
    current = bm.values_file(path, ["i(vtap)"])["i(vtap)"]
    if not np.isfinite(current) or current <= 0:
        raise ValueError(f"{path}: i(vtap) = {current:g}, so no tail current flows")
    return current


def authority(full, running, main):
    """Tail current that the amplitude loop can still add and take away, from the current at full drive,
    the running current and the current with the auxiliary tail off."""
    if not full > main > 0:
        raise ValueError(f"full drive ({full:g} A) must exceed the main tail alone ({main:g} A)")
    return full - running, running - main


def sensitivity_pct(base, wired):
    """Change of the settled swing, in per cent of the swing without the added wiring."""
    if not base > 0:
        raise ValueError(f"no swing to compare ({base:g} V)")
    return abs(wired - base) / base * 100


def start_margin(run, index):
    on = measure.read_raw(run / f"on{index}.raw")
    off = measure.read_raw(run / f"off{index}.raw")
    margin, _ = bm.startup_margin(on["frequency"].real, on["yr"].real + 1j * on["yi"].real,
                                  off["yr"].real + 1j * off["yi"].real)
    return margin


def wants_sensitivity(corner):
    return corner.temp == SENSITIVITY_TEMP


def main(bias_block=False):
    corner = Corner.from_environment()
    ports = vco.bias_ports(corner, settings=SWING_SOLVERS)
    presets = {band: oscillator_presets.preset(corner, band) for band in BANDS}
    decks = {f"band{band:02d}": lambda options, band=band: deck(corner, band, ports, presets[band], options=options,
                                                                 bias_block=bias_block) for band in BANDS}
    if wants_sensitivity(corner):
        decks["wired"] = lambda options: deck(corner, PRESET_BAND, ports, presets[PRESET_BAND], STEP_AT, DETECTOR_WIRING,
                                              options, bias_block)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        drive_job = pool.submit(run_settings, "drive", lambda options: drive_deck(corner, options=options), DRIVE_SOLVERS,
                                corner.folder)
        jobs = {name: pool.submit(run_settings, name, text, SWING_SOLVERS, corner.folder) for name, text in decks.items()}
        served = {name: job.result() for name, job in jobs.items()}
        served["drive"] = drive_job.result()
        runs = {name: place for name, (place, _) in served.items()}
    for name, (_, index) in served.items():
        print(f"solver_{name} = {index}")
    # bands still ringing at STOP, run once more to LONG_STOP
    ringing = [band for band in BANDS if not after_settled(runs[f"band{band:02d}"] / "swing.txt")]
    if ringing:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {band: pool.submit(run_settings, f"band{band:02d}_long",
                                      lambda options, band=band: deck(corner, band, ports, presets[band], LONG_STOP,
                                                                      options=options, bias_block=bias_block),
                                      SWING_SOLVERS, corner.folder) for band in ringing}
            runs |= {f"band{band:02d}": job.result()[0] for band, job in jobs.items()}
    print(f"long_runs = {len(ringing)}")
    print(f"tail_step_ua = {STEP_SHARE * ports[0]['ibn_vco'] * 1e6:.3f}")
    errors, ups, downs, margins, drifts = {}, {}, {}, {}, {}
    for index, band in enumerate(BANDS):
        time, tank_p, tank_n, *nodes, tap = measure.read_wrdata(runs[f"band{band:02d}"] / "swing.txt", len(PROBES) + 1)
        difference = tank_p - tank_n
        stop = LONG_STOP if band in ringing else STOP
        before, drifts[f"before_band{band:02d}"] = reading(time, difference, STEP_AT)
        after, drifts[f"after_band{band:02d}"] = reading(time, difference, stop)
        for end in (STEP_AT, stop):
            frequency = measure.frequency(time, difference, 0.0, end - WINDOW, end)
            check_step(time_step(corner.name, band), frequency, f"band{band:02d}")
        errors[band] = swing_error(before, after)
        running = measure.average(time, tap, stop - WINDOW, stop)
        full = tail_current(runs["drive"] / f"full{index}.txt")
        main_only = tail_current(runs["drive"] / f"main{index}.txt")
        ups[band], downs[band] = authority(full, running, main_only)
        margins[band] = start_margin(runs["drive"], index)
        print(f"swing_error_band{band:02d}_pct = {errors[band]:.2f}")
        print(f"swing_before_band{band:02d}_v = {before:.4f}")
        print(f"swing_after_band{band:02d}_v = {after:.4f}")
        print(f"drift_before_band{band:02d}_pct = {drifts[f'before_band{band:02d}'] * 100:.3f}")
        print(f"drift_after_band{band:02d}_pct = {drifts[f'after_band{band:02d}'] * 100:.3f}")
        print(f"tail_band{band:02d}_ma = {running * 1e3:.3f}")
        print(f"authority_up_band{band:02d}_ma = {ups[band] * 1e3:.3f}")
        print(f"authority_down_band{band:02d}_ma = {downs[band] * 1e3:.3f}")
        print(f"startup_margin_band{band:02d} = {margins[band]:.3f}")
        if band == PRESET_BAND:
            window = (STEP_AT - WINDOW, STEP_AT)
            for name, values in zip(("hold", "replica", "amp_out", "tail", "vdd", "vdet"), nodes):
                print(f"{name}_v = {measure.average(time, values, *window):.4f}")
            if wants_sensitivity(corner):
                time, tank_p, tank_n, *_ = measure.read_wrdata(runs["wired"] / "swing.txt", len(PROBES) + 1)
                wired, drifts["wired"] = reading(time, tank_p - tank_n, STEP_AT)
                print(f"drift_wired_pct = {drifts['wired'] * 100:.3f}")
                print(f"det_sensitivity_pct = {sensitivity_pct(before, wired):.2f}")
    if message := unsettled(drifts):
        raise ValueError(message)

    worst = worst_band(errors)
    print(f"swing_error_pct = {errors[worst]:.2f}")
    print(f"swing_worst_band = {worst}")
    print(f"authority_up_min_ma = {min(ups.values()) * 1e3:.3f}")
    print(f"authority_down_min_ma = {min(downs.values()) * 1e3:.3f}")
    print(f"startup_margin = {min(margins.values()):.3f}")
    print(f"startup_band = {min(margins, key=margins.get)}")
    print(f"drift_max_pct = {max(drifts.values()) * 100:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def short_corner(folder):
    """The typical corner without signoff: the kit's own corner library and the schematics as they stand."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f'.lib "{kit}/libs.tech/combined/sky130.lib.spice" tt\n.temp 27\n')
    cells = [kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"]
    cells += [ROOT / "circuits" / f"{cell}.spice" for cell in SHORT_CELLS]
    netlist.write_text("".join(f'.include "{path}"\n' for path in cells))
    return Corner("tt", "tt", 1.8, 27.0, header, netlist, folder)


def short():
    """Band 15 at tt up to the tail step, with and without more detector wiring: fails when the swing is off
    its set point."""
    corner = short_corner(SHORT_FOLDER)
    for name in ("bias_ports", "bias_ports_1", "short", "short_wired"):
        (corner.folder / name).mkdir(exist_ok=True)
        (corner.folder / name / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    ports = vco.bias_ports(corner, settings=SWING_SOLVERS)
    preset = oscillator_presets.preset(corner, PRESET_BAND)
    decks = {"short": deck(corner, PRESET_BAND, ports, preset, STEP_AT),
             "short_wired": deck(corner, PRESET_BAND, ports, preset, STEP_AT, DETECTOR_WIRING)}
    runs = run_decks(decks, corner.folder, WORKERS, outputs=("swing.txt",))
    swings, drifts = {}, {}
    for name, run in runs.items():
        time, tank_p, tank_n, *_ = measure.read_wrdata(run / "swing.txt", len(PROBES) + 1)
        swings[name], drifts[name] = reading(time, tank_p - tank_n, STEP_AT)
    error = swing_error(swings["short"], swings["short"])
    print(f"swing_v = {swings['short']:.4f}")
    print(f"swing_error_pct = {error:.2f}")
    print(f"det_sensitivity_pct = {sensitivity_pct(swings['short'], swings['short_wired']):.2f}")
    print(f"drift_max_pct = {max(drifts.values()) * 100:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if error > SHORT_TOLERANCE:
        sys.exit(f"vco_swing: swing off its set point by {error:.1f} %")
    if message := unsettled(drifts):
        sys.exit(f"vco_swing: {message}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--short"]:
        run_bench("vco_swing", short)
    elif sys.argv[1:] in ([], ["--bias-block"]):
        run_bench("vco_swing", lambda: main(bias_block=bool(sys.argv[1:])))
    else:
        sys.exit("usage: vco_swing.py [--short | --bias-block]")
