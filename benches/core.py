import re

import numpy as np

import measure
import vco
from simulate import BRANCHES, COIL, ROOT, Corner, cpu_seconds, run_bench, run_decks

# band code and tuning voltage at each end of the range
ENDS = {"fmin": (31, 0.4), "fmax": (0, 1.4)}
# the schematic's swing settles from the presets within 90 ns at every corner
STOP = 150e-9
WINDOW = 10e-9
DRIFT = 2e-4
WORKERS = 2
PROBES = ("tank_p", "tank_n")

# the bias block's nominal outputs
CURRENTS = {"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}
# vvar is four sixths of vdd
VVAR_SHARE = 4 / 6
VDET = 1.0


# the tank's Q is given at the lock frequency
LOCK_HZ = 3.2e9
COIL_SIDE = re.compile(r"^l_p \S+ \S+ (\S+)\s*$.*^r_p \S+ \S+ (\S+) tc1=(\S+) tc2=(\S+)\s*$", re.M | re.S)


def coil_side(path=COIL):
    """Inductance, resistance at 27 C and the resistance's tc1 and tc2 of one half of the coil."""
    found = COIL_SIDE.search(path.read_text())
    try:
        return tuple(float(value) for value in found.groups())
    except (AttributeError, ValueError):
        raise ValueError(f"{path}: no l_p and r_p lines with plain numbers") from None


def at_temperature(resistance, tc1, tc2, temp):
    rise = temp - 27.0
    return resistance * (1 + tc1 * rise + tc2 * rise ** 2)


def tank_q(coil, lines, side, temp, frequency=LOCK_HZ):
    """Series Q of one half of the coil, with its tank line in series where lines is given."""
    inductance, resistance, tc1, tc2 = coil
    resistance = at_temperature(resistance, tc1, tc2, temp)
    if lines is not None:
        inductance += lines[f"tank_line_l_{side}"]
        resistance += at_temperature(lines[f"tank_line_r_{side}"], lines["tank_line_tc1"], lines["tank_line_tc2"], temp)
    return 2 * np.pi * frequency * inductance / resistance


def bias_outputs(corner):
    return vco.bias_outputs(CURRENTS, VVAR_SHARE * corner.vdd, VDET)


def deck(corner, band, vctrl):
    """The core alone in the vco bench's fixture, with its bias block replaced by the bench's sources."""
    lines = [f"* vco core, band {band} at vctrl {vctrl:g} V, {corner.name}", corner.prelude().rstrip(),
             *(f'.include "{ROOT / "circuits" / name}.spice"' for name in ("cml_div2", "cml_buffer")), ""]
    lines += [line for line in vco.oscillator(corner, band, f"{vctrl:g}") if not line.startswith("xbias ")]
    lines += ["", *bias_outputs(corner)]
    step = vco.clear_step(vco.time_step(corner.name, band), [*vco.KICK_EDGES, STOP])
    saved = " ".join(f"v({net})" for net in PROBES)
    lines += [".option method=trap", f".save {saved}", f".tran {step:.6g} {STOP:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", "set filetype=binary", f"write core.raw {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_frequency(vectors, name):
    """Frequency over the last window of a run whose swing and frequency have both settled, and its swing."""
    swing = vco.started(vectors, name)
    time = np.asarray(vectors["time"]).real
    difference = np.asarray(vectors["v(tank_p)"]).real - np.asarray(vectors["v(tank_n)"]).real
    stop = time[-1]
    frequency = measure.frequency(time, difference, 0.0, stop - WINDOW, stop)
    before = measure.frequency(time, difference, 0.0, stop - 2 * WINDOW, stop - WINDOW)
    if stop - measure.crossings(time, difference, 0.0)[-1] > 3 / frequency:
        raise ValueError(f"{name}: the oscillator stopped before {stop * 1e9:.0f} ns")
    if abs(frequency - before) > DRIFT * frequency:
        raise ValueError(f"{name}: the frequency still moved from {before / 1e9:.4f} to {frequency / 1e9:.4f} GHz "
                         f"by {stop * 1e9:.0f} ns")
    return frequency, swing


def main():
    corner = Corner.from_environment()
    lines, coil = corner.tank_lines(), coil_side()
    for side in "pn":
        resistance = at_temperature(lines[f"tank_line_r_{side}"], lines["tank_line_tc1"], lines["tank_line_tc2"], corner.temp)
        print(f"tank_line_{side}_ph = {lines[f'tank_line_l_{side}'] * 1e12:.1f}")
        print(f"tank_line_{side}_ohm = {resistance:.3f}")
    print(f"tank_lines_drawn = {int(corner.drawn_core())}")
    wiring = corner.branches()
    for key in BRANCHES:
        resistance = at_temperature(wiring[f"branch_r_{key}"], wiring["branch_tc1"], wiring["branch_tc2"], corner.temp)
        print(f"branch_{key}_ph = {wiring[f'branch_l_{key}'] * 1e12:.1f}")
        print(f"branch_{key}_ohm = {resistance:.3f}")
    print(f"coil_q = {min(tank_q(coil, None, side, corner.temp) for side in 'pn'):.2f}")
    print(f"coil_q_with_lines = {min(tank_q(coil, lines, side, corner.temp) for side in 'pn'):.2f}")

    decks = {end: deck(corner, band, vctrl) for end, (band, vctrl) in ENDS.items()}
    runs = run_decks(decks, corner.folder, WORKERS, outputs=("core.raw",))
    for end, (band, _) in ENDS.items():
        frequency, swing = settled_frequency(measure.read_raw(runs[end] / "core.raw"), end)
        vco.check_step(vco.time_step(corner.name, band), frequency, end)
        print(f"{end}_ghz = {frequency / 1e9:.4f}")
        print(f"{end}_swing_v = {swing:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("core", main)
