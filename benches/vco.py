import csv

import numpy as np

import measure
from simulate import Corner, cpu_seconds, run_bench, run_decks

BANDS = 32
LEVELS = (0.4, 0.8, 0.9, 1.0, 1.4)
DWELL = (40e-9, 40e-9, 30e-9, 30e-9, 40e-9)
WINDOW = 10e-9
# 50 steps a period of the fastest band at the fast corner
STEP = 1 / 3.8e9 / 50
WORKERS = 4

# amplitude-loop state as the vco_swing bench settles, so each run starts near its final swing
PRESET = {
    "tt": {"amp_out": 1.07, "tail": 0.91},
    "ss": {"amp_out": 0.93, "tail": 0.75},
    "ff": {"amp_out": 1.22, "tail": 1.06},
}


def level_ends():
    return np.cumsum(DWELL)


def oscillator(corner, band, vctrl):
    """The VCO with its bias, loaded by the first divider and the output buffer, started from its preset."""
    vdd = corner.vdd
    preset = PRESET.get(corner.process, PRESET["tt"])
    lines = ["* supply, references and controls", f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}",
             "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias"]
    lines += [f"vband{bit} band{bit} 0 {vdd * (band >> bit & 1):g}" for bit in range(5)]
    lines += [f"vctrl vctrl 0 {vctrl}"]

    lines += ["", "* oscillator", "xcoil tank_p tank_n vdd coil",
              "xvco vdd 0 tank_p tank_n vctrl band0 band1 band2 band3 band4 en ibn_vco ibn_amp vvar vdet vco_core"]
    lines += ["* start kick", "ikick tank_p tank_n pulse(0 1m 0.1n 50p 50p 100p 1)"]

    lines += ["", "* first divider and output buffer with their own loads",
              "xdiv vdd 0 tank_p tank_n div_p div_n ibn_div1 cml_div2", "cdiv_p div_p 0 30f", "cdiv_n div_n 0 30f",
              "xbuffer vdd 0 tank_p tank_n out_p out_n ibn_buf cml_buffer", "cout_p out_p 0 100f", "cout_n out_n 0 100f"]

    return lines + ["", ".ic " + " ".join(f"v(xvco.{node})={value:g}" for node, value in preset.items())]


def deck(corner, band):
    ends = level_ends()
    points = [(0.0, LEVELS[0])]
    for end, before, after in zip(ends[:-1], LEVELS[:-1], LEVELS[1:]):
        points += [(end, before), (end + 0.2e-9, after)]
    lines = [f"* vco band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    lines += oscillator(corner, band, "pwl(" + " ".join(f"{time:.4g} {level:g}" for time, level in points) + ")")
    lines += [".option method=trap", ".save v(tank_p) v(tank_n)", f".tran {STEP:.4g} {ends[-1]:.4g} 0 {STEP:.4g}",
              ".control", "run", "wrdata tank.txt v(tank_p) v(tank_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_frequencies(path):
    time, tank_p, tank_n = measure.read_wrdata(path, 2)
    difference = tank_p - tank_n
    edges = measure.crossings(time, difference, 0.0)
    found = []
    for end in level_ends():
        frequency = measure.frequency(time, difference, 0.0, end - WINDOW, end)
        if end - edges[edges <= end][-1] > 3 / frequency:
            raise ValueError(f"{path.parent.name}: the oscillator stopped before {end * 1e9:.0f} ns")
        found.append(frequency)
    return found


def write_tuning(path, table):
    """Tuning curves as rows of band, vctrl_v, frequency_hz."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["band", "vctrl_v", "frequency_hz"])
        for band, frequencies in enumerate(table):
            for level, frequency in zip(LEVELS, frequencies):
                writer.writerow([band, f"{level:g}", f"{frequency:.6e}"])


def overlap_pct(upper, lower):
    """Shared part of two tuning ranges as a share of their mean width."""
    shared = min(upper[1], lower[1]) - max(upper[0], lower[0])
    width = ((upper[1] - upper[0]) + (lower[1] - lower[0])) / 2
    if width <= 0:
        raise ValueError("a band does not tune upwards with vctrl")
    return 100 * shared / width


def main():
    corner = Corner.from_environment()
    decks = {f"band{band:02d}": deck(corner, band) for band in range(BANDS)}
    runs = run_decks(decks, corner.folder, WORKERS, outputs=("tank.txt",))
    table = np.array([band_frequencies(runs[f"band{band:02d}"] / "tank.txt") for band in range(BANDS)])
    write_tuning(corner.folder / "tuning.csv", table)

    low, middle_low, middle, middle_high, high = (table[:, index] for index in range(len(LEVELS)))
    gains = (middle_high - middle_low) / (LEVELS[3] - LEVELS[1])
    overlaps = [overlap_pct((low[band], high[band]), (low[band + 1], high[band + 1])) for band in range(BANDS - 1)]

    print(f"fmin_ghz = {table.min() / 1e9:.4f}")
    print(f"fmax_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.1f}")
    print(f"gain_min_mhz_per_v = {gains.min() / 1e6:.1f}")
    print(f"gain_max_mhz_per_v = {gains.max() / 1e6:.1f}")
    for band in range(BANDS):
        print(f"gain_band{band:02d}_mhz_per_v = {gains[band] / 1e6:.1f}")
    for band in range(BANDS):
        print(f"fmid_band{band:02d}_ghz = {middle[band] / 1e9:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("vco", main)
