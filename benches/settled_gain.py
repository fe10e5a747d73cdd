import dataclasses

import numpy as np

import measure
import oscillator_presets
import simulate
import vco

# vctrl levels either side of the lock point
SPAN = 0.1
# Each level is a run of its own from the band's preset levels. A step of vctrl within a run kicks the
# varactor gate levels, and the frequency then creeps for some 40 ns: 20 ns after a 0.1 V step at tt in
# band 15 it was still 0.3 MHz, or 5 % of the step, short of its final value.
DWELL = 35e-9
WINDOW = 10e-9
DRIFT_LIMIT = 0.01
# A set whose swing is still moving at DWELL is started again nearer where it settles: one warm-up run
# at its lock point runs to the next of LENGTHS, and the next after that while still moving, and the
# set is run again for DWELL from the node levels at the warm-up's end. The presets hold the nominal
# oscillator's settled levels. With mismatch the amplitude loop settles elsewhere and rings on the way:
# a pump bench sample at tt settled at 1.71 V, not 1.64, ringing 1.4 % over the window at 35 ns and
# under 0.6 % from 65 ns on; one at ss rose from 1.52 V at 35 ns to 1.70 V at 100 ns, and moved under
# 0.3 % a window from 95 ns to 245 ns; one at ff and -40 C still rang 1.1 % over the window at 115 ns,
# its peaks falling by about 0.6 a 40 ns ring. A level read at the trough of such a ring can pass the
# drift check at 35 ns while its frequency lies 2 MHz below its settled value. Started from the levels
# at the end of a 115 ns run 0.05 V away, a pump bench sample at tt (seed 1) moved 0.35 % over the
# window at 35 ns and read within 0.1 MHz of its value over the window that ends at 105 ns. A set still
# moving from there is run through the longer LENGTHS, all three levels together, so that they are read
# at the same time.
LENGTHS = (DWELL, DWELL + 8 * WINDOW, DWELL + 16 * WINDOW)
# Runs that a bench may add when the lock point lies outside the levels of the run before, or further
# than CENTRED from their centre. The band's gain curves: at tt in band 15 it rose from 49.6 MHz/V between
# 0.8 and 0.9 V to 62.6 between 0.94 and 1.04 V, and the parabola through levels centred 0.043 V above
# the lock point read 50.2 MHz/V there, where levels centred on it read 52.3.
# Two added runs let a lock point found outside the levels, whose estimate is a straight line from the
# nearer end, be read once more centred on it.
RECENTRE_RUNS = 2
CENTRED = 0.02
LOWEST, HIGHEST = 0.4, 1.4
WORKERS = 2


class Unsettled(ValueError):
    """The swing moved by DRIFT_LIMIT or more over a reading window."""


class OutsideLevels(ValueError):
    """The target lies outside the levels read, with an estimate of the vctrl that reaches it."""

    def __init__(self, message, estimate):
        super().__init__(message)
        self.estimate = estimate


def levels(centre):
    return (centre - SPAN, centre, centre + SPAN)


def stop_time(length=0):
    """End of a run of the given index in LENGTHS."""
    return LENGTHS[length]


def swing_drift(time, difference, start, stop):
    """Change of the peak-to-peak swing from the first third of a window to its last, as a share of the swing."""
    third = (stop - start) / 3
    first = measure.swing_pp(time, difference, start, start + third)
    last = measure.swing_pp(time, difference, stop - third, stop)
    whole = measure.swing_pp(time, difference, start, stop)
    if not whole > 0:
        raise ValueError(f"no swing between {start:g} and {stop:g} s")
    return abs(last - first) / whole


