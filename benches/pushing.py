import numpy as np

import measure
from simulate import run_decks
from vco import oscillator

REPORTED = {"100k": 1e5, "1m": 1e6, "10m": 1e7, "100m": 1e8}
GROUPS = {"hi": ("gate_hi_p", "gate_hi_n"), "lo": ("gate_lo_p", "gate_lo_n")}
STEP_V = 0.05
INJECTION = 4e-6
SETTLE = 60e-9
DWELL = 30e-9
WINDOW = 10e-9
DWELLS = ("nominal", "gate_hi", "gate_lo", "well", "supply", "nominal_end")
# 50 steps a period a little above the lock point
STEP = 1 / 3.3e9 / 50
NOISE_START = 1e3
NOISE_STOP = 1e8

_measured = {}


def dwell_ends():
    return SETTLE + DWELL * np.arange(len(DWELLS))


def stepped(level, high, dwells):
    """A pwl source at level, raised by high over the named dwells."""
    ends = dwell_ends()
    points = [(0.0, level)]
    for index in range(1, len(DWELLS)):
        before = level + high * (DWELLS[index - 1] in dwells)
        after = level + high * (DWELLS[index] in dwells)
        if after != before:
            points += [(ends[index - 1], before), (ends[index - 1] + 0.2e-9, after)]
    return "pwl(" + " ".join(f"{time:.4g} {value:.6g}" for time, value in points) + ")"


def gate_nodes():
    return [f"xvco.{node}" for group in GROUPS.values() for node in group]


