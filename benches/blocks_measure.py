from dataclasses import dataclass

import numpy as np
from scipy import optimize

import measure

BOLTZMANN = 1.380649e-23


def _finite(name, *arrays):
    arrays = [np.asarray(array, float) for array in arrays]
    if any(not np.all(np.isfinite(array)) for array in arrays):
        raise ValueError(f"{name}: values that are not finite")
    return arrays


# tuning

def bank_fit(bands, frequencies_hz):
    """Line of 1 / f^2 against the band code: intercept, slope and the worst misfit as a share of frequency."""
    bands, frequencies = _finite("bank fit", bands, frequencies_hz)
    if bands.ndim != 1 or bands.shape != frequencies.shape or np.unique(bands).size < 2:
        raise ValueError("bank fit: two or more distinct bands are needed")
    if np.any(frequencies <= 0):
        raise ValueError("bank fit: a frequency is not positive")
    inverse = frequencies ** -2.0
    slope, intercept = np.polyfit(bands, inverse, 1)
    if slope <= 0:
        raise ValueError("bank fit: the frequency does not fall as the band code rises")
    fitted = (intercept + slope * bands) ** -0.5
    return float(intercept), float(slope), float(np.max(np.abs(fitted / frequencies - 1)))


def tuning_grid(intercept, slope, band_count, lock_band, lock_frequencies_hz):
    """Frequency of every band at the lock band's levels: the bank line moved by the varactor shift seen in that band."""
    (lock_frequencies,) = _finite("tuning grid", lock_frequencies_hz)
    if np.any(lock_frequencies <= 0):
        raise ValueError("tuning grid: a frequency is not positive")
    shift = lock_frequencies ** -2.0 - (intercept + slope * lock_band)
    inverse = intercept + slope * np.arange(band_count)[:, None] + shift[None, :]
    if np.any(inverse <= 0):
        raise ValueError("tuning grid: the bank line leaves the physical range")
    return inverse ** -0.5


def lock_point(levels_v, frequencies_hz, target_hz):
    """vctrl at which a band reaches target_hz, and the gain there, from a parabola through the measured levels."""
    levels, frequencies = _finite("lock point", levels_v, frequencies_hz)
    if levels.ndim != 1 or levels.shape != frequencies.shape or levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise ValueError("lock point: three or more rising vctrl levels are needed")
    curve = np.polyfit(levels, frequencies, 2)
    slope = np.polyder(curve)
    roots = np.roots(curve - np.array([0, 0, target_hz]))
    found = [root.real for root in roots if abs(root.imag) < 1e-9 and levels[0] <= root.real <= levels[-1]
             and np.polyval(slope, root.real) > 0]
    if not found:
        raise ValueError(f"lock point: the band does not reach {target_hz / 1e9:.4g} GHz rising between "
                         f"{levels[0]:.3g} and {levels[-1]:.3g} V")
    vctrl = min(found, key=lambda root: abs(root - levels.mean()))
    return float(vctrl), float(np.polyval(slope, vctrl))


# impulse sensitivity