@dataclasses.dataclass
class Reading:
    levels: tuple
    frequencies: np.ndarray
    swings: np.ndarray
    drifts: np.ndarray

    def chord_gain(self):
        return float((self.frequencies[-1] - self.frequencies[0]) / (self.levels[-1] - self.levels[0]))

    def lock_point(self, target):
        """vctrl at which the band reaches target and the gain there, from the parabola through the three levels."""
        curve = np.polyfit(self.levels, self.frequencies, 2)
        slope = np.polyder(curve)
        if np.any(np.polyval(slope, self.levels) <= 0):
            raise ValueError(f"the frequency does not rise with vctrl from {self.levels[0]:.3f} to {self.levels[-1]:.3f} V")
        roots = np.roots(curve - np.array([0.0, 0.0, target]))
        inside = [root.real for root in roots if abs(root.imag) < 1e-12 and self.levels[0] <= root.real <= self.levels[-1]]
        if not inside:
            nearest = 0 if target < self.frequencies[0] else -1
            estimate = self.levels[nearest] + (target - self.frequencies[nearest]) / np.polyval(slope, self.levels[nearest])
            raise OutsideLevels(f"{target / 1e9:.4g} GHz lies outside {self.frequencies[0] / 1e9:.5f} to "
                                f"{self.frequencies[-1] / 1e9:.5f} GHz, read from {self.levels[0]:.3f} to "
                                f"{self.levels[-1]:.3f} V", float(estimate))
        vctrl = min(inside, key=lambda root: abs(root - self.levels[1]))
        return float(vctrl), float(np.polyval(slope, vctrl))


def level_figures(time, difference, name="gain"):
    """Frequency, swing and swing drift over the window that ends a run of at least DWELL, settled or not."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    stop = time[-1]
    if stop < DWELL * (1 - 1e-6):
        raise ValueError(f"{name}: the run ends at {stop:g} s, before {DWELL:g} s")
    frequency = measure.frequency(time, difference, 0.0, stop - WINDOW, stop)
    if stop - measure.crossings(time, difference, 0.0)[-1] > 3 / frequency:
        raise ValueError(f"{name}: the oscillator stopped before {stop * 1e9:.0f} ns")
    return frequency, measure.swing_pp(time, difference, stop - WINDOW, stop), swing_drift(time, difference, stop - WINDOW, stop)


def read_level(time, difference, name="gain"):
    """Frequency, swing and swing drift over the window that ends a run of at least DWELL, which must have
    settled."""
    frequency, swing, drift = level_figures(time, difference, name)
    stop = np.asarray(time, float)[-1]
    if not drift < DRIFT_LIMIT:
        raise Unsettled(f"{name}: the swing moved {drift * 100:.2f} % over the reading window that ends at "
                        f"{stop * 1e9:.0f} ns, not settled within {DRIFT_LIMIT * 100:g} %")
    return frequency, swing, drift


def settled(time, difference):
    """Whether a run's reading window (the one that ends it) has a swing drift under DRIFT_LIMIT."""
    try:
        read_level(time, difference)
    except Unsettled:
        return False
    return True


def read(runs, centre, name="gain"):
    """Reading of the three levels around centre from their runs' time and tank difference."""
    if len(runs) != 3:
        raise ValueError(f"{name}: {len(runs)} runs for three levels")
    found = [read_level(time, difference, f"{name} at {level:.3f} V")
             for level, (time, difference) in zip(levels(centre), runs)]
    frequencies, swings, drifts = (np.array(column) for column in zip(*found))
    return Reading(levels(centre), frequencies, swings, drifts)


def aimed_centre(runs, centre, target):
    """Centre for levels around the lock point that the runs around centre point to, settled or not: the
    lock point, or its estimate when it lies outside them, never past LOWEST + SPAN or HIGHEST - SPAN. A
    reading whose frequency does not rise with vctrl keeps centre."""
    found = [level_figures(time, difference) for time, difference in runs]
    reading = Reading(levels(centre), *(np.array(column) for column in zip(*found)))
    try:
        vctrl, _ = reading.lock_point(target)
    except OutsideLevels as outside:
        vctrl = outside.estimate
    except ValueError:
        return centre
    return float(np.clip(vctrl, LOWEST + SPAN, HIGHEST - SPAN))


