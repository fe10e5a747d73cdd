import math
import re
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sequencer
from model.loop import Loop
from model.parameters import nominal
from model.sequencer import (BAND, COUNT_HI, COUNT_LO, CTRL, REACH_CYCLES, STATUS, TAP_LATENCY_CYCLES, WINDOW,
                             Sequencer, lock_time, pull_in_cycles, run_from_reset)
from model.tuning import TuningTable

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from tuning_cases import read_case  # noqa: E402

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


@pytest.mark.parametrize("top_hz, band", [(TARGET - 220e6, 0), (TARGET + 220e6 + 31 * 20e6, 31)])
def test_unreachable_target_is_reported_failed(top_hz, band):
    # every band is too slow in the first case and too fast in the second, by more than 200 MHz
    result = run_from_reset(nominal(), TuningTable.linear(top_hz, 20e6, 70e6))
    assert result.failed
    assert result.band == band
    assert not result.locked
    assert math.isnan(result.lock_report_s)
    assert not result.trace.pump_en.any()


def test_edge_bands_within_their_reach_lock():
    # band 0 is 20 MHz slow at vmid, three counts of 6.25 MHz short, and reaches 35 MHz above it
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
    assert lock_time(trace) == pytest.approx(121 * 10e-9, rel=1e-6, abs=0)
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


class Planted:
    """A loop whose slip flag is forced on chosen cycles and whose tap stops from a chosen cycle."""

    def __init__(self, loop, slips=(), tap_stops_at=None):
        self.loop = loop
        self.slips = set(slips)
        self.tap_stops_at = tap_stops_at
        self.cycles = 0

    def __getattr__(self, name):
        return getattr(self.loop, name)

    def cycle(self, *arguments):
        result = self.loop.cycle(*arguments)
        if self.cycles in self.slips:
            result.slip = True
        if self.tap_stops_at is not None and self.cycles >= self.tap_stops_at:
            result.tap_hz = 0.0
        self.cycles += 1
        return result


def rtl_constant(name):
    text = (ROOT / "rtl" / "slake_sequencer.sv").read_text()
    found = re.search(rf"localparam int {name} = (\d+);", text)
    assert found, name
    return int(found.group(1))


def test_rtl_shares_the_model_constants():
    assert rtl_constant("REACH_CYCLES") == REACH_CYCLES
    assert rtl_constant("TAP_LATENCY_CYCLES") == TAP_LATENCY_CYCLES


def edge_offset(tuning, band, level):
    """Offset that puts 3.2 GHz at level in band, on the curve continued past the table."""
    return TARGET - Loop(nominal(), tuning, extrapolate=True)._frequency(band, level)


def test_longest_pull_in_stays_well_under_the_reach_limit():
    # lock points 1 mV inside lock_detect's window, with the curve continued past the table's ends at their slopes
    low, high = nominal().vctrl_window_v
    longest = 0
    for corner in ("tt", "ss", "ff"):
        tuning = read_case(ROOT / "tests" / "cases" / f"tuning_{corner}.csv")
        for window in (6, 8, 10):
            for band, level in ((0, high - 1e-3), (31, low + 1e-3)):
                result = run_from_reset(nominal(), tuning, window_log2=window, extrapolate=True,
                                        frequency_offset_hz=edge_offset(tuning, band, level), max_time_s=80e-6)
                assert result.band == band and result.locked and not result.failed, (corner, window, band)
                longest = max(longest, pull_in_cycles(result.trace))
    assert 100 < longest < REACH_CYCLES / 2


@pytest.mark.parametrize("band, level", [(0, 1.46), (31, 0.34)])
def test_end_band_out_of_reach_fails_after_the_loop_has_tried(band, level):
    tuning = read_case(ROOT / "tests" / "cases" / "tuning_tt.csv")
    control = Sequencer(Loop(nominal(), tuning, extrapolate=True, frequency_offset_hz=edge_offset(tuning, band, level)))
    pumped = 0
    for _ in range(6000):
        control.step()
        pumped += control.pump_en
        if control.failed:
            break
    assert control.band == band and control.failed and not control.locked
    assert REACH_CYCLES <= pumped <= REACH_CYCLES + 300
    assert not control.pump_en and control.hold
    assert control.read(STATUS) == 0x06


def test_pull_in_cycles_counts_to_the_last_slip():
    trace = sequencer.Trace(time_s=np.arange(10) * 10e-9, band=np.zeros(10), vctrl_v=np.zeros(10),
                            phase_error_s=np.zeros(10), slip=np.zeros(10, bool), pump_en=np.zeros(10, bool),
                            locked=np.zeros(10, bool))
    assert pull_in_cycles(trace) is None
    trace.pump_en[3:] = True
    trace.slip[[1, 4, 7]] = True
    assert pull_in_cycles(trace) == 5
    trace.slip[:] = False
    assert pull_in_cycles(trace) == 0


@pytest.mark.parametrize("stop", [450, 700, 1000])
def test_vco_that_stops_in_the_search_fails(stop):
    control = Sequencer(Planted(Loop(nominal(), table(TARGET - 7e6)), tap_stops_at=stop))
    for _ in range(3000):
        control.step()
        assert not control.pump_en and control.hold
        assert not (control.done and not control.failed)
        if control.failed:
            break
    assert control.read(STATUS) == 0x06


@pytest.mark.parametrize("after_release", [-3, 0, 600])
def test_vco_that_stops_after_the_search_fails_within_two_windows(after_release):
    first = Sequencer(Loop(nominal(), table(TARGET - 7e6)))
    while first.hold:
        first.step()
    release = round(first.time / first.period)
    loop = Planted(Loop(nominal(), table(TARGET - 7e6)), tap_stops_at=release + after_release)
    control = Sequencer(loop)
    for _ in range(release + after_release + 2 * 256 + 8):
        control.step()
        if control.failed:
            break
    assert control.failed and control.done and not control.locked
    assert not control.pump_en and control.hold
    assert control.read(STATUS) & 0x06 == 0x06


def lock_then_slips(slips):
    loop = Planted(Loop(nominal(), table(TARGET - 7e6)))
    control = Sequencer(loop)
    while not control.locked:
        control.step()
    start = loop.cycles
    loop.slips = {start + cycle for cycle in slips}
    for _ in range(max(slips) + 8):
        control.step()
    return control


def test_loss_is_judged_over_any_16_cycles():
    assert not lock_then_slips([0, 1, 2, 16, 17, 18]).lost
    assert not lock_then_slips([0, 5, 10, 15 + 1]).lost
    for start in range(16):
        assert lock_then_slips([start + cycle for cycle in range(6)]).lost
    assert lock_then_slips([0, 5, 10, 15]).lost


def test_first_closed_loop_count_is_whole():
    control = Sequencer(Loop(nominal(), table(TARGET)))
    while not control.pump_en:
        control.step()
    for _ in range(256 + TAP_LATENCY_CYCLES + 2):
        control.step()
    assert abs(control.count - 512) <= 1


def test_count_high_part_is_taken_when_count_lo_is_read():
    control = Sequencer(Loop(nominal(), table(TARGET)))
    control.count = 0x1FF
    assert control.read(COUNT_LO) == 0xFF
    control.count = 0x200
    assert control.read(COUNT_HI) == 0x1
    assert control.read(COUNT_LO) == 0x00 and control.read(COUNT_HI) == 0x2
