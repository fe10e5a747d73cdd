import numpy as np
import pytest

import vco
import vco_swing


def test_overlap_of_two_bands_with_a_known_answer():
    # 3.10-3.20 and 3.18-3.26 GHz share 20 MHz of a 90 MHz mean width
    assert vco.overlap_pct((3.10e9, 3.20e9), (3.18e9, 3.26e9)) == pytest.approx(100 * 20 / 90)


def test_overlap_is_the_same_in_both_orders():
    upper, lower = (3.20e9, 3.30e9), (3.12e9, 3.24e9)
    assert vco.overlap_pct(upper, lower) == pytest.approx(vco.overlap_pct(lower, upper))


def test_overlap_of_separate_bands_is_negative():
    assert vco.overlap_pct((3.30e9, 3.40e9), (3.10e9, 3.20e9)) == pytest.approx(-100)


def test_a_band_that_tunes_downwards_fails():
    with pytest.raises(ValueError):
        vco.overlap_pct((3.20e9, 3.10e9), (3.15e9, 3.05e9))


def differential(amplitude, stop, frequency=3.2e9, points=200001):
    time = np.linspace(0, stop, points)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_settled_swing_of_a_sine():
    time, difference = differential(0.8, 60e-9)
    assert vco_swing.settled(time, difference, 60e-9) == pytest.approx(1.6, rel=1e-3)


def test_settled_swing_reads_the_window_that_ends_the_run():
    time, difference = differential(0.8, 60e-9)
    difference = np.where(time < 25e-9, 2 * difference, difference)
    assert vco_swing.settled(time, difference, 60e-9) == pytest.approx(1.6, rel=1e-3)
    assert vco_swing.settled(time, difference, 25e-9) == pytest.approx(3.2, rel=1e-3)


def test_settled_swing_fails_when_the_oscillator_stops():
    time, difference = differential(0.8, 60e-9)
    difference = np.where(time > 40e-9, 0.0, difference)
    with pytest.raises(ValueError):
        vco_swing.settled(time, difference, 60e-9)


def tank_file(path, frequencies, stop_after=None):
    time = np.arange(0, vco.level_ends()[-1], 2e-12)
    ends = vco.level_ends()
    rate = np.array(frequencies)[np.searchsorted(ends, time, side="right").clip(max=len(ends) - 1)]
    phase = 2 * np.pi * np.cumsum(rate) * 2e-12
    amplitude = np.where(time > stop_after, 0.0, 0.4) if stop_after else 0.4
    tank_p, tank_n = 1.8 + amplitude * np.sin(phase), 1.8 - amplitude * np.sin(phase)
    np.savetxt(path, np.column_stack([time, tank_p, time, tank_n]))
    return path


def test_band_frequencies_of_a_stepped_sine(tmp_path):
    frequencies = [3.10e9, 3.15e9, 3.16e9, 3.17e9, 3.22e9]
    found = vco.band_frequencies(tank_file(tmp_path / "tank.txt", frequencies))
    assert found == pytest.approx(frequencies, rel=2e-4)


def test_band_frequencies_fail_when_the_oscillator_stops(tmp_path):
    path = tank_file(tmp_path / "tank.txt", [3.1e9] * 5, stop_after=vco.level_ends()[-1] - 4e-9)
    with pytest.raises(ValueError):
        vco.band_frequencies(path)


def test_band_frequencies_fail_on_a_garbled_file(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("0 1.8 0\n1e-12 oops\n")
    with pytest.raises(ValueError):
        vco.band_frequencies(path)


def test_tuning_file_holds_every_band_and_level(tmp_path):
    table = 3.2e9 + 1e6 * np.arange(2 * len(vco.LEVELS)).reshape(2, len(vco.LEVELS))
    path = tmp_path / "tuning.csv"
    vco.write_tuning(path, table)
    rows = np.genfromtxt(path, delimiter=",", names=True)
    assert rows.dtype.names == ("band", "vctrl_v", "frequency_hz")
    assert list(rows["band"]) == [0] * len(vco.LEVELS) + [1] * len(vco.LEVELS)
    assert list(rows["vctrl_v"]) == pytest.approx(list(vco.LEVELS) * 2)
    assert rows["frequency_hz"] == pytest.approx(table.ravel(), rel=1e-6)
