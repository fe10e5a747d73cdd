import dataclasses
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import loop
import measure
import settled_gain
import vco
from simulate import Corner, SimulationError, cpu_seconds, run_bench, run_decks, run_settings

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 4e-9
EDGE = 100e-12
WINDOW_LEAD = 3e-9
# At ss a 30 ps step moved the offset by 2 ps against 10 ps, and 15 ps agrees with 10 ps.
MAX_STEP = 15e-12
# fb offset of each reference cycle at the drive, positive when fb lags. The first two cycles give a first
# estimate of the zero, and the last two are placed either side of it.
OFFSETS = (60e-12, -60e-12)
STRADDLE = (15e-12, -15e-12)
CYCLES = len(OFFSETS) + len(STRADDLE)
# The fb drive leads by about the delay of the divider's output stage and its kit buffer at tt, so that the
# first two offsets at the PFD fall near +-60 ps.
FB_LEAD = 100e-12
LEVELS = (0.4, 0.9, 1.4)
LOCK_VCTRL = 0.9
WORKERS = 2

# The band that the band search settles on at each sign-off corner, the one whose frequency at vmid lies
# nearest 3.2 GHz: the vco bench's lock band on the stacked core with its branches counted (band 13 at 0.934 V at
# tt, 7 at 0.843 V at ss, 20 at 0.924 V at ff). On the compact core the sign-off
# corners' bands no longer reach 3.2 GHz at every crossing, so each crossing runs in the band that the model's
# search settled on there in the blocks bench (make crossings at commit 937cd01), or at ff_passives_high,
# where that bench stopped, the vco bench's lock band.
BAND = {"tt": 13, "ss": 7, "ff": 20, "ss_cold": 8, "ff_hot_low": 20, "ss_passives_low": 22, "ff_passives_high": 7}

TARGET_HZ = 3.2e9
# Gain at which the warm-up's frequency at LOCK_VCTRL aims the first set of gain levels. It is the steepest
# slope from 0.9 V to a sample's lock point at tt and ss (109 MHz/V, at ss), so that the first set falls short
# of the lock point and never lies further from the warm-up than a set centred on it. Levels well above the
# warm-up settle slowest: at ss, levels 0.29 and 0.30 V above it moved 1.06 and 1.04 % over the window at
# 35 ns when 70 MHz/V aimed past the lock point. A sample aimed more than 0.02 V short reads one more set,
# centred on its lock point.
WARM_GAIN = 110e6

# Solver settings of the gain deck, tried in order. The operating point of the VCO with mismatch at ff
# can leave a varactor's inner node singular and then overflow its model. 1 Tohm from every node and gmin
# stepped in fixed steps cured six of eight samples at ff, and the plain solver the other two, so a run that
# overflows with the first is run once more with the second. At ff with the passives high one sample
# overflowed with both, and 1 Tohm with gmin stepping off, which goes straight to source stepping, found its
# operating point, so it is the third.
GAIN_SOLVERS = ("rshunt=1e12 gminsteps=100", "", "rshunt=1e12 gminsteps=0")

REPORT_LINE = re.compile(r"^(pump_\w+)\s*=\s*(\S+)", re.M)


def shift_source():
    """Shift of each cycle's fb edge, stepped while fb is low. The centre of the last two cycles is added by
    the deck's own source once the first two have run."""
    shifts = [offset - FB_LEAD for offset in OFFSETS] + list(STRADDLE)
    points = [(0.0, shifts[0])]
    for index in range(1, CYCLES):
        points += [(cycle_start(index), shifts[index - 1]), (cycle_start(index) + EDGE, shifts[index])]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def fb_stage(vdd):
    """fb as the divider makes it: the TSPC output's edge from a kit buffer, its wire, and the divider's
    output stage, a kit clkbuf_2, into the PFD."""
    edge = loop.edge_width(EDGE)
    return ["vshift shift 0 " + shift_source(), "vcentre centre 0 0",
            f"bfb fb_drive 0 v = {vdd / 2:g}*(1+tanh(sin(2*pi*{REFERENCE_HZ:g}*(time-{FIRST_EDGE:g}-v(shift)-v(centre)))"
            f"/{edge:.4g}))", *loop.output_stage("fb_drive")]


