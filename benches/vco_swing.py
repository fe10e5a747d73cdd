import numpy as np

import measure
from simulate import Corner, cpu_seconds, run_bench, run_decks
from vco import oscillator

SET_POINT = 1.6
BAND = 15
VCTRL = 0.9
STEP_AT = 150e-9
STOP = 300e-9
WINDOW = 30e-9
EXTRA_BIAS = 3e-6
# 50 steps a period at the fast corner
STEP = 1 / 3.5e9 / 50
PROBES = ("tank_p", "tank_n", "xvco.hold", "xvco.replica", "xvco.amp_out", "xvco.tail", "vdd", "vdet")

def deck(corner):
    saved = " ".join(f"v({node})" for node in PROBES)
    lines = [f"* vco swing at {corner.name}", corner.prelude().rstrip(), ""]
    lines += ["* main tail reference up by 15 %",
              f"istep vdd ibn_vco pwl(0 0 {STEP_AT:.4g} 0 {STEP_AT + 1e-9:.4g} {EXTRA_BIAS:g})", ""]
    lines += oscillator(corner, BAND, f"{VCTRL:g}")
    lines += [".option method=trap", f".save {saved}", f".tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
              ".control", "run", f"wrdata swing.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(time, difference, stop):
    """Peak-to-peak differential swing over the whole cycles that end a window."""
    edges = measure.crossings(time, difference, 0.0)
    edges = edges[(edges >= stop - WINDOW) & (edges <= stop)]
    if edges.size < 3 or stop - edges[-1] > 3 * np.median(np.diff(edges)):
        raise ValueError(f"the oscillator stopped before {stop * 1e9:.0f} ns")
    return measure.swing_pp(time, difference, edges[0], edges[-1])


def main():
    corner = Corner.from_environment()
    run = run_decks({"swing": deck(corner)}, corner.folder, 1, outputs=("swing.txt",))["swing"]
    time, tank_p, tank_n, hold, replica, amp_out, tail, vdd, vdet = measure.read_wrdata(run / "swing.txt", len(PROBES))
    difference = tank_p - tank_n

    before = settled(time, difference, STEP_AT)
    after = settled(time, difference, STOP)
    error = max(abs(before - SET_POINT), abs(after - SET_POINT)) / SET_POINT * 100
    window = (STEP_AT - WINDOW, STEP_AT)

    print(f"swing_error_pct = {error:.2f}")
    print(f"swing_before_v = {before:.4f}")
    print(f"swing_after_v = {after:.4f}")
    for name, values in (("hold", hold), ("replica", replica), ("vdd", vdd), ("amp_out", amp_out), ("tail", tail), ("vdet", vdet)):
        print(f"{name}_v = {measure.average(time, values, *window):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("vco_swing", main)
