import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sequencer
from model.loop import Loop
from model.parameters import nominal
from model.sequencer import BAND, CTRL, STATUS, WINDOW, Sequencer, lock_time, run_from_reset
from model.tuning import TuningTable

TARGET = 3.2e9


def table(band_16_hz, step_hz=20e6, gain=70e6):
    return TuningTable.linear(band_16_hz + 16 * step_hz, step_hz, gain)


def nearest_bands(tuning, target_hz):
    distance = np.array([abs(tuning.frequency(band, 0.9) - target_hz) for band in tuning.bands])
    return np.argsort(distance)[:2], np.sort(distance)[:2]


@pytest.mark.parametrize("count_phase", [0.0, 0.5])
def test_search_lands_on_the_nearest_band_across_a_step(count_phase):
    for offset in np.arange(-10e6, 10.1e6, 2.5e6):
        tuning = table(TARGET + offset)
        result = run_from_reset(nominal(), tuning, count_phase=count_phase)
        (first, second), (near, far) = nearest_bands(tuning, TARGET)
        # a count is 6.25 MHz, so only a band within 3.75 MHz is certain to win
        assert result.band == first if near < 3.75e6 else result.band in (first, second)
        assert not result.failed
        assert result.locked
        assert 0.5 < result.trace.vctrl_v[-1] < 1.3
        assert result.lock_time_s < 30e-6
        assert result.lock_report_s < 30e-6


@pytest.mark.parametrize("count_phase", np.arange(0.0, 1.0, 0.1))
def test_closing_walk_mends_a_coarse_decision(count_phase):
    # code 16 is 20 MHz fast and code 17 is 1 MHz slow, with a 21 MHz step
    tuning = table(TARGET + 20e6, step_hz=21e6)
    result = run_from_reset(nominal(), tuning, count_phase=count_phase)
    assert result.band == 17
    assert result.locked


def test_closing_walk_after_a_dropped_coarse_bit():
    # code 16 reads 128 over 64 cycles and is dropped, so the binary part ends at 15 and walks up two codes
    result = run_from_reset(nominal(), table(TARGET + 20e6, step_hz=21e6), count_phase=0.0)
    assert [count[1] for count in result.counts[:5]] == [16, 8, 12, 14, 15]
    assert [count[1] for count in result.counts[5:]] == [16, 17, 18]
    assert result.band == 17


@pytest.mark.parametrize("coarse", [4, 8, 12, 16, 20, 24, 28])
@pytest.mark.parametrize("count_phase", [0.0, 0.5])
def test_target_on_either_side_of_every_coarse_code(coarse, count_phase):
    step = 21e6
    tuning = TuningTable.linear(TARGET + coarse * step, step, 70e6)
    for offset, expected in ((-20e6, coarse + 1), (-1e6, coarse), (1e6, coarse), (20e6, coarse - 1)):
        result = run_from_reset(nominal(), tuning, target_hz=TARGET + offset, count_phase=count_phase,
                                max_time_s=20e-6, stop_when_locked=False)
        assert result.band == expected, (offset, result.counts)


def window_counts(result):
    return [(band, window, count) for _, band, window, count in result.counts]


def test_search_timing_and_windows():
    result = run_from_reset(nominal(), table(TARGET - 7e6))
    counts = window_counts(result)
    assert [window for _, window, _ in counts[:5]] == [64, 64, 64, 256, 256]
    # the first count ends 2.6 us after reset plus 16 settling and 64 counting cycles
    assert result.counts[0][0] == pytest.approx(2.6e-6 + 0.8e-6, abs=1e-12)
    assert not result.trace.pump_en[:int(round(result.counts[-1][0] / 10e-9)) + 2].any()


def test_window_register_sets_the_fine_window():
    result = run_from_reset(nominal(), table(TARGET - 7e6), window_log2=7)
    assert [window for _, window, _ in window_counts(result)[:5]] == [64, 64, 64, 128, 128]
    with pytest.raises(ValueError, match="window_log2"):
        run_from_reset(nominal(), table(TARGET), window_log2=12)


@pytest.mark.parametrize("top_hz, band", [(TARGET - 200e6, 0), (TARGET + 200e6 + 31 * 20e6, 31)])
def test_unreachable_target_is_reported_failed(top_hz, band):
    # every band is too slow in the first case and too fast in the second
    result = run_from_reset(nominal(), TuningTable.linear(top_hz, 20e6, 70e6))
    assert result.failed
    assert result.band == band
    assert not result.locked
    assert math.isnan(result.lock_report_s)
    assert not result.trace.pump_en.any()


def test_edge_bands_within_four_counts_do_not_fail():
    # band 0 is 20 MHz slow at vmid, three counts of 6.25 MHz short
    slow = run_from_reset(nominal(), TuningTable.linear(TARGET - 20e6, 20e6, 70e6))
    assert slow.band == 0 and not slow.failed
    fast = run_from_reset(nominal(), TuningTable.linear(TARGET + 20e6 + 31 * 20e6, 20e6, 70e6))
    assert fast.band == 31 and not fast.failed