def lock_gain(run, centre, target, name="gain"):
    """Reading and lock point of a band, from run(centre), which gives the centre that it read around (which
    may be another than the one asked for) and the time and the tank difference of the runs at the three
    levels around it. A lock point outside the levels read, or inside them but further than CENTRED from
    their centre, starts one more set of runs centred on it (on its estimate when outside), RECENTRE_RUNS
    at most, after which it fails. Returns the reading, the lock vctrl and the gain."""
    for attempt in range(RECENTRE_RUNS + 1):
        centre, found = run(centre)
        reading = read(found, centre, name)
        try:
            vctrl, gain = reading.lock_point(target)
        except OutsideLevels as outside:
            if attempt == RECENTRE_RUNS:
                raise ValueError(f"{name}: {outside}") from None
            centre = float(np.clip(outside.estimate, LOWEST + SPAN, HIGHEST - SPAN))
            continue
        # levels are never centred past LOWEST + SPAN or HIGHEST - SPAN
        wanted = float(np.clip(vctrl, LOWEST + SPAN, HIGHEST - SPAN))
        if abs(wanted - centre) <= CENTRED:
            return reading, vctrl, gain
        if attempt == RECENTRE_RUNS:
            raise ValueError(f"{name}: the lock point {vctrl:.4f} V is {abs(vctrl - centre):.4f} V from the centre of the "
                             f"levels read after {RECENTRE_RUNS} added runs, more than {CENTRED:g} V")
        centre = wanted
    raise ValueError(f"{name}: no run")


def figures(prefix, reading, vctrl, gain):
    """Printed lines of a gain reading: the gain at the lock point, its vctrl and the worst swing drift."""
    return {f"{prefix}gain_mhz_per_v": f"{gain / 1e6:.2f}", f"{prefix}vctrl_v": f"{vctrl:.4f}",
            f"{prefix}chord_mhz_per_v": f"{reading.chord_gain() / 1e6:.2f}",
            f"{prefix}drift_pct": f"{reading.drifts.max() * 100:.3f}",
            f"{prefix}swing_v": f"{reading.swings[1]:.4f}"}


