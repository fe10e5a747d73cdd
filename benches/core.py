import numpy as np

import measure
import vco
from simulate import ROOT, Corner, cpu_seconds, run_bench, run_decks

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
