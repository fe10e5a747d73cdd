import csv
import math
import sys

import numpy as np

import measure
from simulate import Corner, cpu_seconds, run_bench, run_decks

BANDS = 32
# Both ends of a band are runs of their own from the band's preset levels, one after the other in one
# ngspice process, since a step of vctrl within a run kicks the varactor gate levels and the frequency
# then creeps for some 40 ns. From the presets the frequency at 15 ns lay within 0.5 MHz of that at 60 ns
# in bands 0 and 31 at tt, ss and ff.
LEVELS = (0.4, 1.4)
STOP = 16e-9
WINDOW = 5e-9
LOCK_VCTRL = 0.9
TARGET_HZ = 3.2e9
WORKERS = 2
STEPS = 50

# Frequency of bands 0 and 31 at vctrl 1.4 V, from vco bench runs of the schematic with the bank on
# vdet. A crossing such as ss with res and cap low runs faster than its process's sign-off corner.
TOP_HZ = {
    "tt": (3.582e9, 2.982e9),
    "ss": (3.428e9, 2.801e9),
    "ff": (3.719e9, 3.153e9),
}
STEP_MARGIN = 1.02

# corners of the start kick's pulse
KICK_EDGES = (0.1e-9, 0.15e-9, 0.25e-9, 0.3e-9)

# The operating point starts near the varactor gate bias, given on vco_core's labelled nets, because
# newton steps of the bias amplifier from elsewhere drive the varactor models out of range.
GATE_BIAS_NODESET = {"var_hi": 1.5, "var_fb": 1.2, "var_lo": 0.69, "vb_gate": 0.85}

# devices held to the 1.98 V rating, as drain, gate and source nets of the oscillator fixture
RATING_V = 1.98
RATED = {"pair_p": ("tank_p", "tank_n", "xvco.tail"), "pair_n": ("tank_n", "tank_p", "xvco.tail"),
         "tail_main": ("xvco.tail", "ibn_vco", "0"), "tail_aux": ("xvco.tail", "xvco.aux_gate", "0")}
RATED |= {f"bank{bit}_{side}": (f"xvco.bank{bit}_{side}", f"band{bit}", "0") for bit in range(5) for side in "pn"}
# the start kick and the preset swing are no part of the circuit
STRESS_START = 10e-9

# vco_en from low, band 0, with the bias block already on
ENABLE_AT = 5e-9
ENABLE_STOP = 600e-9
ENABLE_STEPS = 25
ENABLE_KICK = 100e-6
# The run counts only once the swing has come up to half its set point and stopped moving.
STARTED_SWING = 0.8
STARTED_WINDOW = 20e-9
STARTED_CHANGE = 0.05

# amplitude-loop state as the vco_swing bench settles, so each run starts near its final swing
PRESET = {
    "tt": {"amp_out": 1.17, "tail": 0.97},
    "ss": {"amp_out": 1.01, "tail": 0.78},
    "ff": {"amp_out": 1.33, "tail": 1.13},
}


def top_frequency(corner, band):
    """Highest frequency of a band at a sign-off corner, or at the fastest of them for any other corner. The
    inverse square of the frequency is close to linear in the band code, since the bank adds equal capacitors."""
    first, last = TOP_HZ.get(corner, TOP_HZ["ff"])
    return float(np.interp(band, (0, BANDS - 1), (first ** -2, last ** -2)) ** -0.5)


def time_step(corner, band):
    """STEPS a period of the band's highest frequency at the corner, with some margin."""
    return 1 / (STEP_MARGIN * top_frequency(corner, band)) / STEPS


def clear_step(step, breakpoints, tolerance=0.05):
    """The time step cut to six digits, shortened 0.1 % at a time until no interval between breakpoints lies
    within tolerance of a multiple of half a step. ngspice stopped a run with 'timestep too small' where a
    vctrl corner fell on the step grid."""
    intervals = np.diff(np.unique(np.concatenate([[0.0], breakpoints])))
    while True:
        scale = 10.0 ** (5 - math.floor(math.log10(step)))
        written = float(f"{math.floor(step * scale) / scale:.6g}")
        multiples = 2 * intervals / written
        if np.all(np.abs(multiples - np.round(multiples)) >= tolerance):
            return written
        step *= 0.999