def kick_shifts(time, difference, kick_times, settle_cycles=4, window_cycles=6):
    """Delay of the rising zero crossings that each kick leaves, the phase at which it struck, and the period.

    Each kick is fitted on the crossings before it and those after it has settled, with a common
    period and frequency drift, so the slow swing of the amplitude loop does not read as a shift.
    The phase is measured from the last rising crossing before the kick, in radians.
    """
    edges = measure.crossings(time, difference, 0.0)
    kicks = np.asarray(kick_times, float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    if edges.size < 2 * window_cycles:
        raise ValueError(f"{edges.size} rising crossings, too few for the kicks")
    period = float(np.median(np.diff(edges)))
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        start = max(bounds[index] + settle_cycles * period, kick - window_cycles * period)
        stop = min(bounds[index + 2], kick + (settle_cycles + window_cycles) * period)
        # a crossing during the kick itself is left out of the fit
        before = np.nonzero((edges >= start) & (edges < kick - 0.1 * period))[0]
        after = np.nonzero((edges > kick + settle_cycles * period) & (edges < stop))[0]
        if before.size < 3 or after.size < 3:
            raise ValueError(f"kick at {kick * 1e9:.3f} ns: too few crossings around it to fit")
        chosen = np.concatenate((before, after))
        cycle = (chosen - before[-1]).astype(float)
        design = np.column_stack([np.ones_like(cycle), cycle, cycle ** 2, (chosen > before[-1]).astype(float)])
        solution, *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        shifts.append(solution[3])
        last = edges[edges < kick][-1]
        phases.append(2 * np.pi * ((kick - last) / period % 1.0))
    return np.array(phases), np.array(shifts), period


def impulse_sensitivity(shifts_s, period_s, charge_c, q_max_c):
    """ISF samples from crossing delays: a later crossing is a phase lag."""
    shifts, = _finite("impulse sensitivity", shifts_s)
    if charge_c == 0 or q_max_c <= 0 or period_s <= 0:
        raise ValueError("impulse sensitivity: charge, q_max and period must be non-zero and positive")
    return -2 * np.pi * shifts / period_s * q_max_c / charge_c


def fourier_fit(phases, values, harmonics=3):
    """Least-squares Fourier series of a periodic function sampled at phases (radians): (dc, coefficients)."""
    phases, values = _finite("fourier fit", phases, values)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise ValueError("fourier fit: phases and values must be equal one-dimensional arrays")
    if phases.size < 2 * harmonics + 3:
        raise ValueError(f"fourier fit: {phases.size} samples for {harmonics} harmonics")
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 2 * np.pi])))
    if gaps.max() > np.pi / harmonics:
        raise ValueError(f"fourier fit: the samples leave a gap of {np.degrees(gaps.max()):.0f} degrees")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return solution


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * np.cos(order * phases) + coefficients[2 * order] * np.sin(order * phases)
    return value


def isf_figures(coefficients):
    """Gamma_dc and Gamma_rms of a fitted Fourier series."""
    dc = float(coefficients[0])
    rms = float(np.sqrt(dc ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))
    return dc, rms


# oscillator noise

def oscillator_phase_noise(offsets_hz, gamma, white, flicker, signs, q_max_c):
    """L(f) of each noise source of a cyclostationary oscillator, as a power ratio per hertz.

    gamma holds the ISF at K points of the cycle. white (sources by K) is each source's current
    noise near the carrier at those points and flicker (sources by K by offsets) its excess at
    low frequency, both in A^2/Hz into the tank. signs (sources by K) is the sign with which
    a source's current reaches the tank, which decides how its flicker folds through Gamma_dc.
    """
    offsets, gamma, white, flicker, signs = _finite("phase noise", offsets_hz, gamma, white, flicker, signs)
    if white.ndim != 2 or white.shape[1] != gamma.size or signs.shape != white.shape \
            or flicker.shape != white.shape + offsets.shape:
        raise ValueError("phase noise: gamma, white, flicker and signs do not match")
    if np.any(white < 0) or np.any(flicker < 0) or np.any(offsets <= 0) or q_max_c <= 0:
        raise ValueError("phase noise: negative noise, offset or charge")
    white_part = np.mean(gamma[None, :] ** 2 * white, axis=1)
    folded = np.mean(gamma[None, :, None] * signs[:, :, None] * np.sqrt(flicker), axis=1) ** 2
    return (white_part[:, None] + folded) / (2 * q_max_c ** 2 * (2 * np.pi * offsets[None, :]) ** 2)


