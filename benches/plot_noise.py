import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SUFFIX = "_dbc_per_hz"
# the sources that reach the frequency through the amplitude loop, drawn dashed
AMPLITUDE_LOOP = ("vco_tail_reference", "vco_vdet", "vco_detector", "vco_amplifier", "vco_set_point_divider")


def read_phase_noise(path):
    """Offsets and each source's L(f) in dBc/Hz from the blocks bench's phase_noise.csv."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or "offset_hz" not in rows[0]:
        raise ValueError(f"{path} holds no offset_hz column or no rows")
    names = [name for name in rows[0] if name.endswith(SUFFIX)]
    if not names:
        raise ValueError(f"{path} holds no source column")
    try:
        offsets = [float(row["offset_hz"]) for row in rows]
        levels = {name[:-len(SUFFIX)]: [float(row[name]) for row in rows] for name in names}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    return offsets, levels


def line_style(name):
    return "--" if name in AMPLITUDE_LOOP else "-"


def main(run, output):
    offsets, levels = read_phase_noise(Path(run) / "phase_noise.csv")
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=80)
    colours = plt.get_cmap("tab20").colors
    for index, (name, level) in enumerate(levels.items()):
        if name == "total":
            axes.semilogx(offsets, level, color="black", linewidth=2.0, label="total")
        else:
            axes.semilogx(offsets, level, color=colours[index % len(colours)], linewidth=1.0,
                          linestyle=line_style(name), label=name.replace("_", " "))
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(top=max(max(level) for level in levels.values()) + 5,
                  bottom=min(min(level) for level in levels.values() if max(level) > -200) - 5)
    axes.set_title(f"Closed-loop phase noise by source, model estimate, {Path(run).name}")
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
