"""Phase noise and jitter estimates from simulated sensitivities and device noise.

ngspice devices are silent in transient, so every figure here is an estimate built from noise densities
and transfer functions, never a measured jitter.
"""
import math
from dataclasses import dataclass

import numpy as np

from . import transfer

BOLTZMANN = 1.380649e-23

# clean 100 MHz crystal reference, falling 20 dB a decade onto its floor
REFERENCE_OFFSET_HZ = 10e3
REFERENCE_DBC_PER_HZ = -140.0
REFERENCE_FLOOR_DBC_PER_HZ = -155.0

JITTER_BAND_HZ = (10e3, 50e6)


def from_dbc(level):
    return 10 ** (np.asarray(level, dtype=float) / 10)


def to_dbc(level):
    return 10 * np.log10(level)


def _density(value, frequency_hz):
    return np.broadcast_to(value(frequency_hz) if callable(value) else np.asarray(value, dtype=float),
                           np.shape(frequency_hz)).astype(float)


def rms_jitter(frequency_hz, phase_noise, carrier_hz):
    """sigma_t = sqrt(2 integral L(f) df) / (2 pi f0), with L the single-sideband phase noise in 1/Hz."""
    return math.sqrt(2 * np.trapezoid(phase_noise, frequency_hz)) / (2 * math.pi * carrier_hz)


@dataclass(frozen=True)
class ImpulseSensitivity:
    gamma_rms: float
    gamma_dc: float
    q_max_c: float


def impulse_sensitivity(phase_per_charge, node_capacitance_f, amplitude_v, kick_times_s=None, period_s=None):
    """Gamma_rms, Gamma_dc and q_max from the phase shift (rad) per injected charge (C) of kicks over one cycle.

    Kicks are taken as evenly spaced unless their times and the period are given.
    """
    q_max = node_capacitance_f * amplitude_v
    gamma = np.asarray(phase_per_charge, dtype=float) * q_max
    if gamma.ndim != 1 or gamma.size < 4 or not np.all(np.isfinite(gamma)):
        raise ValueError("the ISF needs at least four finite samples over one cycle")
    if kick_times_s is None:
        return ImpulseSensitivity(float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma)), q_max)

    if period_s is None:
        raise ValueError("kick times need the oscillator period")
    phase = np.mod(np.asarray(kick_times_s, dtype=float), period_s) / period_s
    order = np.argsort(phase)
    phase, gamma = phase[order], gamma[order]
    closed_phase = np.concatenate((phase, [phase[0] + 1]))
    closed_gamma = np.concatenate((gamma, [gamma[0]]))
    mean = np.trapezoid(closed_gamma, closed_phase)
    mean_square = np.trapezoid(closed_gamma ** 2, closed_phase)
    return ImpulseSensitivity(float(math.sqrt(mean_square)), float(mean), q_max)


def oscillator_phase_noise(frequency_hz, isf, current_density_a2_per_hz, flicker_corner_hz=0.0):
    """Open-loop L(f) of one white current source with its own 1/f corner, after Hajimiri and Lee."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    sensitivity = isf.gamma_rms ** 2 + isf.gamma_dc ** 2 * flicker_corner_hz / frequency_hz
    return current_density_a2_per_hz * sensitivity / (2 * isf.q_max_c ** 2 * (2 * math.pi * frequency_hz) ** 2)


def reference_phase_noise(frequency_hz):
    floor = from_dbc(REFERENCE_FLOOR_DBC_PER_HZ)
    slope = from_dbc(REFERENCE_DBC_PER_HZ) - floor
    return slope * (REFERENCE_OFFSET_HZ / np.asarray(frequency_hz, dtype=float)) ** 2 + floor


class Oscillator:
    """The VCO's own noise, high-passed by 1 / (1 + G). Sources are (ISF, A^2/Hz, 1/f corner in Hz)."""

    def __init__(self, sources, name="vco"):
        self.name = name
        self.sources = list(sources)

    def open_loop(self, frequency_hz):
        return sum(oscillator_phase_noise(frequency_hz, *source) for source in self.sources)

    def output(self, parameters, frequency_hz):
        return self.open_loop(frequency_hz) * np.abs(transfer.error_transfer(parameters, frequency_hz)) ** 2


class OpenLoopOscillator(Oscillator):
    """The VCO's own noise given directly as its open-loop L(f) in 1/Hz."""

    def __init__(self, phase_noise, name="vco"):
        super().__init__([], name)
        self.phase_noise = phase_noise

    def open_loop(self, frequency_hz):
        return _density(self.phase_noise, frequency_hz)


class Pump:
    """Pump current noise in A^2/Hz, averaged over the reference cycle, low-passed by the loop."""

    def __init__(self, current_density_a2_per_hz, name="pump"):
        self.name = name
        self.density = current_density_a2_per_hz

    def output(self, parameters, frequency_hz):
        referred = _density(self.density, frequency_hz) * (2 * math.pi / parameters.pump_a) ** 2
        gain = parameters.divide ** 2 * np.abs(transfer.closed_loop(parameters, frequency_hz)) ** 2
        return referred * gain / 2