def kit_cell(name, path=None):
    """A kit standard cell's subcircuit, for one that no cell of the bench's netlist uses."""
    if path is None:
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    start = text.find(f"\n.subckt {name} ")
    end = text.find("\n.ends", start + 1)
    if start < 0 or end < 0:
        raise SimulationError(f"{path}: no subcircuit {name}")
    return text[start + 1:end + len("\n.ends")]


def stop_time():
    return cycle_start(CYCLES) + EDGE


def nodeset(corner):
    """Starting guesses for the varactor gates and the tank. Without them the operating point can wander far
    enough to overflow the varactor model at some corners."""
    vdd = corner.vdd
    guesses = {"tank_p": vdd, "tank_n": vdd}
    for group, share in (("hi", 0.83), ("lo", 0.38)):
        guesses |= {f"xvco.gate_{group}_p": share * vdd, f"xvco.gate_{group}_n": share * vdd}
    return ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in guesses.items())


# The pump decks run with the default solver first. With the drawn core, dynamic gmin stepping in one sample
# at ff overflowed the varactor model in the operating points after the transient and then went on to finish,
# so such a run is repeated without gmin stepping. In a later drawing, source stepping alone failed on the
# same sample and gmin in fixed steps served, so that is the third setting.
PUMP_SOLVERS = ("", "gminsteps=0", "gminsteps=100")


def detector_deck(corner, vctrl):
    """lock_detect's input capacitance at up, dn and vctrl with vctrl at its level, from copies of the block
    each with one input driven (loop.detector_copies)."""
    lines = [f"* lock_detect inputs {corner.name} vctrl {vctrl:g}", corner.prelude().rstrip(), "",
             f"vdd vdd 0 {corner.vdd:g}", f"vpump_en pump_en 0 {corner.vdd:g}", "", *loop.detector_copies(vctrl)]
    return "\n".join(lines + [".control", "set num_threads=1", *loop.detector_measures(), ".endc", ".end"]) + "\n"


