import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_tuning(path):
    curves = {}
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["frequency_hz"])))
    return curves


def main(run, output):
    curves = read_tuning(Path(run) / "tuning.csv")
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for band, points in sorted(curves.items()):
        voltages, frequencies = zip(*sorted(points))
        axes.plot(voltages, [frequency / 1e9 for frequency in frequencies], linewidth=0.8, color=plt.cm.viridis(band / 31))
    axes.axhspan(3.12, 3.28, color="tab:red", alpha=0.12, label="3.12 to 3.28 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning, 32 bands on transistors, {Path(run).name}")
    axes.legend(loc="upper left")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