def log_interp(frequency_hz, table_hz, density):
    """Density between the points of a logarithmic sweep, straight on log-log axes and flat beyond its ends."""
    table, density = _finite("log interpolation", table_hz, density)
    if table.ndim != 1 or table.shape != density.shape or np.any(table <= 0) or np.any(np.diff(table) <= 0):
        raise ValueError("log interpolation: rising positive frequencies with one density each are needed")
    if np.any(density <= 0):
        raise ValueError("log interpolation: a density is not positive")
    return np.exp(np.interp(np.log(frequency_hz), np.log(table), np.log(density)))


def duty_noise(frequency_hz, density, duty):
    """Cycle average of a noise current that reaches its output only for a share duty of each cycle.

    Noise far slower than the cycle is scaled by duty^2 like a steady current, and the white floor
    (the density at the highest frequency) adds duty - duty^2, so that white noise keeps duty times its density.
    """
    frequency, density = _finite("duty noise", frequency_hz, density)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("duty noise: rising frequencies with one density each are needed")
    if not 0 < duty <= 1 or np.any(density < 0):
        raise ValueError("duty noise: the duty lies outside 0 to 1 or a density is negative")
    return duty ** 2 * density + (duty - duty ** 2) * density[-1]


def tank_loss(frequency_hz, impedance_ohm, resonance_hz):
    """Differential inductance and parallel loss conductance of a coil from its impedance."""
    frequency, = _finite("tank loss", frequency_hz)
    impedance = np.asarray(impedance_ohm, complex)
    if frequency.shape != impedance.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("tank loss: frequencies must rise and match the impedances")
    if not frequency[0] <= resonance_hz <= frequency[-1]:
        raise ValueError("tank loss: the oscillation frequency lies outside the sweep")
    inductance = impedance[0].imag / (2 * np.pi * frequency[0])
    admittance = 1 / impedance
    conductance = np.interp(resonance_hz, frequency, admittance.real)
    if inductance <= 0 or conductance <= 0:
        raise ValueError("tank loss: the coil is not an inductor with loss")
    return float(inductance), float(conductance)


# amplitude loop

def cycle_frequency(time, difference):
    """Frequency of every whole cycle between rising zero crossings, at the cycle's middle."""
    edges = measure.crossings(time, difference, 0.0)
    if edges.size < 3:
        raise ValueError("cycle frequency: fewer than three rising crossings")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def step_change(time, reference, stepped):
    """What a step changed: the stepped run's cycle frequency less the reference run's, both runs alike up to the
    step, at the stepped run's cycle middles."""
    middles, frequency = cycle_frequency(time[1], stepped)
    reference_middles, reference_frequency = cycle_frequency(time[0], reference)
    inside = (middles >= reference_middles[0]) & (middles <= reference_middles[-1])
    if inside.sum() < 3:
        raise ValueError("step change: the runs do not overlap")
    return middles[inside], frequency[inside] - np.interp(middles[inside], reference_middles, reference_frequency)


@dataclass(frozen=True)
class LoopTransfer:
    """H(s) = (dc + high s tau) / (1 + s tau + s^2 tau envelope), in Hz per unit of the stepped source.

    dc holds with the amplitude loop settled, and high between the loop's corner 1 / (2 pi tau) and the
    tank's own amplitude response 1 / (2 pi envelope), where the loop no longer acts. An envelope over a
    quarter of tau makes the poles complex, as a loop that rings.
    """
    dc: float
    high: float
    tau_s: float
    envelope_s: float

    def denominator(self):
        return np.array([self.tau_s * self.envelope_s, self.tau_s, 1.0])

    def response(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, float)
        return (self.dc + self.high * s * self.tau_s) / np.polyval(self.denominator(), s)

    def step(self, time_s):
        """Response to a unit step at time zero, from the residues at the two poles."""
        time = np.clip(np.asarray(time_s, float), 0, None)
        denominator = self.denominator()
        # a double pole is moved apart by a part in a million, far under any fit's resolution
        if abs(denominator[1] ** 2 - 4 * denominator[0]) < 1e-9 * denominator[1] ** 2:
            denominator = denominator * np.array([1 + 1e-6, 1, 1])
        value = np.full(time.shape, self.dc, complex)
        for pole in np.roots(denominator):
            residue = (self.dc + self.high * pole * self.tau_s) / (pole * np.polyval(np.polyder(denominator), pole))
            value += residue * np.exp(pole * time)
        return value.real

    @property
    def corner_hz(self):
        return 1 / (2 * np.pi * self.tau_s)