def check_step(step, frequency, name):
    """Fails when a measured frequency got fewer than STEPS time steps a period."""
    if not frequency * step * STEPS <= 1:
        raise ValueError(f"{name}: {frequency / 1e9:.4f} GHz got {1 / (frequency * step):.1f} time steps a period, "
                         f"fewer than {STEPS}, so TOP_HZ is too low for this corner")


def oscillator(corner, band, vctrl, supply=None, centre_tap="vdd", preset=None, ports=None, kick=1e-3):
    """The VCO with its bias, loaded by the first divider and the output buffer, started from its preset.
    With ports, the bias block's measured outputs (bias_ports) feed it in place of the block itself."""
    vdd = corner.vdd
    preset = PRESET.get(corner.process, PRESET["tt"]) if preset is None else preset
    supply = f"{vdd:g}" if supply is None else supply
    lines = ["* supply, references and controls", f"vdd vdd 0 {supply}", f"ven en 0 {vdd:g}"]
    lines += (["xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias"]
              if ports is None else bias_outputs(*ports))
    lines += [f"vband{bit} band{bit} 0 {vdd * (band >> bit & 1):g}" for bit in range(5)]
    lines += [f"vctrl vctrl 0 {vctrl}"]

    lines += ["", "* oscillator", f"xcoil tank_p tank_n {centre_tap} coil",
              "xvco vdd 0 tank_p tank_n vctrl band0 band1 band2 band3 band4 en ibn_vco ibn_amp vvar vdet vco_core"]
    lines += ["* start kick", f"ikick tank_p tank_n pulse(0 {kick:g} 0.1n 50p 50p 100p 1)"]

    lines += ["", "* first divider and output buffer with their own loads",
              "xdiv vdd 0 tank_p tank_n div_p div_n ibn_div1 cml_div2", "cdiv_p div_p 0 30f", "cdiv_n div_n 0 30f",
              "xbuffer vdd 0 tank_p tank_n out_p out_n ibn_buf cml_buffer", "cout_p out_p 0 100f", "cout_n out_n 0 100f"]

    return lines + ["", nodeset(), ".ic " + " ".join(f"v(xvco.{node})={value:g}" for node, value in preset.items())]


# The bias block's outputs that the fixture uses. Its op is cheap, while its devices make up about a third
# of each time step of an oscillator run, so the long runs feed the oscillator from its measured outputs.
BIAS_PORTS = ("ibn_vco", "ibn_amp", "ibn_div1", "ibn_buf")
BIAS_LEVELS = ("vvar", "vdet")
UNIT_CURRENT = 0.5e-6
COPY = "sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def mirror(net, current):
    """A current into net from a pfet copy of a diode, in 0.5 uA units of w=1 l=2, so the port sees a copy's
    resistance and capacitance."""
    units = max(1, round(current / UNIT_CURRENT))
    diode = f"{net}_diode"
    return [f"iref_{net} {diode} 0 {current:.6g}", f"xdiode_{net} {diode} {diode} vdd vdd {COPY} m={units}",
            f"xcopy_{net} {net} {diode} vdd vdd {COPY} m={units}"]


def bias_outputs(currents, vvar, vdet):
    """The bias block's outputs as the oscillator sees them: each reference current through a pfet copy,
    vvar behind the block's 1.2 Mohm and 11 pF, and vdet behind its buffer's output impedance."""
    lines = ["* bias block's outputs"]
    for net, current in currents.items():
        lines += mirror(net, current)
    lines += [f"vvar_source vvar_source 0 {vvar:.6g}", "rvar vvar_source vvar 1.2meg", "cvar vvar 0 11p"]
    # The vdet buffer's closed-loop output impedance, fitted to the bias block's at tt: 29 ohm at dc,
    # rising to 3 kohm near 10 MHz where its loop gain runs out, then its 5.5 pF.
    lines += [f"vdet_source vdet_source 0 {vdet:.6g}", "rdet vdet_source vdet_loop 29", "ldet vdet_loop vdet 51u",
              "rdet_damp vdet_loop vdet 3k", "cdet vdet 0 5.5p"]
    return lines