def transient_deck(corner, band, vctrl, offset=0.0, stop=None):
    """The oscillator at vdd + offset, with the gate groups, the well and the supply stepped in turn."""
    vdd = corner.vdd + offset
    stop = dwell_ends()[-1] if stop is None else stop
    saved = ["v(tank_p)", "v(tank_n)"] + [f"v({node})" for node in gate_nodes()]
    lines = [f"* vco pushing steps, band {band} at {corner.name}, vdd {vdd:g}", corner.prelude().rstrip(), ""]
    lines += ["* gate groups raised by a small injected current"]
    for group, nodes in GROUPS.items():
        lines += [f"i{node} 0 xvco.{node} {stepped(0.0, INJECTION, (f'gate_{group}',))}" for node in nodes]
    lines += [""]
    lines += oscillator(corner, band, stepped(vctrl, STEP_V, ("well",)), supply=stepped(vdd, STEP_V, ("supply",)))
    lines += [".option method=trap", ".save " + " ".join(saved), f".tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
              ".control", "run", "wrdata steps.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(corner, band, vctrl):
    saved = [f"v({node})" for node in gate_nodes()] + ["v(tank_p)", "v(tank_n)"]
    lines = [f"* vco supply transfers, band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    lines += oscillator(corner, band, f"{vctrl:g}", supply=f"dc {corner.vdd:g} ac 1")
    lines += [".control", "ac dec 10 1 1e9", "wrdata transfer.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, band, vctrl, weights):
    terms = [f"{weights[group]:.6g}*(v(xvco.{nodes[0]})+v(xvco.{nodes[1]}))/2" for group, nodes in GROUPS.items()]
    lines = [f"* varactor bias noise, band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    lines += oscillator(corner, band, f"{vctrl:g}", supply=f"dc {corner.vdd:g} ac 1")
    lines += ["", "* gate groups weighted by their share of the tuning sensitivity", "btune tune 0 v=" + " + ".join(terms)]
    lines += [".control", f"noise v(tune) vdd dec 10 {NOISE_START:g} {NOISE_STOP:g}", "setplot noise1",
              "wrdata noise.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dwell_figures(path, dwells=DWELLS):
    """Frequency and mean gate-group voltages over the window that ends each dwell."""
    time, tank_p, tank_n, *gates = measure.read_wrdata(path, 2 + len(gate_nodes()))
    difference = tank_p - tank_n
    edges = measure.crossings(time, difference, 0.0)
    figures = {}
    for name, end in zip(dwells, dwell_ends()):
        start = end - WINDOW
        frequency = measure.frequency(time, difference, 0.0, start, end)
        if end - edges[edges <= end][-1] > 3 / frequency:
            raise ValueError(f"{path.parent.name}: the oscillator stopped before {end * 1e9:.0f} ns")
        row = {"frequency": frequency}
        for index, group in enumerate(GROUPS):
            pair = gates[2 * index:2 * index + 2]
            row[group] = sum(measure.average(time, values, start, end) for values in pair) / 2
        figures[name] = row
    return figures


def sensitivities(figures, raised):
    """Frequency sensitivities in Hz/V to each gate group, the well and the supply apart from the gates,
    solved from every dwell at once. A slow drift of the amplitude loop is solved for with them, and the
    gates are taken as they were measured, since an injected step decays through vvar for some 100 ns.
    The whole supply at dc comes from the run at the raised supply."""
    if set(figures) != set(DWELLS) or "nominal" not in raised:
        raise ValueError("a dwell of the pushing run is missing")
    first = figures["nominal"]
    rows, shifts = [], []
    for name, end in zip(DWELLS, dwell_ends()):
        row = figures[name]
        gates = [row[group] - first[group] for group in GROUPS]
        rows.append([1.0, end - dwell_ends()[0], *gates, STEP_V * (name == "well"), STEP_V * (name == "supply")])
        shifts.append(row["frequency"])
    for group in GROUPS:
        moved = figures[f"gate_{group}"][group] - first[group]
        if abs(moved) < 0.2 * STEP_V:
            raise ValueError(f"the {group} gates moved by only {moved * 1e3:.2f} mV under the injected current")
    try:
        solved = np.linalg.solve(np.array(rows), np.array(shifts))
    except np.linalg.LinAlgError:
        raise ValueError("the pushing dwells do not separate the gate groups") from None
    found = dict(zip(("base", "drift", *GROUPS, "well", "direct"), solved))
    found["supply"] = (raised["nominal"]["frequency"] - first["frequency"]) / STEP_V
    return found


def read_transfers(path):
    """Complex transfers from vdd of each gate group and of the tank common mode, with their frequencies."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    count = len(gate_nodes()) + 2
    if table.shape[0] < 2 or table.shape[1] != 3 * count or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {3 * count} finite columns and two or more rows, found {table.shape}")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    vectors = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]
    transfers = {group: (vectors[2 * index] + vectors[2 * index + 1]) / 2 for index, group in enumerate(GROUPS)}
    transfers["tank"] = (vectors[-2] + vectors[-1]) / 2
    return frequency, transfers


def transfer_at(frequency, transfer, point):
    index = np.argmin(np.abs(np.log(frequency / point)))
    if abs(frequency[index] / point - 1) > 1e-3:
        raise ValueError(f"no transfer computed at {point:g} Hz")
    return transfer[index]


def supply_pushing(frequency, transfers, found, point):
    """Frequency change per volt of vdd at one frequency, with the well held by the loop filter. The part
    that does not pass through the varactor gates is taken as flat, because the tank, the bank and the
    bias currents follow vdd far above 100 MHz."""
    terms = [found[group] * transfer_at(frequency, transfers[group], point) for group in GROUPS]
    return complex(sum(terms) + found["direct"])


def measured(corner, folder, band, vctrl, workers=2):
    key = (corner.name, str(folder), band, vctrl)
    if key not in _measured:
        decks = {"pushing_steps": transient_deck(corner, band, vctrl),
                 "pushing_raised": transient_deck(corner, band, vctrl, STEP_V, SETTLE),
                 "pushing_ac": ac_deck(corner, band, vctrl)}
        runs = run_decks(decks, folder, workers)
        for name, output in (("pushing_steps", "steps.txt"), ("pushing_raised", "steps.txt"), ("pushing_ac", "transfer.txt")):
            if not (runs[name] / output).is_file():
                raise ValueError(f"{name}: no {output} written; see {runs[name] / 'run.log'}")
        figures = dwell_figures(runs["pushing_steps"] / "steps.txt")
        raised = dwell_figures(runs["pushing_raised"] / "steps.txt", DWELLS[:1])
        _measured[key] = (sensitivities(figures, raised), read_transfers(runs["pushing_ac"] / "transfer.txt"))
    return _measured[key]


def pushing(corner, folder, band, vctrl, workers=2):
    """Transfer from vdd to VCO frequency at a lock point in MHz/V, at 100 kHz, 1, 10 and 100 MHz, and at dc
    both from the transfers and from two runs at supplies 50 mV apart."""
    found, (frequency, transfers) = measured(corner, folder, band, vctrl, workers)
    result = {f"pushing_{name}_mhz_per_v": abs(supply_pushing(frequency, transfers, found, point)) / 1e6
              for name, point in REPORTED.items()}
    result["pushing_dc_model_mhz_per_v"] = supply_pushing(frequency, transfers, found, frequency[0]).real / 1e6
    result["pushing_dc_measured_mhz_per_v"] = found["supply"] / 1e6
    result["gain_mhz_per_v"] = found["well"] / 1e6
    result["gate_hi_mhz_per_v"] = found["hi"] / 1e6
    result["gate_lo_mhz_per_v"] = found["lo"] / 1e6
    result["direct_mhz_per_v"] = found["direct"] / 1e6
    return result


def read_noise(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise ValueError(f"{path}: expected two columns of finite, non-negative noise, found {table.shape}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return table[:, 0], table[:, 1] ** 2


def varactor_bias_noise(corner, folder, band, vctrl):
    """Noise of the varactor gate bias as one source on the tuning node: frequency, V^2/Hz, and its Hz/V."""
    found, _ = measured(corner, folder, band, vctrl)
    weights = {group: found[group] / found["well"] for group in GROUPS}
    run = run_decks({"pushing_noise": noise_deck(corner, band, vctrl, weights)}, folder, 1)["pushing_noise"]
    frequency, psd = read_noise(run / "noise.txt")
    return frequency, psd, found["well"]

