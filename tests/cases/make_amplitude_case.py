#!/usr/bin/env python3
"""Writes the run files that the blocks bench's amplitude-loop noise assembly reads, from known transfers and
densities, into the folder given (tests/test_amplitude_noise.py writes them to a temporary folder). The oscillator runs at 1 GHz with four samples a cycle, so that each step
run stays small, and each step moves its frequency through TRANSFERS.

    python3 tests/cases/make_amplitude_case.py FOLDER
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import blocks_measure as bm  # noqa: E402

CARRIER_HZ = 1e9
SAMPLES_PER_CYCLE = 4
TAIL_REFERENCE_A = 20e-6
PORTS = ({"ibn_vco": TAIL_REFERENCE_A}, 1.2, 1.0)
TAP_V, VDET_V = 0.6, 1.0
STEPS = {"tail": blocks.TAIL_STEP_SHARE * TAIL_REFERENCE_A, "set_point": 0.01, "vdet": 0.01}
TRANSFERS = {"tail": bm.LoopTransfer(1.5e10, 3e11, 14e-9, 4e-9),
             "set_point": bm.LoopTransfer(-5e7, 0.0, 12e-9, 10e-9),
             "vdet": bm.LoopTransfer(3e7, -2e7, 15e-9, 20e-9)}
# output-referred device densities (V/rtHz) at the offsets, and the gains that refer them
TAIL_GAIN = 60.0
TAIL_DEVICES = {"onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8": 2e-10, "onoise.m.xvco.xbias_main.msky130_fd_pr__nfet_01v8": 1e-10,
                "onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_01v8": 5e-9}
VDET_DENSITY = 2e-7
SET_POINT_GAIN = 50.0
SET_POINT_DEVICES = {"onoise.m.xvco.xdet_p.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
                     "onoise.m.xvco.xota_a.msky130_fd_pr__nfet_01v8": 2e-6,
                     "onoise_r.xvco.xra.x0.rbody": 1e-6, "onoise.m.xvco.xvb_tail.msky130_fd_pr__nfet_01v8": 3e-5}


def write_raw(path, names, columns, plot="Noise Spectral Density Curves", complex_values=False):
    points = len(columns[0])
    header = ["Title: * written by tests/cases/make_amplitude_case.py", f"Plotname: {plot}", f"Flags: {'complex' if complex_values else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack(columns)
    if complex_values:
        table = np.stack([table.real, table.imag], axis=-1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def flicker(level):
    """A density with a 1/f part below 1 MHz, on the offsets."""
    return level * np.sqrt(1 + 1e6 / blocks.OFFSETS)


def step_run(folder, source):
    time = np.arange(0, blocks.LOOP_STEP_STOP + 1e-12, 1 / CARRIER_HZ / SAMPLES_PER_CYCLE)
    step_at = blocks.LOOP_STEP_AT + blocks.LOOP_STEP_EDGE / 2
    frequency = np.full_like(time, CARRIER_HZ)
    tap, vdet = np.full_like(time, TAP_V), np.full_like(time, VDET_V)
    if source != "reference":
        after = time > step_at
        frequency[after] += STEPS[source] * TRANSFERS[source].step(time[after] - step_at)
        if source == "set_point":
            tap[after] += STEPS[source]
        if source == "vdet":
            vdet[after] += STEPS[source]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    # a triangle, straight through every zero crossing, so that interpolating between samples finds it exactly
    half = 0.4 * 2 / np.pi * np.arcsin(np.sin(phase))
    write_raw(folder / f"loop_{source}" / "step.raw", ["time", *blocks.LOOP_SAVED], [time, 1.8 + half, 1.8 - half, tap, vdet],
              plot="Transient Analysis")


def write_case(folder):
    folder = Path(folder)
    for source in ("reference", *blocks.LOOP_SOURCES):
        step_run(folder, source)
    offsets = blocks.OFFSETS
    devices = {name: flicker(level) for name, level in TAIL_DEVICES.items()}
    total = np.sqrt(sum(density ** 2 for density in devices.values()))
    write_raw(folder / "tail_noise" / "tail.raw", ["frequency", "onoise_spectrum", "inoise_spectrum", *devices],
              [offsets, total, total / TAIL_GAIN, *devices.values()])
    write_raw(folder / "tail_noise" / "vdet.raw", ["frequency", "onoise_spectrum"], [offsets, flicker(VDET_DENSITY)])
    devices = {name: flicker(level) for name, level in SET_POINT_DEVICES.items()}
    total = np.sqrt(sum(density ** 2 for density in devices.values()))
    write_raw(folder / "set_point_noise" / "set_point.raw", ["frequency", "onoise_spectrum", "inoise_spectrum", *devices],
              [offsets, total, total, *devices.values()])
    (folder / "set_point_noise" / "balance.txt").write_text(
        "v(xvco.amp_out) = 1.0e+00\nv(xvco.hold) = 1.301e+00\nv(xvco.replica) = 1.300e+00\n")
    gain = np.full(offsets.shape, SET_POINT_GAIN, complex)
    write_raw(folder / "set_point_noise" / "gain.raw", ["frequency", "gr", "gi"], [offsets, gain.real, gain.imag])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_amplitude_case.py FOLDER")
    write_case(sys.argv[1])
