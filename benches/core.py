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

# the bias block's pfet copies, in 0.5 uA units of w=1 l=2, so each port sees a copy's resistance and capacitance
UNIT_CURRENT = 0.5e-6
COPY = "sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
CURRENTS = {"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}

# vvar is four sixths of vdd behind the bias block's 1.2 Mohm and 11 pF
VVAR_SHARE = 4 / 6
VDET = 1.0


def mirror(net, current):
    units = round(current / UNIT_CURRENT)
    diode = f"{net}_diode"
    return [f"iref_{net} {diode} 0 {current:g}", f"xdiode_{net} {diode} {diode} vdd vdd {COPY} m={units}",
            f"xcopy_{net} {net} {diode} vdd vdd {COPY} m={units}"]


def bias_outputs(corner):
    lines = ["* bias block's outputs"]
    for net, current in CURRENTS.items():
        lines += mirror(net, current)
    lines += [f"vvar_source vvar_source 0 {VVAR_SHARE * corner.vdd:.4g}", "rvar vvar_source vvar 1.2meg", "cvar vvar 0 11p"]
    # The vdet buffer's closed-loop output impedance, fitted to the bias block's at tt: 29 ohm at dc,
    # rising to 3 kohm near 10 MHz where its loop gain runs out, then its 5.5 pF.
    lines += [f"vdet_source vdet_source 0 {VDET:g}", "rdet vdet_source vdet_loop 29", "ldet vdet_loop vdet 51u",
              "rdet_damp vdet_loop vdet 3k", "cdet vdet 0 5.5p"]
    return lines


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
