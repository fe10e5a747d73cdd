import csv

import numpy as np

import measure
from simulate import Corner, cpu_seconds, run_bench, run_decks

BANDS = 32
LEVELS = (0.4, 0.8, 1.0, 1.4)
DWELL = (30e-9, 30e-9, 25e-9, 20e-9)
WINDOW = 10e-9
LOCK_VCTRL = 0.9
TARGET_HZ = 3.2e9
WORKERS = 2
STEPS = 50

# Frequency of bands 0 and 31 at vctrl 1.4 V, from vco bench runs of commit a1919c3. A crossing
# such as ss with res and cap low runs faster than its process's sign-off corner.
TOP_HZ = {
    "tt": (3.534e9, 2.932e9),
    "ss": (3.393e9, 2.770e9),
    "ff": (3.669e9, 3.096e9),
}
STEP_MARGIN = 1.02

# corners of the start kick's pulse
KICK_EDGES = (0.1e-9, 0.15e-9, 0.25e-9, 0.3e-9)

# amplitude-loop state as the vco_swing bench settles, so each run starts near its final swing
PRESET = {
    "tt": {"amp_out": 1.07, "tail": 0.91},
    "ss": {"amp_out": 0.93, "tail": 0.75},
    "ff": {"amp_out": 1.22, "tail": 1.06},
}


def level_ends():
    return np.cumsum(DWELL)


def top_frequency(corner, band):
    """Highest frequency of a band at a sign-off corner, or at the fastest of them for any other corner. The
    inverse square of the frequency is close to linear in the band code, since the bank adds equal capacitors."""
    first, last = TOP_HZ.get(corner, TOP_HZ["ff"])
    return float(np.interp(band, (0, BANDS - 1), (first ** -2, last ** -2)) ** -0.5)


def time_step(corner, band):
    """STEPS a period of the band's highest frequency at the corner, with some margin."""
    return 1 / (STEP_MARGIN * top_frequency(corner, band)) / STEPS


def clear_step(step, breakpoints, tolerance=0.05):
    """The time step to six digits, shortened 0.1 % at a time until no interval between breakpoints lies within
    tolerance of a multiple of half a step. ngspice stopped a run with 'timestep too small' where a vctrl
    corner fell on the step grid."""
    intervals = np.diff(np.unique(np.concatenate([[0.0], breakpoints])))
    while True:
        written = float(f"{step:.6g}")
        multiples = 2 * intervals / written
        if np.all(np.abs(multiples - np.round(multiples)) >= tolerance):
            return written
        step *= 0.999


def check_step(step, frequency, name):
    """Fails when a measured frequency got fewer than STEPS time steps a period."""
    if not frequency * step * STEPS <= 1:
        raise ValueError(f"{name}: {frequency / 1e9:.4f} GHz got {1 / (frequency * step):.1f} time steps a period, "
                         f"fewer than {STEPS}, so TOP_HZ is too low for this corner")


def oscillator(corner, band, vctrl, supply=None, centre_tap="vdd", preset=None):
    """The VCO with its bias, loaded by the first divider and the output buffer, started from its preset."""
    vdd = corner.vdd
    preset = PRESET.get(corner.process, PRESET["tt"]) if preset is None else preset
    supply = f"{vdd:g}" if supply is None else supply
    lines = ["* supply, references and controls", f"vdd vdd 0 {supply}", f"ven en 0 {vdd:g}",
             "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias"]
    lines += [f"vband{bit} band{bit} 0 {vdd * (band >> bit & 1):g}" for bit in range(5)]
    lines += [f"vctrl vctrl 0 {vctrl}"]

    lines += ["", "* oscillator", f"xcoil tank_p tank_n {centre_tap} coil",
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
    step = clear_step(time_step(corner.name, band), [time for time, _ in points] + [*KICK_EDGES, ends[-1]])
    lines += [".option method=trap", ".save v(tank_p) v(tank_n)", f".tran {step:.6g} {ends[-1]:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", "wrdata tank.txt v(tank_p) v(tank_n)", ".endc", ".end"]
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


def band_figures(table):
    """Gain and frequency at the lock point of every band, from the levels either side of it, and the
    overlap of each pair of adjacent bands."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(LEVELS):
        raise ValueError(f"expected a row of {len(LEVELS)} frequencies for each band")
    low, middle_low, middle_high, high = table.T
    gains = (middle_high - middle_low) / (LEVELS[2] - LEVELS[1])
    middle = middle_low + gains * (LOCK_VCTRL - LEVELS[1])
    overlaps = [overlap_pct((low[band], high[band]), (low[band + 1], high[band + 1])) for band in range(len(table) - 1)]
    return gains, middle, overlaps


def main():
    corner = Corner.from_environment()
    decks = {f"band{band:02d}": deck(corner, band) for band in range(BANDS)}
    runs = run_decks(decks, corner.folder, WORKERS, outputs=("tank.txt",))
    table = np.array([band_frequencies(runs[f"band{band:02d}"] / "tank.txt") for band in range(BANDS)])
    for band, frequencies in enumerate(table):
        check_step(time_step(corner.name, band), frequencies.max(), f"band{band:02d}")
    write_tuning(corner.folder / "tuning.csv", table)

    gains, middle, overlaps = band_figures(table)

    print(f"fmin_ghz = {table.min() / 1e9:.4f}")
    print(f"fmax_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.1f}")
    print(f"gain_min_mhz_per_v = {gains.min() / 1e6:.1f}")
    print(f"gain_max_mhz_per_v = {gains.max() / 1e6:.1f}")
    lock_band = int(np.argmin(np.abs(middle - TARGET_HZ)))
    print(f"lock_band = {lock_band}")
    print(f"lock_gain_mhz_per_v = {gains[lock_band] / 1e6:.1f}")
    print(f"fine_range_min_mhz = {(table[:, -1] - table[:, 0]).min() / 1e6:.1f}")
    for band in range(BANDS):
        print(f"gain_band{band:02d}_mhz_per_v = {gains[band] / 1e6:.1f}")
    for band in range(BANDS):
        print(f"fmid_band{band:02d}_ghz = {middle[band] / 1e9:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("vco", main)
