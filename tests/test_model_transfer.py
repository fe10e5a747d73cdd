import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import transfer
from model.parameters import nominal


def second_order(r2_ohm=20e3, c1_f=36e-12, gain=70e6):
    """Type-2 second-order loop (C2 = 0) with its natural frequency and damping."""
    parameters = nominal(r2_ohm=r2_ohm, c1_f=c1_f, c2_f=0.0, vco_gain_hz_per_v=gain)
    natural = math.sqrt(parameters.pump_a * gain / (parameters.divide * c1_f))
    damping = natural * r2_ohm * c1_f / 2
    return parameters, natural, damping


@pytest.mark.parametrize("r2_ohm", [5e3, 20e3])
def test_second_order_bandwidth_and_peaking(r2_ohm):
    parameters, natural, damping = second_order(r2_ohm)
    shape = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(shape + math.sqrt(shape ** 2 + 1)) / (2 * math.pi)
    assert transfer.bandwidth_hz(parameters) == pytest.approx(bandwidth, rel=1e-6, abs=0)

    # peak of (1 + (2 z x)^2) / ((1 - x^2)^2 + (2 z x)^2) at x^2 = (sqrt(1 + 8 z^2) - 1) / (4 z^2)
    x2 = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = (1 + 4 * damping ** 2 * x2) / ((1 - x2) ** 2 + 4 * damping ** 2 * x2)
    assert transfer.peaking_db(parameters) == pytest.approx(10 * math.log10(peak), rel=1e-5, abs=0)


def test_second_order_phase_margin():
    parameters, natural, damping = second_order()
    zero = parameters.r2_ohm * parameters.c1_f
    # |G| = 1 where (w / wn)^4 = 1 + (w T)^2
    crossover = math.sqrt(((zero * natural ** 2) ** 2 + math.sqrt((zero * natural ** 2) ** 4 + 4 * natural ** 4)) / 2)
    assert transfer.crossover_hz(parameters) == pytest.approx(crossover / (2 * math.pi), rel=1e-8, abs=0)
    margin = math.degrees(math.atan(crossover * zero))
    assert transfer.phase_margin_deg(parameters) == pytest.approx(margin, rel=1e-8, abs=0)


