import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.parameters import ParameterError  # noqa: E402
from model.tuning import TuningTable  # noqa: E402

TARGET_HZ = 3.2e9
VMID = 0.9


def nearest_band(table, target_hz=TARGET_HZ, vmid=VMID):
    """The band whose frequency at vmid lies nearest the target."""
    return min(table.bands, key=lambda band: abs(table.frequency(band, vmid) - target_hz))


def vctrl_for(table, band, target_hz=TARGET_HZ):
    """The tuning voltage at which a band reaches the target, from its measured levels."""
    levels = np.array(table.levels(band))
    frequencies = np.array([table.frequency(band, level) for level in levels])
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"band {band} does not tune upwards with vctrl")
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        raise ValueError(f"band {band} does not reach {target_hz / 1e9:g} GHz between "
                         f"{levels[0]:g} and {levels[-1]:g} V")
    return float(np.interp(target_hz, frequencies, levels))


def shortfall(table, band, target_hz=TARGET_HZ):
    """How far the target lies beyond the band's tuning range, positive above its top, in Hz."""
    frequencies = [table.frequency(band, level) for level in table.levels(band)]
    return target_hz - float(np.clip(target_hz, min(frequencies), max(frequencies)))


def drift(cold, hot, target_hz=TARGET_HZ):
    """Band found at each temperature end and the vctrl that the other end then needs, or, where the band no
    longer reaches the target there, how far beyond its range the target lies."""
    figures = {}
    for found, table, other, name in ((cold, cold, hot, "cold"), (hot, hot, cold, "hot")):
        band = nearest_band(found, target_hz)
        figures[f"band_{name}"] = band
        figures[f"vctrl_{name}_v"] = vctrl_for(table, band, target_hz)
        short = shortfall(other, band, target_hz)
        if short:
            figures[f"short_{name}_band_at_other_end_mhz"] = short / 1e6
        else:
            figures[f"vctrl_{name}_band_at_other_end_v"] = vctrl_for(other, band, target_hz)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cold", help="tuning.csv of the vco bench at the cold end")
    parser.add_argument("hot", help="tuning.csv of the vco bench at the hot end")
    arguments = parser.parse_args()
    try:
        figures = drift(TuningTable.from_csv(arguments.cold), TuningTable.from_csv(arguments.hot))
    except (ParameterError, ValueError) as error:
        sys.exit(f"band_drift: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