def ports_deck(corner, band=15):
    """Operating point of the fixture with each bias output through a sense source."""
    lines = [f"* bias outputs at {corner.name}", corner.prelude().rstrip(), ""]
    for line in oscillator(corner, band, f"{LOCK_VCTRL:g}"):
        if line.startswith("xbias "):
            fields = line.split()
            line = " ".join(f"bias_{field}" if field in BIAS_PORTS + BIAS_LEVELS else field for field in fields)
            lines += [line] + [f"vsense_{net} bias_{net} {net} 0" for net in BIAS_PORTS + BIAS_LEVELS]
        elif not line.startswith((".ic", "ikick")):
            lines.append(line)
    printed = [f"i(vsense_{net})" for net in BIAS_PORTS] + [f"v({net})" for net in BIAS_LEVELS] + ["v(vmid)"]
    return "\n".join(lines + [".control", "set num_threads=1", "op", f"print {' '.join(printed)} > ports.txt",
                              ".endc", ".end"]) + "\n"


def bias_ports(corner, folder=None, settings=("",)):
    """The bias block's output currents and levels at the corner, from the fixture's operating point. A run
    that stops on the varactor model's overflow is run again with the next solver setting."""
    import blocks_measure
    from simulate import run_settings, with_options
    run, _ = run_settings("bias_ports", lambda options: with_options(ports_deck(corner), options), settings,
                          folder or corner.folder, ("ports.txt",))
    names = [f"i(vsense_{net})" for net in BIAS_PORTS] + [f"v({net})" for net in BIAS_LEVELS]
    found = blocks_measure.values_file(run / "ports.txt", names)
    currents = {net: found[f"i(vsense_{net})"] for net in BIAS_PORTS}
    if not all(0 < current < 1e-3 for current in currents.values()):
        raise ValueError(f"bias outputs out of range: {currents}")
    return currents, found["v(vvar)"], found["v(vdet)"]


def bias_vmid(folder):
    """vmid from the bias_ports run in folder, the level at which the band search holds vctrl."""
    import blocks_measure
    vmid = blocks_measure.values_file(folder / "bias_ports" / "ports.txt", ["v(vmid)"])["v(vmid)"]
    if not 0.5 < vmid < 1.3:
        raise ValueError(f"vmid is {vmid:.4g} V, out of range")
    return vmid


def nodeset(instance="xvco"):
    return ".nodeset " + " ".join(f"v({instance}.{node})={value:g}" for node, value in GATE_BIAS_NODESET.items())


def own_enable(lines):
    """The fixture with vco_core on its own enable, vco_en, apart from the bias block's."""
    return [line.replace(" en ibn_vco ibn_amp vvar vdet vco_core", " vco_en ibn_vco ibn_amp vvar vdet vco_core")
            for line in lines]


def stress_nets():
    return sorted({net for nets in RATED.values() for net in nets if net != "0"})


def device_stress(vectors, start=0.0):
    """Largest |vgd|, |vgs| and |vds| of each rated device from start on, by device, from vectors keyed v(net)."""
    time = np.asarray(vectors["time"]).real
    kept = time >= start
    if kept.sum() < 2:
        raise ValueError(f"fewer than two points after {start:g} s")

    def level(net):
        if net == "0":
            return np.zeros(kept.sum())
        if f"v({net})" not in vectors:
            raise ValueError(f"no v({net}) in the run")
        values = np.asarray(vectors[f"v({net})"]).real[kept]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"v({net}) is not finite")
        return values

    found = {}
    for device, (drain, gate, source) in RATED.items():
        drain, gate, source = level(drain), level(gate), level(source)
        found[device] = float(max(np.abs(gate - drain).max(), np.abs(gate - source).max(), np.abs(drain - source).max()))
    return found


def started(vectors, name="enable"):
    """Settled differential swing at the end of an enable run, which must have come up and stopped moving."""
    time = np.asarray(vectors["time"]).real
    difference = np.asarray(vectors["v(tank_p)"]).real - np.asarray(vectors["v(tank_n)"]).real
    stop = time[-1]
    last = measure.swing_pp(time, difference, stop - STARTED_WINDOW, stop)
    before = measure.swing_pp(time, difference, stop - 2 * STARTED_WINDOW, stop - STARTED_WINDOW)
    if last < STARTED_SWING or abs(last - before) > STARTED_CHANGE * last:
        raise ValueError(f"{name}: the oscillator had not settled by {stop * 1e9:.0f} ns "
                         f"({before:.3f} V and then {last:.3f} V peak to peak)")
    return last


