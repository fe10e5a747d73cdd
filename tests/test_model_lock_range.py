import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import settled_gain  # noqa: E402
from model import transfer  # noqa: E402
from model.parameters import ParameterError, nominal  # noqa: E402

LEVELS = np.round(np.arange(0.4, 1.4001, 0.05), 2)


def parabola(levels, gain=80e6, curvature=-40e6):
    return 3.2e9 + gain * (levels - 0.9) + curvature * (levels - 0.9) ** 2


def test_local_gain_of_a_parabola_is_its_slope_at_each_midpoint():
    middles, gains = transfer.local_gains(LEVELS, parabola(LEVELS), 0.55, 1.25)
    expected_middles = np.arange(0.575, 1.2251, 0.05)
    assert middles == pytest.approx(expected_middles, rel=1e-9, abs=0)
    assert gains == pytest.approx(80e6 - 80e6 * (expected_middles - 0.9), rel=1e-9, abs=0)


def test_local_gains_fail_on_garbled_levels():
    frequencies = parabola(LEVELS)
    with pytest.raises(ValueError):
        transfer.local_gains(LEVELS[::-1], frequencies, 0.55, 1.25)
    with pytest.raises(ValueError):
        transfer.local_gains(LEVELS, np.where(LEVELS > 1.0, np.nan, frequencies), 0.55, 1.25)
    with pytest.raises(ValueError):
        transfer.local_gains(LEVELS[:-1], frequencies, 0.55, 1.25)
    with pytest.raises(ValueError):
        transfer.local_gains(LEVELS, frequencies, 0.56, 0.59)


def test_over_gains_of_a_second_order_loop():
    parameters = nominal(c1_f=28e-12, c2_f=0.0)
    gains = np.array([50e6, 100e6])
    bandwidths, peakings = transfer.over_gains(parameters, gains)
    for gain, bandwidth, peaking in zip(gains, bandwidths, peakings):
        natural = math.sqrt(200e-6 * gain / (32 * 28e-12))
        damping = natural * 20e3 * 28e-12 / 2
        shape = 1 + 2 * damping ** 2
        expected = natural * math.sqrt(shape + math.sqrt(shape ** 2 + 1)) / (2 * math.pi)
        assert bandwidth == pytest.approx(expected, rel=1e-6, abs=0)
        assert peaking == pytest.approx(transfer.peaking_db(nominal(c1_f=28e-12, c2_f=0.0, vco_gain_hz_per_v=gain)),
                                        rel=1e-9, abs=0)
    assert bandwidths[1] > 1.3 * bandwidths[0]


def test_over_gains_fail_on_a_falling_curve():
    with pytest.raises(ParameterError):
        transfer.over_gains(nominal(), [70e6, -5e6])


def reading(levels, frequencies):
    ones = np.ones(len(levels))
    return settled_gain.Reading(tuple(levels), np.asarray(frequencies, float), ones, ones * 0.001)


@pytest.mark.parametrize("curvature", [-40e6, 40e6])
def test_lock_range_figures_take_the_worst_either_way(curvature):
    frequencies = parabola(LEVELS, curvature=curvature)
    levels = (0.85, 0.9, 0.95)
    figures = blocks.lock_range_figures(nominal(), LEVELS, frequencies, reading(levels, parabola(np.array(levels),
                                                                                                  curvature=curvature)))
    middles = np.arange(0.575, 1.2251, 0.05)
    gains = 80e6 + 2 * curvature * (middles - 0.9)
    bandwidths, peakings = transfer.over_gains(nominal(), gains)
    assert figures["gain_lock_range_min_mhz_per_v"] == pytest.approx(gains.min() / 1e6, rel=1e-9, abs=0)
    assert figures["gain_lock_range_max_mhz_per_v"] == pytest.approx(gains.max() / 1e6, rel=1e-9, abs=0)
    assert figures["bandwidth_lock_range_min_mhz"] == pytest.approx(bandwidths.min() / 1e6, rel=1e-9, abs=0)
    assert figures["bandwidth_lock_range_max_mhz"] == pytest.approx(bandwidths.max() / 1e6, rel=1e-9, abs=0)
    assert figures["peaking_lock_range_max_db"] == pytest.approx(peakings.max(), rel=1e-9, abs=0)
    assert figures["bandwidth_lock_range_max_mhz"] > 1.3 * figures["bandwidth_lock_range_min_mhz"]


@pytest.mark.parametrize("offsets, worst", [((0.2e6, -0.5e6, 0.1e6), -0.5), ((-0.2e6, 0.5e6, 0.1e6), 0.5)])
def test_sweep_offset_keeps_its_sign(offsets, worst):
    levels = (0.9, 0.95, 1.0)
    settled = parabola(np.array(levels)) - np.array(offsets)
    figures = blocks.lock_range_figures(nominal(), LEVELS, parabola(LEVELS), reading(levels, settled))
    assert figures["sweep_offset_max_mhz"] == pytest.approx(worst, rel=1e-6, abs=0)


def stepped_sine(frequencies, starts, stop, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    level = np.searchsorted(starts, time, side="right") - 1
    phase = np.cumsum(2 * np.pi * np.asarray(frequencies)[level] * step)
    return time, np.sin(phase)


def test_sweep_times_give_the_first_level_two_dwells():
    starts, stop = blocks.sweep_times()
    dwell = blocks.SWEEP_DWELL_CYCLES / 3.2e9
    assert len(starts) == len(blocks.SWEEP_LEVELS) == 21
    assert starts[1] == pytest.approx(2 * dwell, rel=1e-12, abs=0)
    assert np.diff(starts[1:]) == pytest.approx(np.full(19, dwell), rel=1e-9, abs=0)
    assert stop == pytest.approx(22 * dwell, rel=1e-12, abs=0)


def test_sweep_frequencies_read_the_end_of_each_dwell():
    starts = np.array([0.0, 20e-9, 30e-9, 40e-9])
    frequencies = np.array([3.10e9, 3.15e9, 3.20e9, 3.30e9])
    # each level runs 50 MHz off for its first 5 ns, which the reading window must not see
    time, wave = stepped_sine(np.repeat(frequencies, 2) + np.tile([50e6, 0.0], 4),
                              np.sort(np.concatenate((starts, starts + 5e-9))), 50e-9)
    found, drifts = blocks.sweep_frequencies(time, wave, starts, 50e-9, 4e-9)
    assert found == pytest.approx(frequencies, rel=1e-4, abs=0)
    assert drifts == pytest.approx(np.zeros(4), abs=1e-3)


def test_sweep_frequencies_fail_when_the_oscillator_stops():
    starts = np.array([0.0, 20e-9, 30e-9])
    time, wave = stepped_sine([3.1e9, 3.2e9, 3.3e9], starts, 40e-9)
    wave[time > 37e-9] = 0.0
    with pytest.raises(ValueError):
        blocks.sweep_frequencies(time, wave, starts, 40e-9, 5e-9)
    with pytest.raises(ValueError):
        blocks.sweep_frequencies(time, wave, starts, 40e-9, 0.5e-9)
