import numpy as np

import measure
import vco
from simulate import Corner, ROOT, SimulationError, cpu_seconds, run_bench, run_decks

REFERENCE_HZ = 100e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
STEP = 1 / TARGET_HZ / 50
RELEASE = 2e-9
PROBE_STOP = 100e-9
RUN_STOP = 1.6e-6
LEAD = 400e-12
SETTLED_CYCLES = 20
PROBE_VCTRL = (0.75, 1.05)

# band code from the vco bench and the pump trims as they settle at vctrl = 0.9 V
PRESET = {
    "tt": {"band": 13, "nodes": {"xpump.trim_n": 0.719, "xpump.comp_n": 0.719, "xpump.trim_p": 1.277, "xpump.comp_p": 1.277}},
}


def deck(corner, band, vctrl, ref_delay, pump_on, stop, saved, output):
    preset = PRESET[corner.name]["nodes"]
    vdd = corner.vdd
    lines = [f"* loop_tt {corner.name}", corner.prelude().rstrip(), f'.include "{ROOT / "circuits" / "slake_pll.spice"}"', ""]

    lines += ["* supplies and controls", f"vdd vdd 0 {vdd}"]
    controls = {f"band{bit}": vdd * (band >> bit & 1) for bit in range(5)}
    controls |= {"bias_en": vdd, "vco_en": vdd, "pump_en": vdd if pump_on else 0, "hold": 0, "holdb": vdd}
    for name, level in controls.items():
        lines += [f"v{name} {name}_drive 0 {level:g}", f"r{name} {name}_drive {name} 1k"]
    lines += [f"vdiv_rst div_rst_drive 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {vdd})", "rdiv_rst div_rst_drive div_rst_n 1k"]

    lines += ["", "* reference through 50 ohm with 100 ps edges",
              f"vref ref_drive 0 pulse(0 {vdd} {ref_delay:g} 100p 100p {0.5 / REFERENCE_HZ - 100e-12:g} {1 / REFERENCE_HZ:g})",
              "rref ref_drive ref 50"]

    lines += ["", "* start-up kick across the tank", "ikick xpll.tank_n xpll.tank_p pulse(0 2m 0 50p 50p 200p 1)"]

    lines += ["", "* loads", "xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
              "xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7"]
    for node in ("tap", "up", "dn"):
        lines.append(f"xload_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2")

    lines += ["", "xpll vdd 0 ref band0 band1 band2 band3 band4 bias_en vco_en pump_en hold holdb div_rst_n out_p out_n fb tap up dn slake_pll"]
    initial = {"xpll.vctrl": vctrl, "xpll.xfilter.c1_top": vctrl, "xpll.xpump.dummy": vctrl, "up": 0, "dn": 0}
    initial |= {f"xpll.xvco.{node}": value for node, value in vco.PRESET[corner.process].items()}
    initial |= {f"xpll.{node}": value for node, value in preset.items()}
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items())]

    lines += ["", ".option method=trap", ".save " + " ".join(saved), f".tran {STEP:.4g} {stop:g} 0 {STEP:.4g}",
              ".control", "run", f"wrdata {output} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(corner, band, runs):
    """Frequency and first divided edge with the pump idle, for each preset tuning voltage."""
    saved = ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(fb)"]
    decks = {name: deck(corner, band, vctrl, 1.0, pump_on, PROBE_STOP, saved, "probe.txt") for name, (vctrl, pump_on) in runs.items()}
    found = {}
    for name, folder in run_decks(decks, corner.folder, workers=len(decks), outputs=["probe.txt"]).items():
        time, tank_p, tank_n, fb = measure.read_wrdata(folder / "probe.txt", 3)
        edges = measure.crossings(time, fb, corner.vdd / 2)
        if edges.size == 0:
            raise SimulationError(f"{name}: the divider gave no edge within {PROBE_STOP:g} s")
        found[name] = measure.frequency(time, tank_p - tank_n, 0.0, 0.6 * PROBE_STOP, PROBE_STOP), edges[0]
    return found


def main():
    corner = Corner.from_environment()
    band = PRESET[corner.name]["band"]

    low, high = probe(corner, band, {"probe_low": (PROBE_VCTRL[0], False), "probe_high": (PROBE_VCTRL[1], False)}).values()
    gain = (high[0] - low[0]) / (PROBE_VCTRL[1] - PROBE_VCTRL[0])
    if gain <= 0:
        raise SimulationError(f"frequency falls with vctrl in band {band} ({gain / 1e6:.1f} MHz/V)")
    vctrl = PROBE_VCTRL[0] + (TARGET_HZ - low[0]) / gain
    if not 0.4 <= vctrl <= 1.4:
        raise SimulationError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz only at vctrl = {vctrl:.3f} V")
    _, first_edge = probe(corner, band, {"probe_start": (vctrl, True)})["probe_start"]

    saved = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vdd)"]
    folder = run_decks({"loop": deck(corner, band, vctrl, first_edge - LEAD, True, RUN_STOP, saved, "loop.txt")},
                       corner.folder, outputs=["loop.txt"])["loop"]
    time, ref, fb, vctrl_wave, current = measure.read_wrdata(folder / "loop.txt", 4)
    edges, errors = measure.phase_errors(time, ref, fb, corner.vdd / 2)
    if edges.size < SETTLED_CYCLES + 10:
        raise SimulationError(f"only {edges.size} reference edges in the run")
    settled = slice(-SETTLED_CYCLES, None)
    start, stop = edges[-SETTLED_CYCLES - 1], edges[-1]

    print(f"band = {band}")
    print(f"gain_mhz_per_v = {gain / 1e6:.4g}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"vctrl_final_v = {measure.average(time, vctrl_wave, start, stop):.4f}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"phase_error_ps = {np.abs(errors[settled]).max() * 1e12:.2f}")
    print(f"mean_error_ps = {errors[settled].mean() * 1e12:.2f}")
    print(f"power_mw = {measure.average_power(time, current, corner.vdd, start, stop) * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("loop_tt", main)