def enable_deck(corner, band=0, ports=None):
    """vco_en raised with real edges while the bias block runs, for the stress of the start. The bias block
    stays on throughout, so its measured outputs (ports) may stand in for it."""
    lines = [f"* vco enable, band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    dropped = ("ikick", ".ic", "* start kick")
    lines += own_enable([line for line in oscillator(corner, band, "0.9", ports=ports) if not line.startswith(dropped)])
    lines += [f"vvco vco_drive 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 100e-12:g} {corner.vdd:g})", "rvco vco_drive vco_en 1k",
              "* a small kick in place of the noise that starts a real oscillator",
              f"ikick tank_p tank_n pulse(0 {ENABLE_KICK:g} {ENABLE_AT + 1e-9:g} 50p 50p 100p 1)"]
    step = 1 / (STEP_MARGIN * top_frequency(corner.name, band)) / ENABLE_STEPS
    saved = " ".join(f"v({net})" for net in stress_nets())
    lines += [".option method=trap", f".save {saved}", f".tran {step:.6g} {ENABLE_STOP:g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", "set filetype=binary", f"write enable.raw {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(corner, band, ports=None):
    """Band at each end of its tuning range in turn, fed from the bias block's measured outputs."""
    import oscillator_presets
    lines = [f"* vco band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    lines += oscillator(corner, band, f"{LEVELS[0]:g}", ports=ports, kick=oscillator_presets.KICK,
                        preset=oscillator_presets.preset(corner, band))
    step = clear_step(time_step(corner.name, band), [*KICK_EDGES, STOP])
    saved = " ".join(f"v({net})" for net in stress_nets())
    lines += [".option method=trap", f".save {saved}", f".tran {step:.6g} {STOP:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "set filetype=binary"]
    for index, level in enumerate(LEVELS):
        lines += ([] if index == 0 else [f"alter vctrl dc={level:g}"]) + ["run", f"write {label(level)}.raw {saved}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def end_frequency(vectors, name="band"):
    """Tank frequency over the window that ends a run, and the swing's drift over it."""
    import settled_gain
    time = np.asarray(vectors["time"]).real
    difference = np.asarray(vectors["v(tank_p)"]).real - np.asarray(vectors["v(tank_n)"]).real
    if time[-1] < STOP * (1 - 1e-6):
        raise ValueError(f"{name}: the run ends at {time[-1]:g} s, before {STOP:g} s")
    frequency = measure.frequency(time, difference, 0.0, STOP - WINDOW, STOP)
    if STOP - measure.crossings(time, difference, 0.0)[-1] > 3 / frequency:
        raise ValueError(f"{name}: the oscillator stopped before {STOP * 1e9:.0f} ns")
    return frequency, settled_gain.swing_drift(time, difference, STOP - WINDOW, STOP)


def label(level):
    return f"tank_{level:.1f}".replace(".", "v")


def write_tuning(path, table, extra=None):
    """Tuning curves as rows of band, vctrl_v, frequency_hz: every band at LEVELS, and the levels of extra
    ({band: (levels, frequencies)}) in rising vctrl."""
    rows = {band: dict(zip(LEVELS, frequencies)) for band, frequencies in enumerate(table)}
    for band, (levels, frequencies) in (extra or {}).items():
        rows[band] |= dict(zip(levels, frequencies))
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["band", "vctrl_v", "frequency_hz"])
        for band, points in rows.items():
            for level in sorted(points):
                writer.writerow([band, f"{level:.4f}", f"{points[level]:.6e}"])


def overlap_pct(upper, lower):
    """Shared part of two tuning ranges as a share of their mean width."""
    shared = min(upper[1], lower[1]) - max(upper[0], lower[0])
    width = ((upper[1] - upper[0]) + (lower[1] - lower[0])) / 2
    if width <= 0:
        raise ValueError("a band does not tune upwards with vctrl")
    return 100 * shared / width


def band_figures(table):
    """Mean gain of every band over its tuning range, and the overlap of each pair of adjacent bands."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(LEVELS):
        raise ValueError(f"expected a row of {len(LEVELS)} frequencies for each band")
    low, high = table.T
    gains = (high - low) / (LEVELS[1] - LEVELS[0])
    overlaps = [overlap_pct((low[band], high[band]), (low[band + 1], high[band + 1])) for band in range(len(table) - 1)]
    return gains, overlaps


def lock_band(table, target=TARGET_HZ):
    """The band whose tuning range is most nearly centred on the target."""
    table = np.asarray(table, float)
    return int(np.argmin(np.abs(table.mean(axis=1) - target)))


def searched_band(read, candidate, vmid, table, bands=BANDS):
    """The band that the band search settles on, as read by read(band) -> (reading, lock vctrl, gain),
    starting from candidate. The neighbour towards vmid is read too when the candidate's lock point lies more
    than half a band step from vmid. The search's last comparison counts both bands with vctrl held at vmid,
    so the band kept is the one whose frequency at vmid, offset from the target by its gain times the distance
    of its lock point from vmid, lies nearest the target. Returns the band and its reading, lock vctrl and gain."""
    table = np.asarray(table, float)
    found = {candidate: read(candidate)}
    _, vctrl, gain = found[candidate]
    # a higher code is a slower band, which reaches the target at a higher vctrl
    neighbour = candidate - 1 if vctrl > vmid else candidate + 1
    if 0 <= neighbour < bands:
        step = abs(table[candidate].mean() - table[neighbour].mean()) / gain
        if abs(vctrl - vmid) > step / 2:
            found[neighbour] = read(neighbour)
    band = min(found, key=lambda key: abs(found[key][1] - vmid) * found[key][2])
    return band, *found[band]


def main(bias_block=False):
    """Every band's tuning range, the lock band's settled gain and the stress, fed from the bias block's
    measured outputs, or with bias_block from the block itself."""
    import settled_gain
    corner = Corner.from_environment()
    measured = bias_ports(corner)
    vmid = bias_vmid(corner.folder)
    ports = None if bias_block else measured
    decks = {"enable": enable_deck(corner, ports=ports)} | {f"band{band:02d}": deck(corner, band, ports) for band in range(BANDS)}
    runs = run_decks(decks, corner.folder, WORKERS)
    table, drifts, stress = [], [], {}
    for band in range(BANDS):
        row = []
        for level in LEVELS:
            vectors = measure.read_raw(runs[f"band{band:02d}"] / f"{label(level)}.raw")
            row.append(end_frequency(vectors, f"band{band:02d} at {level:g} V"))
            for device, value in device_stress(vectors, STRESS_START).items():
                stress[device] = max(stress.get(device, 0.0), value)
        table.append([frequency for frequency, _ in row])
        drifts.append([drift for _, drift in row])
    table, drifts = np.array(table), np.array(drifts)
    for band, frequencies in enumerate(table):
        check_step(time_step(corner.name, band), frequencies.max(), f"band{band:02d}")
    enable = measure.read_raw(runs["enable"] / "enable.raw")
    started(enable)
    starting = device_stress(enable)

    gains, overlaps = band_figures(table)
    locked, reading, vctrl, gain = searched_band(
        lambda band: settled_gain.measure_band(corner, band, vmid, ports, TARGET_HZ, name=f"gain_band{band:02d}"),
        lock_band(table), vmid, table)
    write_tuning(corner.folder / "tuning.csv", table, {locked: (reading.levels, reading.frequencies)})

    print(f"fmin_ghz = {table.min() / 1e9:.4f}")
    print(f"fmax_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.1f}")
    print(f"range_drift_max_pct = {drifts.max() * 100:.3f}")
    print(f"mean_gain_min_mhz_per_v = {gains.min() / 1e6:.1f}")
    print(f"mean_gain_max_mhz_per_v = {gains.max() / 1e6:.1f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"lock_band = {locked}")
    for name, value in settled_gain.figures("lock_", reading, vctrl, gain).items():
        print(f"{name} = {value}")
    print(f"fine_range_min_mhz = {(table[:, 1] - table[:, 0]).min() / 1e6:.1f}")
    for band in range(BANDS):
        print(f"mean_gain_band{band:02d}_mhz_per_v = {gains[band] / 1e6:.1f}")

    running, start = max(stress.values()), max(starting.values())
    print(f"stress_v = {max(running, start):.4f}")
    print(f"stress_bands_v = {running:.4f}")
    print(f"stress_enable_v = {start:.4f}")
    for group in ("pair", "tail", "bank"):
        print(f"stress_{group}_v = {max(max(found[name] for name in found if name.startswith(group)) for found in (stress, starting)):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    if sys.argv[1:] in ([], ["--bias-block"]):
        run_bench("vco", lambda: main(bias_block=bool(sys.argv[1:])))
    else:
        sys.exit("usage: vco.py [--bias-block]")