def deck(corner, band, level, ports, title="gain", length=0, preset=None):
    """The vco bench's fixture in band at one vctrl level, fed from the bias block's measured outputs (or
    from the block itself where ports is None) and started from preset, by default the band's preset levels.
    A run longer than DWELL (length > 0) also writes the preset nodes, whose levels at its end can start
    later runs."""
    preset = oscillator_presets.preset(corner, band) if preset is None else preset
    lines = [f"* {title}, band {band} at vctrl {level:.4f} V at {corner.name}", corner.prelude().rstrip(), ""]
    lines += vco.oscillator(corner, band, f"{level:.4f}", ports=ports, kick=oscillator_presets.KICK, preset=preset)
    stop = stop_time(length)
    long = length > 0
    step = vco.clear_step(vco.time_step(corner.name, band), [*vco.KICK_EDGES, stop])
    saved = "v(tank_p) v(tank_n)" + (f" {oscillator_presets.saved_nodes()}" if long else "")
    lines += [".option method=trap", f".save {saved}", f".tran {step:.6g} {stop:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", "set filetype=binary", f"write gain.raw {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_band(corner, band, centre, ports, target, folder=None, name="gain", settings=("",), warm_gain=None):
    """Reading, lock vctrl and gain of band at the corner, two runs side by side. A run that stops on the
    varactor model's overflow is run again with the next solver setting.

    Each set of three levels runs for DWELL, from the band's preset levels or, once the band has run long,
    from the node levels at the end of the long run nearest each level. When the swing of any level has not
    settled, one warm-up run at the lock point that the set points to (its centre when that lies within
    CENTRED) runs through the longer LENGTHS until its swing settles, and the set is run again around it for
    DWELL from the levels at its end: with mismatch the oscillator settles away from the presets, and a set
    started where it settles is read settled at DWELL. A set that is still moving then runs through the
    longer LENGTHS, all three levels together, and is read at the end of the last.

    With warm_gain (a guess of the gain in Hz/V) the first set is never run from the presets. The warm-up runs
    at centre from them, and the first set is centred where the warm-up's frequency and warm_gain put the
    target. Every set then starts from the end of the long run nearest its level, the warm-up's at first. In
    a bench of mismatch samples the set from the presets is seldom settled at DWELL (in the pump bench it was
    unsettled in 20 of 24 samples and was run again after its warm-up), a set that passes there can still lie
    well off its settled swing, and the lock point lies far from centre."""
    if warm_gain is not None and not warm_gain > 0:
        raise ValueError(f"{name}: a gain guess of {warm_gain!r} Hz/V, not a positive gain")
    folder = corner.folder if folder is None else folder
    sets = []
    # {vctrl: node levels at the end of a settled long run}
    settled_levels = {}

    def simulate_levels(decks):
        places, _ = simulate.run_decks_settings(decks, settings, folder, WORKERS, ("gain.raw",))
        return {deck_name: measure.read_raw(place / "gain.raw") for deck_name, place in places.items()}

    def start(level):
        if not settled_levels:
            return None
        return settled_levels[min(settled_levels, key=lambda known: abs(known - level))]

    def difference(vectors):
        return vectors["time"].real, (vectors["v(tank_p)"] - vectors["v(tank_n)"]).real

    def suffix(length):
        return "" if length == 0 else "_long" if length == 1 else f"_long{length}"

    def run_set(tag, middle, lengths, escalate):
        """The three levels around middle from their starts, at each of lengths in turn while any is unsettled
        (at the first alone unless escalate)."""
        starts = {index: start(level) for index, level in enumerate(levels(middle))}
        for length in lengths:
            decks = {f"{tag}{index}{suffix(length)}": deck(corner, band, level, ports, name, length, starts[index])
                     for index, level in enumerate(levels(middle))}
            found = simulate_levels(decks)
            runs = [difference(found[deck_name]) for deck_name in decks]
            if not escalate or all(settled(*item) for item in runs):
                break
        if length > 0:
            settled_levels.update({level: oscillator_presets.averages(found[deck_name], WINDOW)
                                   for level, deck_name in zip(levels(middle), decks)})
        return runs

    def warm_up(tag, level):
        """One run at level through the longer LENGTHS until its swing settles; its end levels start later sets.
        Returns the frequency over its last window."""
        for length in range(1, len(LENGTHS)):
            deck_name = f"{tag}warm{suffix(length)}"
            found = simulate_levels({deck_name: deck(corner, band, level, ports, name, length, start(level))})
            time, tank = difference(found[deck_name])
            if settled(time, tank):
                settled_levels[level] = oscillator_presets.averages(found[deck_name], WINDOW)
                return level_figures(time, tank)[0]
        read_level(time, tank, f"{name} warm-up at {level:.3f} V")

    def run(middle):
        tag = f"{name}{len(sets)}_" if sets else f"{name}_"
        sets.append(middle)
        if warm_gain is not None and not settled_levels:
            frequency = warm_up(tag, middle)
            middle = float(np.clip(middle + (target - frequency) / warm_gain, LOWEST + SPAN, HIGHEST - SPAN))
            return middle, run_set(f"{tag}warm_", middle, range(len(LENGTHS)), True)
        runs = run_set(tag, middle, (0,), False)
        if all(settled(*item) for item in runs):
            return middle, runs
        aimed = aimed_centre(runs, middle, target)
        middle = aimed if abs(aimed - middle) > CENTRED else middle
        warm_up(tag, middle)
        return middle, run_set(f"{tag}warm_", middle, range(len(LENGTHS)), True)

    reading, vctrl, gain = lock_gain(run, centre, target, name)
    vco.check_step(vco.time_step(corner.name, band), reading.frequencies.max(), name)
    return reading, vctrl, gain