def fit_loop_step(time_s, change, step_at_s, size):
    """LoopTransfer per unit of size, and the rms misfit as a share of the largest value, from the change that
    a step of size at step_at_s made, fitted from the step to the end of the run. dc and high enter linearly
    and are solved for at each pair of time constants."""
    time, change = _finite("loop step", time_s, change)
    if time.ndim != 1 or time.shape != change.shape or np.any(np.diff(time) <= 0):
        raise ValueError("loop step: rising times with one change each are needed")
    if size == 0 or not np.isfinite(size):
        raise ValueError("loop step: the step has no size")
    after = time > step_at_s
    if after.sum() < 20 or time[0] >= step_at_s:
        raise ValueError("loop step: the run must reach well before and after the step")
    elapsed, response = time[after] - step_at_s, change[after] / size
    span = elapsed[-1]

    def solve(logs):
        tau, envelope = np.exp(logs)
        design = np.column_stack([LoopTransfer(1.0, 0.0, tau, envelope).step(elapsed),
                                  LoopTransfer(0.0, 1.0, tau, envelope).step(elapsed)])
        (dc, high), *_ = np.linalg.lstsq(design, response, rcond=None)
        return LoopTransfer(float(dc), float(high), float(tau), float(envelope)), design @ [dc, high] - response

    best = None
    for tau in span * np.array([0.03, 0.1, 0.3]):
        for share in (0.05, 0.3, 1.0):
            found = optimize.least_squares(lambda logs: solve(logs)[1], np.log([tau, tau * share]),
                                           bounds=(np.log([span / 1000, span / 1e4]), np.log([span, span])))
            if best is None or found.cost < best.cost:
                best = found
    transfer, misfit = solve(best.x)
    scale = max(abs(transfer.dc), abs(transfer.high), np.max(np.abs(response)))
    if not scale > 0:
        raise ValueError("loop step: the step changed nothing")
    return transfer, float(np.sqrt(np.mean(misfit ** 2)) / scale)


def referred_noise(vectors, gain=None):
    """Each device's noise density (unit^2/Hz) referred to the noise command's input, from a noise plot with
    its per-device vectors: divided by gain (output over input, complex or magnitude) at every frequency, or by
    the plot's own onoise_spectrum over inoise_spectrum."""
    devices = device_noise(vectors)
    if gain is None:
        if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
            raise ValueError("referred noise: the plot holds no onoise_spectrum and inoise_spectrum")
        gain = np.abs(vectors["onoise_spectrum"]) / np.abs(vectors["inoise_spectrum"])
    gain = np.abs(np.asarray(gain, complex))
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("referred noise: a gain is zero or not finite")
    return {name: np.abs(np.asarray(density)) ** 2 / gain ** 2 for name, density in devices.items()}


# loop filter

