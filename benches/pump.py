import re
from concurrent.futures import ThreadPoolExecutor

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
# fb offset of each reference cycle, positive when fb lags
OFFSETS = (60e-12, -60e-12)
LEVELS = (0.4, 0.9, 1.4)
LOCK_VCTRL = 0.9
WORKERS = 2

# The band that the band search settles on at each sign-off corner, the one whose frequency at vmid lies
# nearest 3.2 GHz: the vco bench's lock band with the bank and fixed capacitors re-centred for the drawn tank lines
# (band 14 at 0.928 V at tt, 7 at 0.838 V at ss, 22 at 1.046 V at ff). On the compact core the sign-off
# corners' bands no longer reach 3.2 GHz at every crossing, so each crossing runs in the band that the model's
# search settled on there in the blocks bench (make crossings at commit 937cd01), or at ff_passives_high,
# where that bench stopped, the vco bench's lock band.
BAND = {"tt": 14, "ss": 7, "ff": 22, "ss_cold": 8, "ff_hot_low": 20, "ss_passives_low": 22, "ff_passives_high": 7}

TARGET_HZ = 3.2e9

# Solver settings of the gain deck, tried in order. The operating point of the VCO with mismatch at ff
# can leave a varactor's inner node singular and then overflow its model. 1 Tohm from every node and gmin
# stepped in fixed steps cured six of eight samples at ff, and the plain solver the other two, so a run that
# overflows with the first is run once more with the second. At ff with the passives high one sample
# overflowed with both, and 1 Tohm with gmin stepping off, which goes straight to source stepping, found its
# operating point, so it is the third.
GAIN_SOLVERS = ("rshunt=1e12 gminsteps=100", "", "rshunt=1e12 gminsteps=0")

REPORT_LINE = re.compile(r"^(pump_\w+)\s*=\s*(\S+)", re.M)


def fb_source(vdd):
    points = [(0.0, 0.0)]
    for index, offset in enumerate(OFFSETS):
        rise = FIRST_EDGE + index * PERIOD + offset
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def stop_time():
    return FIRST_EDGE - WINDOW_LEAD + len(OFFSETS) * PERIOD + EDGE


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


def pump_deck(corner, vctrl, options=PUMP_SOLVERS[0], detector=None):
    """The pump deck at one vctrl level. lock_detect is held as its input capacitances (detector, from
    detector_deck): on transistors it made up some 60 % of each time step at tt (14.5 CPU-s a deck with it,
    5.8 without), and it only loads up, dn and vctrl here."""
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

    lines += ["", "* clocks through 50 ohm with 100 ps edges",
              f"vref ref_drive 0 pulse(0 {vdd:g} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
              "rref ref_drive ref 50", f"vfb fb_drive 0 {fb_source(vdd)}", "rfb fb_drive fb 50"]

    lines += ["", f".ic v(vctrl)={vctrl:g} v(xpfd.reset_n)=0", nodeset(corner), vco.nodeset()]

    saved = "v(ref) v(fb) v(up) v(dn) i(vpump)"
    up, upb, dn, dnb = (names[node] for node in ("up", "upb", "dn", "dnb"))
    control = ["run", f"wrdata pump.txt {saved}",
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
              f".save {saved} i(vload) v(vctrl) v(xpump.trim_n) v(xpump.trim_p)",
              f".tran 5p {stop_time():.6g} 0 {MAX_STEP:.3g}", ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def charge_zero(offsets, charges, target=0.0):
    """Offset at which the straight line through (offset, charge) reaches target, and its slope."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or np.unique(offsets).size < 2:
        raise ValueError("charge_zero needs two or more distinct offsets, each with one charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise ValueError(f"the net charge falls as fb lags ({slope:.3g} C/s): up and dn are swapped")
    zero = (target - intercept) / slope
    span = offsets.max() - offsets.min()
    if abs(zero - offsets.mean()) > 2 * span:
        raise ValueError(f"the zero, {zero * 1e12:.1f} ps, lies far outside the offsets measured")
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


def offset_at(folder, vdd):
    """Static phase error and its parts from one pump run at one vctrl."""
    values = report(folder / "run.log", ("pump_load_a", "pump_impedance_ohm", "pump_up_a", "pump_dn_a"))
    time, ref, fb, up, dn, current = measure.read_wrdata(folder / "pump.txt", 5)

    cycles = range(len(OFFSETS))
    charges = [charge(time, current, cycle_start(index)) for index in cycles]
    phasors = [harmonic(time, current, cycle_start(index), PERIOD) for index in cycles]
    # the pump must replace what the filter and the wells leak in each cycle
    zero, slope = charge_zero(OFFSETS, charges, values["pump_load_a"] * PERIOD)

    up_delay, dn_delay, overlap = path_delays(time, ref, fb, up, dn, vdd, cycle_start(0), cycle_start(1))
    mismatch = -(values["pump_up_a"] - values["pump_dn_a"]) * overlap / slope
    leakage = values["pump_load_a"] * PERIOD / slope
    skew = up_delay - dn_delay
    ripple = values["pump_impedance_ohm"] * abs(interpolate(OFFSETS, phasors, zero))
    return {"offset": zero, "mismatch": mismatch, "skew": skew, "leakage": leakage,
            "other": zero - mismatch - skew - leakage, "up": values["pump_up_a"], "dn": values["pump_dn_a"],
            "overlap": overlap, "slope": slope, "ripple": ripple, "impedance": values["pump_impedance_ohm"]}


def label(level):
    return f"{level:.1f}".replace(".", "v")


def level_run(corner, level):
    """Folder of the pump deck's run at one vctrl level, after lock_detect's input capacitances at that level,
    and those capacitances."""
    name = label(level)
    folder = run_decks({f"detector_{name}": detector_deck(corner, level)}, corner.folder, workers=1,
                       outputs=["detector.txt"])[f"detector_{name}"]
    detector = loop.detector_levels(folder / "detector.txt")
    run, _ = run_settings(f"pump_{name}", lambda options: pump_deck(corner, level, options, detector), PUMP_SOLVERS,
                          corner.folder)
    return run, detector


def main():
    corner = Corner.from_environment()
    if corner.name not in BAND:
        raise SimulationError(f"no lock-point band for corner {corner.name}")

    band = BAND[corner.name]
    ports = vco.bias_ports(corner, settings=GAIN_SOLVERS)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        gain_job = pool.submit(settled_gain.measure_band, corner, band, LOCK_VCTRL, ports, TARGET_HZ, corner.folder,
                               "gain", GAIN_SOLVERS)
        jobs = {level: pool.submit(level_run, corner, level) for level in LEVELS}
        found = {level: job.result() for level, job in jobs.items()}
        runs = {f"pump_{label(level)}": run for level, (run, _) in found.items()}
        reading, vctrl, gain = gain_job.result()

    detector = found[LOCK_VCTRL][1]
    found = {level: offset_at(runs[f"pump_{label(level)}"], corner.vdd) for level in LEVELS}
    lock = found[LOCK_VCTRL]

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
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("pump", main)
