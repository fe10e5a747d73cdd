import numpy as np

import measure
from simulate import run_decks

# The reference runs at 200 MHz to halve the run. slip is read 4.5 ns after each rising edge, where
# the logic would read it at 100 MHz, because at ss the flop settles only after the falling edge.
PERIOD = 5e-9
READ_AFTER = 4.5e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12
SETTLE_CYCLES = 2
SWEEP = np.arange(250e-12, 1.1e-9 + 1e-15, 50e-12)
VCTRL = 0.9


def fb_source(corner, offsets):
    """PWL feedback clock whose rising edge k lands offsets[k] after reference edge k."""
    vdd = corner.vdd
    points = [(0.0, 0.0)]
    for index, offset in enumerate(offsets):
        rise = FIRST_EDGE + index * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def deck(corner, offsets):
    vdd = corner.vdd
    stop = FIRST_EDGE + (len(offsets) - 1) * PERIOD + READ_AFTER + EDGE
    lines = [f"* lock_detect threshold {corner.name}", corner.prelude().rstrip(), ""]

    lines += ["* supply and blocks", f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", f"vctrl vctrl 0 {VCTRL:g}",
              "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias",
              "xpfd vdd 0 ref fb up upb dn dnb pfd",
              "xpump vdd 0 up upb dn dnb en ibp_cp vctrl charge_pump",
              f"vdetect vdd_detect 0 {vdd:g}", "xdetect vdd_detect 0 vdd_detect up dn vctrl slip lock_detect",
              "xload_slip slip 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]

    lines += ["", "* clocks through 50 ohm with 100 ps edges",
              f"vref ref_drive 0 pulse(0 {vdd:g} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
              "rref ref_drive ref 50", f"vfb fb_drive 0 {fb_source(corner, offsets)}", "rfb fb_drive fb 50"]

    saved = "v(ref) v(slip) i(vdetect)"
    lines += ["", ".option method=trap", f".save {saved}", f".tran 5p {stop:.6g} 0 10p",
              ".control", "run", f"wrdata slip.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def samples(path, vdd, count, read_after=READ_AFTER):
    """slip as the logic reads it, read_after each rising reference edge: True where high."""
    time, ref, slip, _ = measure.read_wrdata(path, 3)
    rises = measure.crossings(time, ref, vdd / 2, "rise")
    if rises.size < count:
        raise ValueError(f"{path}: {rises.size} rising reference edges, expected {count}")
    reads = rises[:count] + read_after
    if reads[-1] > time[-1]:
        raise ValueError(f"{path}: the run ends before the last read of slip")
    levels = np.interp(reads, time, slip)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise ValueError(f"{path}: slip is not at a logic level where it is read")
    return levels > vdd / 2


def threshold_from_sweep(offsets, slipped, dither=2):
    """Offset at which slip sets over a rising sweep: halfway between the first slipped step and the
    last clean one, or the clean step before it. Clean steps may follow the first slip by dither steps."""
    offsets, slipped = np.asarray(offsets, float), np.asarray(slipped, bool)
    if offsets.ndim != 1 or offsets.shape != slipped.shape or offsets.size < 2:
        raise ValueError("offsets and samples must be equal one-dimensional arrays of two or more points")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("the offsets must rise")
    if slipped[0]:
        raise ValueError(f"slip is set already at the smallest offset, {offsets[0] * 1e12:.0f} ps")
    if not slipped.any():
        raise ValueError(f"slip never sets up to {offsets[-1] * 1e12:.0f} ps")
    first = int(np.argmax(slipped))
    last_clean = int(np.nonzero(~slipped)[0][-1])
    if last_clean > first + dither:
        raise ValueError(f"slip clears again at {offsets[last_clean] * 1e12:.0f} ps, above the first slip at "
                         f"{offsets[first] * 1e12:.0f} ps")
    other = last_clean if last_clean > first else first - 1
    return (offsets[first] + offsets[other]) / 2


def threshold(corner, folder, workers=2, directions=("lag", "lead")):
    """Phase offsets at which slip sets with fb lagging (up wide) and leading (dn wide), in seconds,
    and the cell's mean supply current over the clean cycles that open the sweeps, in amperes. The
    current is read at the probe's 200 MHz, so it bounds the current at 100 MHz from above."""
    sweeps = {name: {"lag": SWEEP, "lead": -SWEEP}[name] for name in directions}
    decks = {}
    for name, sweep in sweeps.items():
        offsets = np.concatenate((np.zeros(SETTLE_CYCLES), sweep))
        decks[f"lock_detect_{name}"] = deck(corner, offsets)
    runs = run_decks(decks, folder, workers, outputs=["slip.txt"])
    found = {}
    for name, sweep in sweeps.items():
        path = runs[f"lock_detect_{name}"] / "slip.txt"
        slipped = samples(path, corner.vdd, SETTLE_CYCLES + sweep.size)
        found[name] = threshold_from_sweep(np.abs(sweep), slipped[SETTLE_CYCLES:])
    time, _, _, current = measure.read_wrdata(runs[f"lock_detect_{directions[0]}"] / "slip.txt", 3)
    found["current"] = -measure.average(time, current, FIRST_EDGE, FIRST_EDGE + (SETTLE_CYCLES + 2) * PERIOD)
    return found
