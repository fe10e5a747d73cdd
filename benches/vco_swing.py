import os
import sys
from pathlib import Path

import numpy as np

import measure
from simulate import ROOT, Corner, cpu_seconds, run_bench, run_decks
from vco import KICK_EDGES, check_step, clear_step, oscillator, time_step

SET_POINT = 1.6
BANDS = (0, 15, 31)
PRESET_BAND = 15
VCTRL = 0.9
STEP_AT = 140e-9
STOP = 250e-9
WINDOW = 20e-9
EXTRA_BIAS = 3e-6
WORKERS = 2
PROBES = ("tank_p", "tank_n", "xvco.hold", "xvco.replica", "xvco.amp_out", "xvco.tail", "vdd", "vdet")
SHORT_FOLDER = ROOT / "build" / "vco_swing_short"
SHORT_CELLS = ("bias", "vco_core", "cml_div2", "cml_buffer")
SHORT_TOLERANCE = 12


def deck(corner, band, stop=STOP):
    saved = " ".join(f"v({node})" for node in PROBES)
    lines = [f"* vco swing, band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    lines += ["* main tail reference up by 15 %",
              f"istep vdd ibn_vco pwl(0 0 {STEP_AT:.4g} 0 {STEP_AT + 1e-9:.4g} {EXTRA_BIAS:g})", ""]
    lines += oscillator(corner, band, f"{VCTRL:g}")
    step = clear_step(time_step(corner.name, band), [*KICK_EDGES, STEP_AT, STEP_AT + 1e-9, stop])
    # the default solver, since with KLU the operating point overflowed the varactor model in band 15 at tt, -40 C
    lines += [".option method=trap", f".save {saved}", f".tran {step:.6g} {stop:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", f"wrdata swing.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(time, difference, stop):
    """Peak-to-peak differential swing over the whole cycles that end a window."""
    edges = measure.crossings(time, difference, 0.0)
    edges = edges[(edges >= stop - WINDOW) & (edges <= stop)]
    if edges.size < 3 or stop - edges[-1] > 3 * np.median(np.diff(edges)):
        raise ValueError(f"the oscillator stopped before {stop * 1e9:.0f} ns")
    return measure.swing_pp(time, difference, edges[0], edges[-1])


def swing_error(before, after):
    """Larger distance of the two settled swings from the set point, in per cent."""
    return max(abs(before - SET_POINT), abs(after - SET_POINT)) / SET_POINT * 100


def worst_band(errors):
    """The band whose swing lies furthest from the set point."""
    if not errors:
        raise ValueError("no band was measured")
    return max(errors, key=errors.get)


def main():
    corner = Corner.from_environment()
    decks = {f"band{band:02d}": deck(corner, band) for band in BANDS}
    runs = run_decks(decks, corner.folder, WORKERS, outputs=("swing.txt",))
    errors = {}
    for band in BANDS:
        time, tank_p, tank_n, *nodes = measure.read_wrdata(runs[f"band{band:02d}"] / "swing.txt", len(PROBES))
        difference = tank_p - tank_n
        before = settled(time, difference, STEP_AT)
        after = settled(time, difference, STOP)
        for end in (STEP_AT, STOP):
            frequency = measure.frequency(time, difference, 0.0, end - WINDOW, end)
            check_step(time_step(corner.name, band), frequency, f"band{band:02d}")
        errors[band] = swing_error(before, after)
        print(f"swing_error_band{band:02d}_pct = {errors[band]:.2f}")
        print(f"swing_before_band{band:02d}_v = {before:.4f}")
        print(f"swing_after_band{band:02d}_v = {after:.4f}")
        if band == PRESET_BAND:
            window = (STEP_AT - WINDOW, STEP_AT)
            for name, values in zip(("hold", "replica", "amp_out", "tail", "vdd", "vdet"), nodes):
                print(f"{name}_v = {measure.average(time, values, *window):.4f}")

    worst = worst_band(errors)
    print(f"swing_error_pct = {errors[worst]:.2f}")
    print(f"swing_worst_band = {worst}")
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
    """One run at tt, band 15, up to the tail step: fails when the swing is off its set point."""
    corner = short_corner(SHORT_FOLDER)
    place = corner.folder / "short"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    run = run_decks({"short": deck(corner, PRESET_BAND, STEP_AT)}, corner.folder, 1, outputs=("swing.txt",))["short"]
    time, tank_p, tank_n, *_ = measure.read_wrdata(run / "swing.txt", len(PROBES))
    swing = settled(time, tank_p - tank_n, STEP_AT)
    error = swing_error(swing, swing)
    print(f"swing_v = {swing:.4f}")
    print(f"swing_error_pct = {error:.2f}")
    if error > SHORT_TOLERANCE:
        sys.exit(f"vco_swing: swing off its set point by {error:.1f} %")


if __name__ == "__main__":
    run_bench("vco_swing", short if sys.argv[1:] == ["--short"] else main)