def pump_deck(corner, vctrl, options=PUMP_SOLVERS[0], detector=None, centre=None):
    """The pump deck at one vctrl level. lock_detect is held as its input capacitances (detector, from
    detector_deck): on transistors it made up some 60 % of each time step at tt (14.5 CPU-s a deck with it,
    5.8 without), and it only loads up, dn and vctrl here. centre, where given, places the last two cycles
    about that offset in place of the first two cycles' estimate."""
    if detector is None:
        raise ValueError("the pump deck needs lock_detect's input capacitances")
    vdd = corner.vdd
    lines = [f"* pump {corner.name} vctrl {vctrl:g}", corner.prelude().rstrip(), ""]

    lines += ["* supplies and controls", f"vdd vdd 0 {vdd:g}"]
    controls = {f"band{bit}": vdd * (BAND[corner.name] >> bit & 1) for bit in range(5)}
    controls |= {"bias_en": vdd, "vco_en": vdd, "pump_en": vdd, "hold": 0, "holdb": vdd}
    for name, level in controls.items():
        lines += [f"v{name} {name}_drive 0 {level:g}", f"r{name} {name}_drive {name} 1k"]

    lines += ["", "* blocks",
              "xbias vdd 0 bias_en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias",
              "xpfd vdd 0 ref fb up upb dn dnb pfd",
              "xpump vdd 0 up upb dn dnb pump_en ibp_cp pump_out charge_pump",
              *loop.detector_loads(detector),
              "xfilter 0 load vmid hold holdb loop_filter",
              "xcoil tank_p tank_n vdd coil",
              "xvco vdd 0 tank_p tank_n load band0 band1 band2 band3 band4 vco_en ibn_vco ibn_amp vvar vdet vco_core"]

    # The VCO runs with its varactor gates biased as in lock, and the tank is tied across so that it
    # cannot oscillate and set a 6 ps time step. The wells then load vctrl at their bias point.
    lines += ["rtie tank_p tank_n 1"]

    lines += ["", "* current into vctrl from the pump, and from vctrl into the filter and the varactor wells",
              "vpump pump_out vctrl 0", "vload vctrl load 0", "iac 0 vctrl dc 0 ac 1"]

    # The forcing sources sit behind 1e12 ohm during the transient and are brought to 1 ohm for the
    # operating points that read the up and down currents with the trims held at their settled values.
    # The 1 H in series holds the bias point of the .ac run without loading vctrl at 100 MHz.
    forced = {"up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "xpump.trim_n": 0, "xpump.trim_p": 0, "vctrl": vctrl}
    lines += ["", "* forcing sources"]
    for index, (node, level) in enumerate(forced.items()):
        lines += [f"vforce{index} force{index} 0 {level:g}", f"rforce{index} {node} through{index} 1e12",
                  f"lforce{index} through{index} force{index} 1"]
    names = {node: index for index, node in enumerate(forced)}

    lines += ["", "* loads on up and dn as in the loop", "xload_up up 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
              "xload_dn dn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]

    lines += ["", "* reference through 50 ohm with 100 ps edges, as the loop's",
              f"vref ref_drive 0 pulse(0 {vdd:g} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
              "rref ref_drive ref 50"]
    lines += ["", "* feedback through the divider's output stage", *fb_stage(vdd), kit_cell("sky130_fd_sc_hd__clkbuf_2")]

    # Without the fb stage's levels set, the operating points after the transient overflowed the varactor model.
    lines += ["", f".ic v(vctrl)={vctrl:g} v(xpfd.reset_n)=0", nodeset(corner), vco.nodeset(),
              ".nodeset v(fb_drive)=0 v(div8)=0 v(fb)=0"]

    saved = "v(ref) v(fb) v(up) v(dn) i(vpump)"
    up, upb, dn, dnb = (names[node] for node in ("up", "upb", "dn", "dnb"))
    # The stop is set ahead of the saves so that it is entry 1 and can be deleted alone.
    control = [f"stop when time > {cycle_start(len(OFFSETS)):.6g}",
               f"save {saved} i(vload) v(vctrl) v(xpump.trim_n) v(xpump.trim_p)", "run", *first_estimate(vdd, centre),
               "delete 1", "resume", f"wrdata pump.txt {saved}",
               "let pump_load_a = i(vload)[0]", "print pump_load_a",
               f"alter vforce{names['xpump.trim_n']} dc = v(xpump.trim_n)[0]",
               f"alter vforce{names['xpump.trim_p']} dc = v(xpump.trim_p)[0]",
               f"alter rforce{names['vctrl']} = 1",
               f"ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}",
               "let pump_impedance_ohm = mag(v(vctrl))", "print pump_impedance_ohm"]
    control += [f"alter rforce{index} = 1" for index in names.values()]
    control += [f"alter vforce{up} dc = {vdd:g}", f"alter vforce{upb} dc = 0", "op",
                "let pump_up_a = i(vpump)", "print pump_up_a",
                f"alter vforce{up} dc = 0", f"alter vforce{upb} dc = {vdd:g}",
                f"alter vforce{dn} dc = {vdd:g}", f"alter vforce{dnb} dc = 0", "op",
                "let pump_dn_a = -i(vpump)", "print pump_dn_a"]
    # The default solver stays here, since with KLU the operating point ran into the varactor model's cosh
    # overflow at tt.
    lines += ["", f".option method=trap {options}".strip(),
              f".tran 5p {stop_time():.6g} 0 {MAX_STEP:.3g}", ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_estimate(vdd, centre=None):
    """Control lines that read the zero of the net charge from the straight line through the first two cycles,
    at the PFD inputs, and centre the last two cycles' fb edges on it, or on centre where that is given."""
    level = vdd / 2
    lines = []
    for index in range(len(OFFSETS)):
        lines += [f"meas tran ref{index} when v(ref)={level:g} rise={index + 1}",
                  f"meas tran fb{index} when v(fb)={level:g} rise={index + 1}",
                  f"meas tran charge{index} integ i(vpump) from={cycle_start(index):.6g} to={cycle_start(index + 1):.6g}"]
    lines += ["let offset0 = fb0 - ref0", "let offset1 = fb1 - ref1",
              "let slope = (charge0 - charge1) / (offset0 - offset1)",
              f"let pump_estimate_s = offset0 - (charge0 - i(vload)[0] * {PERIOD:g}) / slope",
              *([] if centre is None else [f"let pump_estimate_s = {centre:.6g}"]),
              f"alter vcentre dc = pump_estimate_s - offset0 - {FB_LEAD - OFFSETS[0]:g}", "print pump_estimate_s"]
    return lines


def report(path, names):
    """The pump_* values that a deck printed, which must all be there and finite."""
    found = {name: float(value) for name, value in REPORT_LINE.findall(path.read_text(errors="replace"))}
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return found


def cycle_start(index):
    return FIRST_EDGE + index * PERIOD - WINDOW_LEAD


def charge(time, current, start, period=PERIOD):
    """Charge that a current carries over one period from start."""
    return measure.average(time, current, start, start + period) * period


def harmonic(time, values, start, period, order=1):
    """Complex peak amplitude of one harmonic of a waveform over one period from start."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if order < 1:
        raise ValueError(f"harmonic order {order} is below 1")
    if period <= 0 or start < time[0] or start + period > time[-1]:
        raise ValueError(f"period {start} to {start + period} lies outside the run ({time[0]} to {time[-1]})")
    inside = (time > start) & (time < start + period)
    grid = np.concatenate(([start], time[inside], [start + period]))
    samples = np.interp(grid, time, values)
    # exact for a piecewise-linear waveform, so edges of a few samples are not smeared
    omega = 2 * np.pi * order / period
    phase = omega * (grid - start)
    dt = np.diff(grid)
    slope = np.diff(samples) / dt
    kernel = np.exp(-1j * phase)
    integral = np.sum((samples[:-1] * kernel[:-1] - samples[1:] * kernel[1:]) / (1j * omega)
                      + slope * (kernel[1:] - kernel[:-1]) / omega ** 2)
    return 2 * integral / period


class Unstraddled(ValueError):
    """Two offsets that lie on one side of the zero, with the zero of the line through them."""

    def __init__(self, message, zero):
        super().__init__(message)
        self.zero = zero


def charge_zero(offsets, charges, target=0.0):
    """Offset at which the net charge reaches target, interpolated between two offsets that straddle it, and
    the slope between them."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.shape != (2,) or charges.shape != (2,) or offsets[0] == offsets[1]:
        raise ValueError("charge_zero needs two distinct offsets, each with one charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)) and np.isfinite(target)):
        raise ValueError("offsets, charges and target must be finite")
    slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    if slope <= 0:
        raise ValueError(f"the net charge falls as fb lags ({slope:.3g} C/s): up and dn are swapped")
    zero = offsets[0] + (target - charges[0]) / slope
    if (charges[0] - target) * (charges[1] - target) > 0:
        raise Unstraddled(f"the offsets {offsets[0] * 1e12:.1f} and {offsets[1] * 1e12:.1f} ps do not straddle the zero",
                          zero)
    return zero, slope


def interpolate(offsets, values, at):
    """Straight-line value at an offset, from values (complex too) at two or more offsets."""
    return np.polyval(np.polyfit(np.asarray(offsets, float), np.asarray(values), 1), at)


def spur_dbc(gain_hz_per_v, ripple_v, reference_hz=REFERENCE_HZ):
    """Sideband of narrow-band FM from a vctrl ripple of peak amplitude ripple_v at the reference frequency."""
    if gain_hz_per_v <= 0 or ripple_v <= 0 or reference_hz <= 0:
        raise ValueError("gain, ripple and reference frequency must be positive")
    return 20 * np.log10(gain_hz_per_v * ripple_v / (2 * reference_hz))


def worst(offsets):
    """Largest magnitude of the offsets."""
    offsets = np.asarray(offsets, float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("no offsets, or offsets that are not finite")
    return float(np.abs(offsets).max())


def path_delays(time, ref, fb, up, dn, vdd, start, stop):
    """ref-to-up and fb-to-dn delays and the time that up and dn are both high, in one reference cycle."""
    def edge(values, kind):
        found = measure.crossings(time, values, vdd / 2, kind)
        found = found[(found >= start) & (found <= stop)]
        if found.size != 1:
            raise ValueError(f"{found.size} {kind} edges in the cycle from {start:.4g} s, expected one")
        return found[0]

    up_rise, dn_rise = edge(up, "rise"), edge(dn, "rise")
    overlap = min(edge(up, "fall"), edge(dn, "fall")) - max(up_rise, dn_rise)
    return up_rise - edge(ref, "rise"), dn_rise - edge(fb, "rise"), overlap


def cycle_offset(time, ref, fb, vdd, index):
    """fb's rising edge less ref's at mid-supply in one cycle, as the PFD inputs see them."""
    start, stop = cycle_start(index), cycle_start(index + 1)
    edges = []
    for values in (ref, fb):
        found = measure.crossings(time, values, vdd / 2)
        found = found[(found >= start) & (found < stop)]
        if found.size != 1:
            raise ValueError(f"{found.size} rising edges in the cycle from {start:.4g} s, expected one")
        edges.append(found[0])
    return edges[1] - edges[0]


def offset_at(folder, vdd):
    """Static phase error and its parts from one pump run at one vctrl."""
    values = report(folder / "run.log", ("pump_load_a", "pump_impedance_ohm", "pump_up_a", "pump_dn_a"))
    time, ref, fb, up, dn, current = measure.read_wrdata(folder / "pump.txt", 5)

    cycles = range(len(OFFSETS), CYCLES)
    offsets = [cycle_offset(time, ref, fb, vdd, index) for index in cycles]
    charges = [charge(time, current, cycle_start(index)) for index in cycles]
    phasors = [harmonic(time, current, cycle_start(index), PERIOD) for index in cycles]
    # the pump must replace what the filter and the wells leak in each cycle
    zero, slope = charge_zero(offsets, charges, values["pump_load_a"] * PERIOD)

    first = cycles[0]
    up_delay, dn_delay, overlap = path_delays(time, ref, fb, up, dn, vdd, cycle_start(first), cycle_start(first + 1))
    mismatch = -(values["pump_up_a"] - values["pump_dn_a"]) * overlap / slope
    leakage = values["pump_load_a"] * PERIOD / slope
    skew = up_delay - dn_delay
    ripple = values["pump_impedance_ohm"] * abs(interpolate(offsets, phasors, zero))
    return {"offset": zero, "mismatch": mismatch, "skew": skew, "leakage": leakage,
            "other": zero - mismatch - skew - leakage, "up": values["pump_up_a"], "dn": values["pump_dn_a"],
            "overlap": overlap, "slope": slope, "ripple": ripple, "impedance": values["pump_impedance_ohm"]}


def label(level):
    return f"{level:.1f}".replace(".", "v")


def level_run(corner, level):
    """Static phase error and its parts at one vctrl level (offset_at), after lock_detect's input capacitances
    at that level, and those capacitances.

    The first two cycles' estimate can miss the zero by more than the last two cycles lie from it: at ss they
    fall near +165 and +45 ps, where the charge grows faster with the offset than near the zero. A level whose
    last two cycles lie on one side of the zero is run once more with them centred on the zero of their line."""
    name = label(level)
    folder = run_decks({f"detector_{name}": detector_deck(corner, level)}, corner.folder, workers=1,
                       outputs=["detector.txt"])[f"detector_{name}"]
    detector = loop.detector_levels(folder / "detector.txt")
    run, _ = run_settings(f"pump_{name}", lambda options: pump_deck(corner, level, options, detector), PUMP_SOLVERS,
                          corner.folder)
    try:
        return offset_at(run, corner.vdd), detector
    except Unstraddled as missed:
        centre = missed.zero
    run, _ = run_settings(f"pump_{name}_centred", lambda options: pump_deck(corner, level, options, detector, centre),
                          PUMP_SOLVERS, corner.folder)
    return offset_at(run, corner.vdd) | {"centred": 1}, detector


MISMATCH_ON = ".param MC_MM_SWITCH=1"


def nominal_corner(corner):
    """The corner without mismatch, in a folder of its own, from a copy of a mismatch sample's header with the
    kit's mismatch switch off."""
    text = corner.header.read_text()
    if text.count(MISMATCH_ON) != 1:
        raise SimulationError(f"{corner.header}: no single '{MISMATCH_ON}' line to turn mismatch off")
    folder = corner.folder / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text.replace(MISMATCH_ON, ".param MC_MM_SWITCH=0"))
    return dataclasses.replace(corner, header=header, folder=folder)


def runs_nominal(seed):
    """Whether the run with this SIGNOFF_SEED adds the sample without mismatch: the first sample of a draw,
    which signoff seeds 1 (N * 10000 + 1 with --seed N). A run without a seed has no mismatch of its own."""
    if seed == "":
        return False
    if not seed.isdigit() or int(seed) < 1:
        raise SimulationError(f"SIGNOFF_SEED is {seed!r}, not a sample's seed")
    return int(seed) % 10000 == 1


def band_gain(corner, band, ports):
    """Reading, lock vctrl and gain of the band, every set of levels started from one warm-up at LOCK_VCTRL."""
    return settled_gain.measure_band(corner, band, LOCK_VCTRL, ports, TARGET_HZ, corner.folder, "gain", GAIN_SOLVERS,
                                     WARM_GAIN)


def main():
    corner = Corner.from_environment()
    if corner.name not in BAND:
        raise SimulationError(f"no lock-point band for corner {corner.name}")
    seed = os.environ.get("SIGNOFF_SEED", "")
    nominal = nominal_corner(corner) if runs_nominal(seed) else None

    band = BAND[corner.name]
    ports = vco.bias_ports(corner, settings=GAIN_SOLVERS)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        gain_job = pool.submit(band_gain, corner, band, ports)
        jobs = {level: pool.submit(level_run, corner, level) for level in LEVELS}
        nominal_jobs = {level: pool.submit(level_run, nominal, level) for level in LEVELS} if nominal else {}
        found = {level: job.result() for level, job in jobs.items()}
        nominal_found = {level: job.result()[0] for level, job in nominal_jobs.items()}
        reading, vctrl, gain = gain_job.result()

    detector = found[LOCK_VCTRL][1]
    found = {level: item for level, (item, _) in found.items()}
    lock = found[LOCK_VCTRL]
    if seed == "":
        nominal_found = found

    print(f"band = {band}")
    print(f"phase_offset_ps = {worst([item['offset'] for item in found.values()]) * 1e12:.2f}")
    print(f"spur_dbc = {spur_dbc(gain, lock['ripple']):.2f}")
    print(f"vco_gain_mhz_per_v = {gain / 1e6:.2f}")
    for name, value in settled_gain.figures("gain_", reading, vctrl, gain).items():
        if name != "gain_gain_mhz_per_v":
            print(f"{name} = {value}")
    print(f"ripple_uv = {lock['ripple'] * 1e6:.4g}")
    for node, value in detector.items():
        print(f"detector_{node}_ff = {value * 1e15:.2f}")
    print(f"impedance_kohm = {lock['impedance'] / 1e3:.4g}")
    for level, item in found.items():
        name = label(level)
        print(f"phase_offset_{name}_ps = {item['offset'] * 1e12:.2f}")
        for part in ("mismatch", "skew", "leakage", "other"):
            print(f"{part}_{name}_ps = {item[part] * 1e12:.2f}")
        print(f"up_{name}_ua = {item['up'] * 1e6:.3f}")
        print(f"dn_{name}_ua = {item['dn'] * 1e6:.3f}")
        print(f"overlap_{name}_ps = {item['overlap'] * 1e12:.1f}")
        print(f"icp_{name}_ua = {item['slope'] * 1e6:.2f}")
        print(f"centred_{name} = {item.get('centred', 0)}")
    if nominal_found:
        print(f"phase_offset_nominal_ps = {worst([item['offset'] for item in nominal_found.values()]) * 1e12:.2f}")
        for level, item in nominal_found.items():
            print(f"phase_offset_nominal_{label(level)}_ps = {item['offset'] * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("pump", main)
