import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure


def main(run, output):
    whole = Path(run) / "loop" / "run.raw"
    if whole.is_file():
        vectors, kind = measure.read_raw(whole), "transistors"
        names = ("time", "v(ref)", "v(fb)", "v(xpll.vctrl)")
    else:
        vectors, kind = measure.read_raw(Path(run) / "loop_behavioural" / "run.raw"), "behavioural oscillator and dividers"
        names = ("time", "v(ref)", "v(fb)", "v(vctrl)")
    time, ref, fb, vctrl = (vectors[name] for name in names)
    level = (ref.max() + ref.min()) / 2
    edges, errors = measure.phase_errors(time, ref, fb, level)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(edges * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhspan(-50, 50, color="tab:green", alpha=0.15, label="|error| < 50 ps")
    top.set_ylabel("phase error at PFD (ps)")
    top.legend(loc="upper right")
    top.grid(True, alpha=0.3)
    bottom.plot(time * 1e6, vctrl, linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"lock transient, {kind}, {Path(run).name}")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