def filter_values(frequency_hz, impedance_ohm):
    """R2, C1 and C2 of the filter, fitted to its impedance: C2 in parallel with R2 in series with C1."""
    frequency, = _finite("filter fit", frequency_hz)
    impedance = np.asarray(impedance_ohm, complex)
    if frequency.shape != impedance.shape or frequency.size < 4 or np.any(np.diff(frequency) <= 0):
        raise ValueError("filter fit: four or more rising frequencies with one impedance each are needed")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("filter fit: an impedance is zero or not finite")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    c2 = admittance[-1].imag / omega[-1]
    c1 = admittance[0].imag / omega[0] - c2
    r2 = 1 / admittance[-1].real if admittance[-1].real > 0 else 0.0
    if min(c1, c2, r2) <= 0:
        raise ValueError("filter fit: the impedance is not that of the filter")

    def model(logs):
        r, capacitor1, capacitor2 = np.exp(logs)
        return 1j * omega * capacitor2 + 1j * omega * capacitor1 / (1 + 1j * omega * r * capacitor1)

    def residual(logs):
        error = (model(logs) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    found = optimize.least_squares(residual, np.log([r2, c1, c2]), xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(residual(found.x))) > 0.02:
        raise ValueError(f"filter fit: misfit of {np.max(np.abs(residual(found.x))) * 100:.1f} %")
    r2, c1, c2 = np.exp(found.x)
    return float(r2), float(c1), float(c2)


# oscillator's load on vctrl

def delivered_charge(time, source_current):
    """Charge that a voltage source has delivered into its positive node since the run began. ngspice gives the
    current through the source from its positive node to its negative one, so delivering is negative."""
    time, current = _finite("delivered charge", time, source_current)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("delivered charge: equal one-dimensional time and current with time rising are needed")
    return -np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))


def cycle_charge(time, charge, difference, at, span):
    """Charge averaged over the whole tank cycles that end by at within span, which removes the tank's ripple."""
    edges = measure.crossings(time, difference, 0.0)
    edges = edges[(edges >= at - span) & (edges <= at)]
    if edges.size < 3:
        raise ValueError(f"cycle charge: fewer than three tank cycles between {at - span:g} and {at:g} s")
    return measure.average(time, charge, edges[0], edges[-1])


def step_capacitance(time, source_current, difference, boundaries, levels, span):
    """Capacitance on the stepped source: the charge that each step of levels draws, read at boundaries (the
    start of each step's ramp and the run's end), fitted to C times the step by least squares. Steps of
    +d, -d, -d, +d cancel a charge drift that changes linearly over the run."""
    boundaries, levels = np.asarray(boundaries, float), np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 2 or boundaries.shape != (levels.size,) or np.any(np.diff(boundaries) <= 0):
        raise ValueError("step capacitance: one boundary after each of two or more levels is needed")
    charge = delivered_charge(time, source_current)
    read = np.array([cycle_charge(time, charge, difference, at, span) for at in boundaries])
    steps = np.diff(levels)
    if np.any(steps == 0):
        raise ValueError("step capacitance: a step of zero")
    capacitance = float(np.sum(np.diff(read) * steps) / np.sum(steps ** 2))
    if not capacitance > 0:
        raise ValueError(f"step capacitance: {capacitance:g} F is not positive")
    return capacitance


def staircase_capacitance(time, source_current, difference, boundaries, levels, span):
    """The chord capacitance of each step of a rising staircase of levels, placed at the step's middle, from the
    charge read at boundaries (the start of each step's ramp and the run's end). In a staircase each window
    also takes up what the steps before it still draw, so a part of the load slower than one window counts."""
    boundaries, levels = np.asarray(boundaries, float), np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 2 or boundaries.shape != (levels.size,) or np.any(np.diff(boundaries) <= 0):
        raise ValueError("staircase capacitance: one boundary after each of two or more levels is needed")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("staircase capacitance: the levels must rise")
    charge = delivered_charge(time, source_current)
    read = np.array([cycle_charge(time, charge, difference, at, span) for at in boundaries])
    chords = np.diff(read) / np.diff(levels)
    if np.any(chords <= 0):
        raise ValueError("staircase capacitance: a step drew no charge")
    return (levels[1:] + levels[:-1]) / 2, chords


# start-up

