import dataclasses
import math

import numpy as np
from scipy import linalg, optimize


def _coefficients(parameters):
    """Open loop as a / s^2 (1 + s R2 C1) / (1 + s tau), with tau the pole of C2 against R2 and C1."""
    p = parameters
    capacitance = p.c1_f + p.c2_f
    tau = p.r2_ohm * p.c1_f * p.c2_f / capacitance
    a = p.pump_a * p.vco_gain_hz_per_v / (p.divide * capacitance)
    return a, p.r2_ohm * p.c1_f, tau


def filter_impedance(parameters, frequency_hz):
    p = parameters
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    capacitance = p.c1_f + p.c2_f
    tau = p.r2_ohm * p.c1_f * p.c2_f / capacitance
    return (1 + s * p.r2_ohm * p.c1_f) / (s * capacitance * (1 + s * tau))


def open_loop(parameters, frequency_hz):
    p = parameters
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return p.pump_a / (2 * np.pi) * filter_impedance(p, frequency_hz) * 2 * np.pi * p.vco_gain_hz_per_v / s / p.divide


def closed_loop(parameters, frequency_hz):
    """Output phase over N times the reference phase, G / (1 + G), which is 1 at low frequency."""
    gain = open_loop(parameters, frequency_hz)
    return gain / (1 + gain)


def error_transfer(parameters, frequency_hz):
    """1 / (1 + G), the high-pass that the VCO's own phase noise sees."""
    return 1 / (1 + open_loop(parameters, frequency_hz))


def _natural_hz(parameters):
    a, _, _ = _coefficients(parameters)
    return math.sqrt(a) / (2 * math.pi)


def _log_search(function, centre_hz):
    """Frequency of the first sign change of function above centre_hz / 1e3, on a log grid."""
    grid = centre_hz * np.logspace(-3, 4, 1401)
    values = function(grid)
    change = np.nonzero(np.diff(np.sign(values)) != 0)[0]
    if change.size == 0:
        raise ValueError("no crossing found within seven decades around the natural frequency")
    low, high = grid[change[0]], grid[change[0] + 1]
    return optimize.brentq(lambda x: function(np.array([x]))[0], low, high, xtol=1e-9 * low, rtol=1e-12)


def _peak(parameters):
    centre = _natural_hz(parameters)
    grid = centre * np.logspace(-3, 3, 1201)
    magnitude = np.abs(closed_loop(parameters, grid))
    index = int(np.argmax(magnitude))
    if index == 0:
        return grid[0], magnitude[0]
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]
    found = optimize.minimize_scalar(lambda x: -abs(closed_loop(parameters, np.array([x]))[0]),
                                     bounds=(low, high), method="bounded", options={"xatol": 1e-9 * low})
    return found.x, -found.fun


def bandwidth_hz(parameters):
    peak_hz, _ = _peak(parameters)

    def excess(frequency):
        return np.abs(closed_loop(parameters, frequency)) ** 2 - 0.5

    grid = peak_hz * np.logspace(0, 4, 801)
    values = excess(grid)
    change = np.nonzero(values < 0)[0]
    if change.size == 0 or change[0] == 0:
        raise ValueError("the closed loop does not fall 3 dB within four decades above its peak")
    return optimize.brentq(lambda x: excess(np.array([x]))[0], grid[change[0] - 1], grid[change[0]], rtol=1e-12)


def peaking_db(parameters):
    _, magnitude = _peak(parameters)
    return 20 * math.log10(max(magnitude, 1.0))


def crossover_hz(parameters):
    return _log_search(lambda frequency: np.abs(open_loop(parameters, frequency)) - 1, _natural_hz(parameters))


def phase_margin_deg(parameters):
    gain = open_loop(parameters, np.array([crossover_hz(parameters)]))[0]
    return 180 + math.degrees(np.angle(gain))


def _error_system(parameters):
    """E(s) / theta_step = (1 / s) / (1 + G) as numerator and denominator in s."""
    a, zero, tau = _coefficients(parameters)
    numerator = np.array([tau, 1.0, 0.0])
    denominator = np.array([tau, 1.0, a * zero, a])
    if tau == 0:
        numerator, denominator = numerator[1:], denominator[1:]
    return numerator, denominator


def closed_loop_poles(parameters):
    _, denominator = _error_system(parameters)
    return np.roots(denominator)


def phase_step_response(parameters, time_s):
    """Phase error after a unit step of reference phase, 1 at t = 0 and going to 0."""
    numerator, denominator = _error_system(parameters)
    numerator, denominator = numerator / denominator[0], denominator / denominator[0]
    time_s = np.asarray(time_s, dtype=float)
    poles = np.roots(denominator)
    separation = np.abs(poles[:, None] - poles[None, :])
    np.fill_diagonal(separation, np.inf)
    if np.min(separation) > 1e-6 * np.max(np.abs(poles)):
        residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
        response = (residues[None, :] * np.exp(np.outer(np.maximum(time_s, 0.0).ravel(), poles))).sum(axis=1).real
    else:
        # repeated poles, so use the companion form instead of partial fractions
        order = poles.size
        companion = np.zeros((order, order))
        companion[0, :] = -denominator[1:]
        companion[1:, :-1] = np.eye(order - 1)
        output = np.zeros(order)
        output[order - numerator.size:] = numerator
        start = np.zeros(order)
        start[0] = 1.0
        response = np.array([output @ linalg.expm(companion * max(t, 0.0)) @ start for t in time_s.ravel()])
    return np.where(time_s < 0, 0.0, response.reshape(time_s.shape))


def slow_time_constant_s(parameters):
    return float(1 / np.min(-closed_loop_poles(parameters).real))


def local_gains(levels_v, frequencies_hz, low_v, high_v):
    """Slope of the tuning curve between each pair of neighbouring levels inside low_v to high_v, placed at
    their midpoint. Returns the midpoints and the slopes in Hz/V."""
    levels, frequencies = np.asarray(levels_v, dtype=float), np.asarray(frequencies_hz, dtype=float)
    if levels.ndim != 1 or levels.shape != frequencies.shape:
        raise ValueError("local gains: one frequency for each vctrl level is needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))):
        raise ValueError("local gains: a level or frequency is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("local gains: the vctrl levels must rise")
    tolerance = 1e-9 * max(1.0, abs(high_v))
    inside = (levels >= low_v - tolerance) & (levels <= high_v + tolerance)
    if inside.sum() < 2:
        raise ValueError(f"local gains: fewer than two levels between {low_v:g} and {high_v:g} V")
    levels, frequencies = levels[inside], frequencies[inside]
    return (levels[1:] + levels[:-1]) / 2, np.diff(frequencies) / np.diff(levels)


def over_gains(parameters, gains_hz_per_v):
    """Bandwidth in Hz and peaking in dB of the loop at each VCO gain, with the pump and filter of parameters.
    A gain outside the parameters' range, such as the negative slope of a falling curve, raises ParameterError."""
    bandwidths, peakings = [], []
    for gain in np.asarray(gains_hz_per_v, dtype=float).ravel():
        changed = dataclasses.replace(parameters, vco_gain_hz_per_v=float(gain))
        bandwidths.append(bandwidth_hz(changed))
        peakings.append(peaking_db(changed))
    return np.array(bandwidths), np.array(peakings)
