import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise, transfer
from model.parameters import nominal

CARRIER = 3.2e9


def test_white_phase_noise_integrates_to_its_known_jitter():
    frequency = np.logspace(4, math.log10(50e6), 3001)
    level = np.full_like(frequency, noise.from_dbc(-130.0))
    expected = math.sqrt(2 * 1e-13 * (50e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(157.3e-15, rel=1e-3, abs=0)
    assert noise.rms_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=1e-9, abs=0)


def test_falling_phase_noise_integrates_to_its_known_jitter():
    # a / f^2 from f1 to f2 integrates to a (1 / f1 - 1 / f2)
    frequency = np.logspace(4, math.log10(50e6), 3001)
    level = 1e-5 / frequency ** 2
    expected = math.sqrt(2 * 1e-5 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=1e-4, abs=0)
    assert noise.rms_jitter(frequency, 4 * level, CARRIER) == pytest.approx(2 * expected, rel=1e-4, abs=0)


def test_white_source_through_the_budget():
    """A tuning node whose noise falls as f^2 gives flat phase noise once the loop no longer acts."""
    parameters = nominal(vco_gain_hz_per_v=1e5, pump_up_a=1e-6, pump_dn_a=1e-6)
    sensitivity = 1e6

    def density(frequency):
        return 2e-13 * (frequency / sensitivity) ** 2

    result = noise.budget(parameters, [noise.TuningNode("flat", density, sensitivity)])
    expected = math.sqrt(2 * 1e-13 * (50e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert result.jitter_s == pytest.approx(expected, rel=1e-3, abs=0)
    assert result.contributions["flat"].jitter_s == pytest.approx(expected, rel=1e-3, abs=0)
    assert np.allclose(result.total_dbc[result.frequency_hz > 100e3], -130.0, atol=0.02)


def test_sinusoidal_isf():
    kicks = 40
    phase = 2 * np.pi * np.arange(kicks) / kicks
    capacitance, amplitude = 1.2e-12, 0.4
    q_max = capacitance * amplitude
    isf = noise.impulse_sensitivity(np.sin(phase) / q_max, capacitance, amplitude)
    assert isf.gamma_rms == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)
    assert abs(isf.gamma_dc) < 1e-12
    assert isf.q_max_c == pytest.approx(0.48e-12, rel=1e-6, abs=0)

    shifted = noise.impulse_sensitivity((0.2 + np.cos(phase)) / q_max, capacitance, amplitude)
    assert shifted.gamma_dc == pytest.approx(0.2, rel=1e-9, abs=0)
    assert shifted.gamma_rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=1e-9, abs=0)


def test_isf_from_uneven_kick_times():
    period = 1 / CARRIER
    times = np.sort(np.random.default_rng(7).uniform(0, period, 200))
    capacitance, amplitude = 1e-12, 0.4
    gamma = 0.1 + np.sin(2 * np.pi * times / period)
    isf = noise.impulse_sensitivity(gamma / (capacitance * amplitude), capacitance, amplitude, times, period)
    assert isf.gamma_dc == pytest.approx(0.1, abs=2e-3)
    assert isf.gamma_rms == pytest.approx(math.sqrt(0.01 + 0.5), rel=2e-3, abs=0)
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(gamma, capacitance, amplitude, times)
    with pytest.raises(ValueError):
        noise.impulse_sensitivity([0.1, math.nan, 0.2, 0.3], capacitance, amplitude)


def test_oscillator_white_and_flicker_regions():
    isf = noise.ImpulseSensitivity(gamma_rms=0.5, gamma_dc=0.1, q_max_c=0.5e-12)
    density = 1e-22
    white = 10 * math.log10(0.25 * density / (2 * 0.25e-24 * (2 * math.pi * 1e6) ** 2))
    assert noise.to_dbc(noise.oscillator_phase_noise(1e6, isf, density)) == pytest.approx(white, abs=1e-9)

    # the 1/f^3 corner lies at the device corner times (Gamma_dc / Gamma_rms)^2
    corner = 1e6 * (0.1 / 0.5) ** 2
    flicker = noise.oscillator_phase_noise(corner, isf, density, flicker_corner_hz=1e6)
    assert flicker == pytest.approx(2 * noise.oscillator_phase_noise(corner, isf, density), rel=1e-12, abs=0)
    slope = noise.to_dbc(noise.oscillator_phase_noise([1.0, 10.0], isf, density, flicker_corner_hz=1e6))
    assert slope[0] - slope[1] == pytest.approx(30.0, abs=0.1)


def test_oscillator_is_high_passed_by_the_loop():
    parameters = nominal()
    isf = noise.ImpulseSensitivity(0.5, 0.0, 0.5e-12)
    source = noise.Oscillator([(isf, 1e-22, 0.0)])
    frequency = np.array([10e3, 50e6])
    ratio = source.output(parameters, frequency) / source.open_loop(frequency)
    assert ratio[0] < 1e-3
    assert ratio[1] == pytest.approx(1.0, abs=0.02)
    assert np.allclose(ratio, np.abs(transfer.error_transfer(parameters, frequency)) ** 2)


def test_reference_figures():
    assert noise.to_dbc(noise.reference_phase_noise(10e3)) == pytest.approx(-140.0, abs=1e-9)
    assert noise.to_dbc(noise.reference_phase_noise(50e6)) == pytest.approx(-155.0, abs=0.01)
    parameters = nominal()
    low = noise.Reference().output(parameters, np.array([10e3]))[0]
    assert noise.to_dbc(low) == pytest.approx(-140 + 20 * math.log10(32), abs=0.01)


def test_pump_and_divider_inside_the_loop_bandwidth():
    parameters = nominal()
    frequency = np.array([10e3])
    pump = noise.Pump(1e-24).output(parameters, frequency)[0]
    assert pump == pytest.approx(1e-24 * (2 * math.pi * 32 / 200e-6) ** 2 / 2, rel=1e-3, abs=0)
    assert noise.Pump(1e-24).output(nominal(pump_up_a=400e-6, pump_dn_a=400e-6), frequency)[0] == \
        pytest.approx(pump / 4, rel=1e-3, abs=0)

    dividers = noise.Dividers(1e-12).output(parameters, frequency)[0]
    assert dividers == pytest.approx(32 ** 2 * (2 * math.pi * 100e6 * 1e-12) ** 2 / 100e6, rel=1e-3, abs=0)


def r2_output(frequency, c1=28e-12, c2=1e-12, r2=20e3, gain=70e6, temperature=300.0):
    """4 k T R2 through C1 / ((C1 + C2)(1 + s R2 C1 C2 / (C1 + C2))), then Kvco / f, single-sided."""
    tau = r2 * c1 * c2 / (c1 + c2)
    vctrl = 4 * noise.BOLTZMANN * temperature * r2 * (c1 / (c1 + c2)) ** 2 / (1 + (2 * math.pi * frequency * tau) ** 2)
    return vctrl * (gain / frequency) ** 2 / 2


def test_filter_resistor_far_outside_the_loop():
    parameters = nominal(c1_f=28e-12, c2_f=1e-12)
    frequency = np.array([300e6])
    expected = r2_output(300e6)
    assert noise.FilterResistor().output(parameters, frequency)[0] == pytest.approx(expected, rel=2e-3, abs=0)
    doubled = noise.FilterResistor(temperature_k=600).output(parameters, frequency)[0]
    assert doubled == pytest.approx(2 * expected, rel=2e-3, abs=0)


def test_filter_resistor_divider_and_pole():
    """A loop too slow to act leaves R2's noise as its divider and pole make it, below, at and above the pole."""
    parameters = nominal(vco_gain_hz_per_v=1e5, pump_up_a=1e-6, pump_dn_a=1e-6, c1_f=28e-12, c2_f=1e-12)
    pole = (28e-12 + 1e-12) / (2 * math.pi * 20e3 * 28e-12 * 1e-12)
    assert pole == pytest.approx(8.242e6, rel=1e-3, abs=0)
    frequency = np.array([100e3, pole, 10 * pole])
    found = noise.FilterResistor().output(parameters, frequency)
    loop = np.abs(transfer.error_transfer(parameters, frequency)) ** 2
    assert found == pytest.approx(r2_output(frequency, gain=1e5) * loop, rel=1e-9, abs=0)

    # at the pole the divider squared is half its low-frequency value (28 / 29)^2
    at_low = found[0] * (100e3 / 1e5) ** 2 * 2 / loop[0]
    at_pole = found[1] * (pole / 1e5) ** 2 * 2 / loop[1]
    assert at_low == pytest.approx(4 * noise.BOLTZMANN * 300 * 20e3 * (28 / 29) ** 2, rel=2e-4, abs=0)
    assert at_pole == pytest.approx(at_low / 2, rel=2e-4, abs=0)


def test_budget_adds_sources_and_says_it_is_an_estimate():
    parameters = nominal()
    sources = [noise.Reference(), noise.Pump(1e-24), noise.FilterResistor(), noise.Dividers(50e-15)]
    result = noise.budget(parameters, sources)
    shares = [share.jitter_s for share in result.contributions.values()]
    assert result.jitter_s == pytest.approx(math.sqrt(sum(share ** 2 for share in shares)), rel=1e-9, abs=0)
    assert result.contributions["reference"].jitter_s == pytest.approx(70e-15, rel=0.1, abs=0)
    lines = result.lines()
    assert "estimate" in lines[0]
    assert any(line.startswith("jitter_total_fs = ") for line in lines)
    with pytest.raises(ValueError, match="two noise sources"):
        noise.budget(parameters, [noise.Reference(), noise.Reference()])


def test_shaped_node_with_a_flat_transfer_is_a_tuning_node():
    parameters = nominal()

    def density(frequency):
        return 1e-14 * (1 + 1e5 / frequency)

    flat = noise.budget(parameters, [noise.ShapedNode("shaped", density, lambda f: np.full(np.shape(f), 30e6 + 0j))])
    tuned = noise.budget(parameters, [noise.TuningNode("tuned", density, 30e6)])
    assert flat.jitter_s == pytest.approx(tuned.jitter_s, rel=1e-12, abs=0)


def test_shaped_node_follows_its_transfer_offset_by_offset():
    frequency = np.array([1e4, 1e6, 3e7])
    node = noise.ShapedNode("shaped", 4e-14, lambda f: 1e7 / (1 + 1j * f / 1e6))
    expected = 4e-14 * (1e7 / frequency) ** 2 / (1 + (frequency / 1e6) ** 2) / 2
    assert node.open_loop(frequency) == pytest.approx(expected, rel=1e-12, abs=0)
    halved = noise.ShapedNode("halved", 4e-14, lambda f: 0.5e7 / (1 + 1j * f / 1e6))
    assert noise.to_dbc(node.open_loop(frequency)) - noise.to_dbc(halved.open_loop(frequency)) == pytest.approx(
        [6.0206] * 3, abs=1e-3)