class FilterResistor:
    """Thermal noise of R2, through C1 and C2 onto vctrl and so into the VCO."""

    def __init__(self, temperature_k=300.0, name="r2"):
        self.name = name
        self.temperature_k = temperature_k

    def output(self, parameters, frequency_hz):
        p = parameters
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        density = 4 * BOLTZMANN * self.temperature_k * p.r2_ohm
        tau = p.r2_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
        divider = p.c1_f / ((p.c1_f + p.c2_f) * np.abs(1 + 2j * math.pi * frequency_hz * tau))
        return _tuned(density * divider ** 2, p.vco_gain_hz_per_v, parameters, frequency_hz)


class TuningNode:
    """Voltage noise in V^2/Hz on a node that moves the VCO frequency by sensitivity_hz_per_v."""

    def __init__(self, name, voltage_density_v2_per_hz, sensitivity_hz_per_v):
        self.name = name
        self.density = voltage_density_v2_per_hz
        self.sensitivity = sensitivity_hz_per_v

    def output(self, parameters, frequency_hz):
        return _tuned(_density(self.density, frequency_hz), self.sensitivity, parameters, frequency_hz)


class ShapedNode:
    """Noise in unit^2/Hz that reaches the VCO frequency through a transfer in Hz per unit that changes with the
    offset, such as a source inside the amplitude loop. transfer(frequency_hz) may be complex."""

    def __init__(self, name, density, transfer):
        self.name = name
        self.density = density
        self.transfer = transfer

    def open_loop(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        sensitivity = np.abs(self.transfer(frequency_hz))
        return _density(self.density, frequency_hz) * (sensitivity / frequency_hz) ** 2 / 2

    def output(self, parameters, frequency_hz):
        return self.open_loop(frequency_hz) * np.abs(transfer.error_transfer(parameters, frequency_hz)) ** 2


def _tuned(voltage_density, sensitivity_hz_per_v, parameters, frequency_hz):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    phase = voltage_density * (sensitivity_hz_per_v / frequency_hz) ** 2
    return phase * np.abs(transfer.error_transfer(parameters, frequency_hz)) ** 2 / 2


class Dividers:
    """White edge jitter of the dividers, as phase noise at the PFD, low-passed and multiplied by N."""

    def __init__(self, jitter_s, name="dividers"):
        self.name = name
        self.jitter_s = jitter_s

    def output(self, parameters, frequency_hz):
        reference = parameters.reference_hz
        at_pfd = (2 * math.pi * reference * self.jitter_s) ** 2 / reference
        gain = parameters.divide ** 2 * np.abs(transfer.closed_loop(parameters, frequency_hz)) ** 2
        return at_pfd * gain * np.ones(np.shape(frequency_hz))


class Reference:
    def __init__(self, name="reference"):
        self.name = name

    def output(self, parameters, frequency_hz):
        gain = parameters.divide ** 2 * np.abs(transfer.closed_loop(parameters, frequency_hz)) ** 2
        return reference_phase_noise(frequency_hz) * gain


@dataclass
class Contribution:
    phase_noise_dbc: np.ndarray
    jitter_s: float


@dataclass
class Budget:
    frequency_hz: np.ndarray
    contributions: dict
    total_dbc: np.ndarray
    jitter_s: float

    def lines(self):
        low, high = self.frequency_hz[0], self.frequency_hz[-1]
        lines = [f"# random jitter estimate, {low / 1e3:g} kHz to {high / 1e6:g} MHz, from noise densities "
                 "and the model's transfer functions, not from a noisy simulation"]
        lines += [f"jitter_{name}_fs = {share.jitter_s * 1e15:.1f}" for name, share in self.contributions.items()]
        lines.append(f"jitter_total_fs = {self.jitter_s * 1e15:.1f}")
        return lines


def budget(parameters, sources, band_hz=JITTER_BAND_HZ, points=2001):
    """Output phase noise of each source and of all together, with each one's rms jitter over band_hz."""
    frequency_hz = np.logspace(math.log10(band_hz[0]), math.log10(band_hz[1]), points)
    carrier = parameters.output_hz
    contributions = {}
    total = np.zeros_like(frequency_hz)
    for source in sources:
        if source.name in contributions:
            raise ValueError(f"two noise sources are named {source.name}")
        level = np.asarray(source.output(parameters, frequency_hz), dtype=float)
        total += level
        contributions[source.name] = Contribution(to_dbc(level), rms_jitter(frequency_hz, level, carrier))
    return Budget(frequency_hz, contributions, to_dbc(total), rms_jitter(frequency_hz, total, carrier))