def test_second_order_phase_step_underdamped():
    parameters, natural, damping = second_order(r2_ohm=5e3)
    assert damping < 1
    time = np.linspace(0, 3e-6, 301)
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = np.exp(-damping * natural * time) * (np.cos(damped * time)
                                                    - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    assert np.allclose(transfer.phase_step_response(parameters, time), expected, atol=1e-9)


def test_second_order_phase_step_overdamped_and_its_tail():
    parameters, natural, damping = second_order()
    assert damping > 1
    fast, slow = -natural * (damping + math.sqrt(damping ** 2 - 1)), -natural * (damping - math.sqrt(damping ** 2 - 1))
    time = np.linspace(0, 4e-6, 401)
    expected = (fast * np.exp(fast * time) - slow * np.exp(slow * time)) / (fast - slow)
    response = transfer.phase_step_response(parameters, time)
    assert np.allclose(response, expected, atol=1e-9)
    assert response[0] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert transfer.slow_time_constant_s(parameters) == pytest.approx(-1 / slow, rel=1e-9, abs=0)


def test_critically_damped_step_uses_repeated_poles():
    gain = 4 / (20e3 * 36e-12) ** 2 * 32 * 36e-12 / 200e-6
    parameters, natural, damping = second_order(gain=gain)
    assert damping == pytest.approx(1.0, rel=1e-6, abs=0)
    time = np.linspace(0, 2e-6, 51)
    expected = (1 - natural * time) * np.exp(-natural * time)
    assert np.allclose(transfer.phase_step_response(parameters, time), expected, atol=1e-6)


def test_third_order_matches_a_dense_grid():
    parameters = nominal()
    frequency = np.logspace(4, 9, 200001)
    closed = np.abs(transfer.closed_loop(parameters, frequency))
    assert transfer.peaking_db(parameters) == pytest.approx(20 * np.log10(closed.max()), abs=1e-4)
    above = frequency[(frequency > frequency[np.argmax(closed)]) & (closed < 1 / math.sqrt(2))][0]
    assert transfer.bandwidth_hz(parameters) == pytest.approx(above, rel=1e-4, abs=0)

    gain = transfer.open_loop(parameters, frequency)
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    assert transfer.phase_margin_deg(parameters) == pytest.approx(180 + np.degrees(np.angle(gain[crossing])), abs=0.01)


@pytest.mark.parametrize("frequency", [30e3, 300e3, 2e6, 8e6, 50e6])
def test_third_order_open_loop_against_its_hand_formula(frequency):
    pump, gain, divide = 200e-6, 70e6, 32
    r2, c1, c2 = 20e3, 28e-12, 1e-12
    s = 2j * math.pi * frequency
    impedance = (1 + s * r2 * c1) / (s * (c1 + c2) * (1 + s * r2 * c1 * c2 / (c1 + c2)))
    # pfd and pump in A/rad, VCO in rad/s/V, Kvco given in Hz/V
    expected = pump / (2 * math.pi) * impedance * 2 * math.pi * gain / s / divide
    found = transfer.open_loop(nominal(c1_f=c1, c2_f=c2), np.array([frequency]))[0]
    assert abs(found) == pytest.approx(abs(expected), rel=1e-9, abs=0)
    assert np.angle(found, deg=True) == pytest.approx(np.angle(expected, deg=True), rel=1e-9, abs=0)


def test_third_order_open_loop_at_the_filter_pole():
    """At 1 / (2 pi R2 C1 C2 / (C1 + C2)) the pole takes 45 degrees and the zero, far below, nearly 90."""
    parameters = nominal(c1_f=28e-12, c2_f=1e-12)
    pole = (28e-12 + 1e-12) / (2 * math.pi * 20e3 * 28e-12 * 1e-12)
    zero = 1 / (2 * math.pi * 20e3 * 28e-12)
    found = transfer.open_loop(parameters, np.array([pole]))[0]
    lead = math.degrees(math.atan(pole / zero))
    assert np.angle(found, deg=True) == pytest.approx(-180 + lead - 45, rel=1e-9, abs=0)
    magnitude = 200e-6 * 70e6 / 32 * math.hypot(1, pole / zero) / (
        (2 * math.pi * pole) ** 2 * 29e-12 * math.sqrt(2))
    assert abs(found) == pytest.approx(magnitude, rel=1e-9, abs=0)


def test_closed_loop_is_normalised_to_one():
    parameters = nominal()
    assert abs(transfer.closed_loop(parameters, np.array([1.0]))[0]) == pytest.approx(1.0, abs=1e-9)
    assert abs(transfer.error_transfer(parameters, np.array([1e9]))[0]) == pytest.approx(1.0, abs=1e-3)


def test_open_loop_scales_with_pump_gain_and_divide():
    frequency = np.array([1e6])
    base = transfer.open_loop(nominal(), frequency)[0]
    unequal = transfer.open_loop(nominal(pump_up_a=300e-6, pump_dn_a=100e-6), frequency)[0]
    assert unequal == pytest.approx(base, rel=1e-6, abs=0)
    doubled = transfer.open_loop(nominal(vco_gain_hz_per_v=140e6), frequency)[0]
    assert doubled == pytest.approx(2 * base, rel=1e-6, abs=0)
    assert transfer.open_loop(nominal(divide=64), frequency)[0] == pytest.approx(base / 2, rel=1e-6, abs=0)
    # two integrators and the zero's lead at 1 kHz
    assert np.angle(transfer.open_loop(nominal(), np.array([1e3]))[0], deg=True) == pytest.approx(-180 + 0.26, abs=0.1)


def test_third_order_step_settles_with_an_undershoot():
    parameters = nominal()
    time = np.linspace(0, 10e-6, 2001)
    response = transfer.phase_step_response(parameters, time)
    assert response[0] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert abs(response[-1]) < 1e-6
    assert -0.15 < response.min() < -0.05
    tail = transfer.slow_time_constant_s(parameters)
    late = time > 4e-6
    ratio = response[late][1:] / response[late][:-1]
    assert np.allclose(ratio, math.exp(-(time[1] - time[0]) / tail), rtol=1e-4)


def test_spread_brackets_its_corners():
    from model import spread

    parameters = nominal(c1_f=28e-12, c2_f=1e-12)
    single = spread.spread(parameters, gains=(70e6,), pump_spread=0.0, mim_spread=0.0)
    alone = spread.figures(parameters)
    assert all(single[name] == (alone[name], alone[name]) for name in alone)

    wide = spread.spread(parameters)
    assert wide["bandwidth_mhz"][0] == pytest.approx(spread.figures(
        nominal(vco_gain_hz_per_v=56e6, pump_up_a=190e-6, pump_dn_a=190e-6, c1_f=28e-12 * 1.115,
                c2_f=1.115e-12))["bandwidth_mhz"], rel=1e-9, abs=0)
    assert wide["bandwidth_mhz"][0] < alone["bandwidth_mhz"] < wide["bandwidth_mhz"][1]
    assert wide["peaking_db"][0] < alone["peaking_db"] < wide["peaking_db"][1]
