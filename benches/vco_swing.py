import numpy as np

import measure
from simulate import Corner, cpu_seconds, run_bench, run_decks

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

# amplitude-loop state at each corner; hold is left to the operating point, because forcing
# it moves vdet through the detector
PRESET = {
    "tt": {"amp_out": 1.07, "tail": 0.91},
    "ss": {"amp_out": 0.93, "tail": 0.75},
    "ff": {"amp_out": 1.22, "tail": 1.06},
}


def deck(corner):
    vdd = corner.vdd
    preset = PRESET.get(corner.process, PRESET["tt"])
    saved = " ".join(f"v({node})" for node in PROBES)

    lines = [f"* vco swing at {corner.name}", corner.prelude().rstrip(), ""]
    lines += ["* supply, references and controls", f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}",
              "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias"]
    lines += [f"vband{bit} band{bit} 0 {vdd * (BAND >> bit & 1):g}" for bit in range(5)]
    lines += [f"vctrl vctrl 0 {VCTRL:g}"]
    lines += ["* main tail reference up by 15 %",
              f"istep vdd ibn_vco pwl(0 0 {STEP_AT:.4g} 0 {STEP_AT + 1e-9:.4g} {EXTRA_BIAS:g})"]

    lines += ["", "* oscillator", "xcoil tank_p tank_n vdd coil",
              "xvco vdd 0 tank_p tank_n vctrl band0 band1 band2 band3 band4 en ibn_vco ibn_amp vvar vdet vco_core",
              "ikick tank_p tank_n pulse(0 1m 0.1n 50p 50p 100p 1)"]

    lines += ["", "* first divider and output buffer with their own loads",
              "xdiv vdd 0 tank_p tank_n div_p div_n ibn_div1 cml_div2", "cdiv_p div_p 0 30f", "cdiv_n div_n 0 30f",
              "xbuffer vdd 0 tank_p tank_n out_p out_n ibn_buf cml_buffer", "cout_p out_p 0 100f", "cout_n out_n 0 100f"]

    lines += ["", ".ic " + " ".join(f"v(xvco.{node})={value:g}" for node, value in preset.items())]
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