def test_outputs_after_reset_and_the_manual_band():
    loop = Loop(nominal(), table(TARGET))
    control = Sequencer(loop)
    assert (control.bias_en, control.vco_en, control.pump_en, control.hold, control.div_rst_n) == \
        (False, False, False, True, False)
    assert control.read(CTRL) == 1 and control.read(BAND) == 16 and control.read(STATUS) == 0
    assert control.read(WINDOW) == 8

    control.step()
    assert control.bias_en and not control.vco_en
    for _ in range(50):
        control.step()
    assert control.vco_en and not control.pump_en

    result = run_from_reset(nominal(), table(TARGET + 20e6), manual_band=17)
    assert result.band == 17
    assert result.counts == []
    # no search: dividers held at 2.6 us for two cycles, released, and the pump enabled a cycle later
    assert int(np.argmax(result.trace.pump_en)) == 263
    assert result.locked


def test_window_register_ignores_illegal_values():
    control = Sequencer(Loop(nominal(), table(TARGET)))
    control.write(WINDOW, 12)
    assert control.read(WINDOW) == 8
    control.write(WINDOW, 10)
    assert control.read(WINDOW) == 10


def test_lock_needs_512_clean_cycles_after_release():
    result = run_from_reset(nominal(), table(TARGET - 7e6), release_delay_s=0.3e-9)
    released = result.trace.time_s[np.argmax(result.trace.pump_en)]
    assert result.locked
    assert result.lock_report_s >= released + 512e-8
    assert result.lock_report_s < released + 530e-8


def test_never_locked_with_vctrl_held_outside_its_window():
    result = run_from_reset(nominal(), table(TARGET - 7e6), vctrl_limits=(0.2, 0.34), max_time_s=40e-6)
    assert not result.failed
    assert not result.locked
    assert not result.trace.locked.any()


def test_loss_of_lock_is_flagged_and_sticky():
    loop = Loop(nominal(), table(TARGET - 7e6))
    control = Sequencer(loop)
    while not control.locked:
        control.step()
    loop.frequency_offset_hz = -60e6
    loop.vctrl_limits = (0.35, 1.0)
    for cycles in range(2000):
        control.step()
        if not control.locked:
            break
    assert control.read(STATUS) & 0x18 == 0x10
    assert cycles < 200

    loop.frequency_offset_hz = 0.0
    loop.vctrl_limits = None
    for _ in range(1000):
        control.step()
    assert control.read(STATUS) & 0x18 == 0x18
    control.write(STATUS, 0x10)
    assert control.read(STATUS) & 0x18 == 0x08


def test_start_restarts_the_sequence():
    control = Sequencer(Loop(nominal(), table(TARGET)))
    for _ in range(400):
        control.step()
    assert control.searching
    control.write(CTRL, 0x3)
    assert not control.bias_en and not control.searching and control.hold
    control.step()
    assert control.bias_en and not control.vco_en
    control.write(CTRL, 0x0)
    for _ in range(100):
        control.step()
    assert not control.bias_en and control.read(CTRL) == 0


def test_lock_time_needs_a_whole_microsecond():
    trace = sequencer.Trace(time_s=np.arange(300) * 10e-9, band=np.zeros(300), vctrl_v=np.zeros(300),
                            phase_error_s=np.full(300, 10e-12), slip=np.zeros(300, bool),
                            pump_en=np.ones(300, bool), locked=np.zeros(300, bool))
    trace.phase_error_s[:50] = 60e-12
    trace.phase_error_s[120] = -60e-12
    assert lock_time(trace) == pytest.approx(121 * 10e-9)
    trace.phase_error_s[200] = 60e-12
    assert math.isnan(lock_time(trace))


def test_lock_from_reset_runs_well_under_a_second():
    start = time.process_time()
    result = run_from_reset(nominal(), table(TARGET + 8e6), max_time_s=30e-6, stop_when_locked=False)
    assert time.process_time() - start < 0.8
    assert result.trace.time_s.size == 3000
    assert result.locked


def bowed_table(gain=64.7e6):
    """Bands spaced geometrically from 3.48 to 2.90 GHz, each flattening towards the ends of vctrl."""
    levels = np.array([0.4, 0.8, 0.9, 1.0, 1.4])
    centre = 3.48e9 * (2.90 / 3.48) ** (np.arange(32) / 31)
    shape = np.tanh((levels - 0.9) / 0.45) * 0.45 * gain
    return TuningTable.from_grid(levels, centre[:, None] + shape[None, :] * (centre[:, None] / 3.2e9) ** 3)


@pytest.mark.parametrize("target", [3.12e9, 3.155e9, 3.225e9, 3.28e9])
def test_lock_within_30_us_over_the_release_phase(target):
    for count_phase in (0.0, 0.5):
        for delay in (0.0, 2.5e-9, 5e-9, 7.5e-9):
            result = run_from_reset(nominal(vco_gain_hz_per_v=64.7e6), bowed_table(), target_hz=target,
                                    count_phase=count_phase, release_delay_s=delay)
            assert result.locked, (count_phase, delay)
            assert result.lock_time_s < 30e-6
            assert result.lock_report_s < 30e-6
            assert 0.5 < result.trace.vctrl_v[-1] < 1.3