def settle_time(time, values, tolerance, start, quiet=0.25):
    """Time after start at which values last left tolerance of their final value. The last quiet share of
    the run must stay inside tolerance, so that a trace still moving at the end is never taken as settled."""
    time, values = _finite("settle time", time, values)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3 or np.any(np.diff(time) <= 0):
        raise ValueError("settle time: one rising time per value and three or more points are needed")
    if not time[0] <= start < time[-1] or tolerance <= 0:
        raise ValueError("settle time: the start must lie inside the run and the tolerance above zero")
    outside = np.abs(values - values[-1]) > tolerance
    outside &= time >= start
    if np.any(outside & (time >= time[-1] - quiet * (time[-1] - start))):
        raise ValueError("settle time: still moving in the last part of the run")
    if not outside.any():
        return 0.0
    return float(time[np.flatnonzero(outside)[-1] + 1] - start)


# pulses and currents

def pulse_widths(time, values, level):
    """Widths of the high pulses of values at level, from each rising crossing to the next falling one."""
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no whole pulse")
    return np.array(widths)


def threshold_crossing(widths, slipped):
    """Width at which slip first sets over a rising sweep, halfway between the last clean and first slipped pulse."""
    widths = np.asarray(widths, float)
    slipped = np.asarray(slipped, bool)
    if widths.ndim != 1 or widths.shape != slipped.shape or widths.size < 2 or np.any(np.diff(widths) <= 0):
        raise ValueError("threshold: two or more rising widths with one reading each are needed")
    if slipped[0] or not slipped.any():
        raise ValueError("threshold: slip must be clear at the narrowest pulse and set at the widest")
    first = int(np.argmax(slipped))
    if not slipped[first:].all():
        raise ValueError("threshold: slip clears again at a wider pulse")
    return float((widths[first - 1] + widths[first]) / 2)


def resonance(frequency_hz, admittance):
    """Frequency at which the susceptance crosses zero going up, and the conductance there."""
    frequency, = _finite("resonance", frequency_hz)
    admittance = np.asarray(admittance, complex)
    if frequency.shape != admittance.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("resonance: frequencies must rise and match the admittances")
    susceptance = admittance.imag
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if index.size != 1:
        raise ValueError(f"resonance: {index.size} upward zero crossings of the susceptance in the sweep")
    low, high = index[0], index[0] + 1
    share = -susceptance[low] / (susceptance[high] - susceptance[low])
    found = frequency[low] + share * (frequency[high] - frequency[low])
    return float(found), float(admittance.real[low] + share * (admittance.real[high] - admittance.real[low]))


def startup_margin(frequency_hz, admittance_on, admittance_off):
    """Negative conductance of the running pair over the tank's own loss, at the resonance of the idle tank."""
    resonance_hz, loss = resonance(frequency_hz, admittance_off)
    if loss <= 0:
        raise ValueError("start-up margin: the idle tank shows no loss")
    running = np.interp(resonance_hz, frequency_hz, np.asarray(admittance_on, complex).real)
    return (loss - running) / loss, resonance_hz


# ngspice files

def device_noise(vectors):
    """Output noise density of each device (V/sqrt(Hz)) from a noise plot, without the parts of each device.

    ngspice gives a device's total and then its parts under the total's name with a suffix, so a
    vector whose name extends another one's is a part and is left out.
    """
    names = sorted(name for name in vectors if name.startswith("onoise") and "spectrum" not in name
                   and "total" not in name)
    totals, last = {}, None
    for name in names:
        if last is not None and name.startswith(last) and name[len(last)] in "._":
            continue
        totals[name] = vectors[name]
        last = name
    if not totals:
        raise ValueError("no device noise in the plot; the noise command needs its summary count")
    return totals


def values_file(path, names):
    """Values printed by ngspice as 'name = number' lines, for the names asked for."""
    found = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{path}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def supply_current_ua(path, source="vdd"):
    """Current that a supply source delivers, in uA, from the i(source) that ngspice prints (negative while it delivers)."""
    name = f"i({source})"
    value = values_file(path, [name])[name]
    if not np.isfinite(value) or value >= 0:
        raise ValueError(f"{path}: {name} = {value:g}, so the supply delivers no current")
    return -value * 1e6
