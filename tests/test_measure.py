import numpy as np
import pytest

import measure


def sine(frequency, amplitude=1.0, offset=0.0, phase=0.0, stop=100e-9, points=20001):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def clock(period, delay, stop, edge=50e-12, points=40001):
    time = np.linspace(0, stop, points)
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return time, np.where(time < delay, 0.0, 1.8 * (rising - falling))


def test_crossings_rise_and_fall_of_a_sine():
    time, values = sine(1e9, stop=5e-9)
    rises = measure.crossings(time, values, 0.0, "rise")
    falls = measure.crossings(time, values, 0.0, "fall")
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=1e-13)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], abs=1e-13)


def test_crossings_rejects_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(*sine(1e9), 0.0, "both")


def test_frequency_of_a_known_sine():
    time, values = sine(3.2e9, offset=1.8)
    assert measure.frequency(time, values, 1.8, 10e-9, 90e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_needs_edges_in_its_window():
    time, values = sine(3.2e9)
    with pytest.raises(ValueError):
        measure.frequency(time, values, 5.0, 10e-9, 90e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, values, 0.0, 90e-9, 10e-9)


def test_swing_of_a_differential_pair():
    time, positive = sine(3.2e9, amplitude=0.4, offset=1.8)
    _, negative = sine(3.2e9, amplitude=0.4, offset=1.8, phase=np.pi)
    assert measure.swing_pp(time, positive - negative, 10e-9, 90e-9) == pytest.approx(1.6, rel=1e-3)
    assert measure.swing_pp(time, positive, 10e-9, 90e-9) == pytest.approx(0.8, rel=1e-3)


def test_average_power_sign_and_value():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -10e-3, -20e-3)
    assert measure.average_power(time, current, 1.8, 0, 1e-6) == pytest.approx(0.027, rel=1e-3)
    assert measure.average_power(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(0.036, rel=1e-6)


def test_average_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.average(time, np.ones_like(time), 0, 2e-6)


def test_phase_error_sign_for_lagging_and_leading_feedback():
    period, stop = 10e-9, 100e-9
    time, ref = clock(period, 1e-9, stop)
    _, late = clock(period, 1.3e-9, stop)
    _, early = clock(period, 0.8e-9, stop)
    _, errors = measure.phase_errors(time, ref, late, 0.9)
    assert errors == pytest.approx(np.full(errors.size, 300e-12), abs=1e-12)
    _, errors = measure.phase_errors(time, ref, early, 0.9)
    assert errors == pytest.approx(np.full(errors.size, -200e-12), abs=1e-12)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n 2.0 1.0 2.0 3.0\n")
    time, first, second = measure.read_wrdata(path, 2)
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(first) == [1.0, 1.5, 1.0]
    assert list(second) == [2.0, 2.5, 3.0]


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)
    path = tmp_path / "short.txt"
    path.write_text("0.0 1.0\n1.0 oops\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 1)
    path.write_text("0.0 1.0 0.0\n1.0 2.0 1.0\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 2)
