import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import bringup, sequencer  # noqa: E402
from model.bringup import BringupError, ModelPort, ModelRun, Report  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import nominal  # noqa: E402
from model.sequencer import BAND, COUNT_HI, COUNT_LO, CTRL, STATUS, WINDOW, Sequencer  # noqa: E402
from tuning_cases import read_case  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
SEARCHING, DONE, FAILED, LOCKED = 0x01, 0x02, 0x04, 0x08


@pytest.fixture(scope="module")
def firmware(tmp_path_factory):
    return bringup.Firmware(bringup.build(tmp_path_factory.mktemp("bringup")))


def table(corner):
    return read_case(CASES / f"tuning_{corner}.csv")


class FakePort:
    """Registers whose STATUS follows a script of (polls, value) steps, the last value held."""

    def __init__(self, script, band=13, count=0x134, window=8, fail_at=None):
        self.script = list(script)
        self.band = band
        self.count = count
        self.window = window
        self.fail_at = fail_at
        self.log = []
        self.polls = 0
        self.high = 0

    def status(self):
        seen = 0
        for polls, value in self.script:
            seen += polls
            if self.polls < seen:
                return value
        return self.script[-1][1]

    def _access(self, entry):
        if self.fail_at is not None and len(self.log) == self.fail_at:
            raise RuntimeError("planted bus error")
        self.log.append(entry)

    def read(self, address):
        self._access(("read", address, None))
        if address == STATUS:
            value = self.status()
            self.polls += 1
            return value
        if address == BAND:
            return self.band
        if address == WINDOW:
            return self.window
        if address == COUNT_LO:
            self.high = self.count >> 8
            return self.count & 0xFF
        if address == COUNT_HI:
            return self.high
        return 0

    def write(self, address, value):
        self._access(("write", address, value))
        if address == WINDOW:
            self.window = value


# the code alone, on a fake

def test_default_bounds_follow_the_sequence(firmware):
    for window_log2 in (6, 8, 10):
        config = firmware.config(window_log2)
        search = (sequencer.BIAS_WAIT + sequencer.VCO_WAIT + 3 * (sequencer.SETTLE_CYCLES + sequencer.COARSE_WINDOW)
                  + sequencer.BANDS * (sequencer.SETTLE_CYCLES + 2 ** window_log2))
        lock = (sequencer.DIVIDER_RESET_CYCLES + 1 + sequencer.TAP_LATENCY_CYCLES + 2 + sequencer.REACH_CYCLES
                + sequencer.CLEAN_CYCLES + 2 * 2 ** window_log2)
        assert config.search_polls == search * 5 // 4
        assert config.lock_polls == lock * 5 // 4
    assert firmware.config(8).search_polls == 11505
    assert firmware.config(8).lock_polls == 2568


def test_status_never_done_times_out_the_search_within_its_bound(firmware):
    port = FakePort([(1, SEARCHING)])
    config = firmware.config(search_polls=300)
    report = firmware.run(port, config)
    assert report.outcome == "search_timeout"
    assert port.polls == 300
    assert report.status == SEARCHING
    # reset, window read, start, the polls, then BAND and COUNT
    assert report.accesses == 3 + 300 + 3 == len(port.log)


def test_failed_search_is_reported_at_once(firmware):
    port = FakePort([(40, SEARCHING), (1, DONE | FAILED)])
    report = firmware.run(port)
    assert report.outcome == "search_failed"
    assert port.polls == 41
    assert report.status == DONE | FAILED


def test_lock_reports_band_and_the_count_read_whole(firmware):
    port = FakePort([(50, SEARCHING), (30, DONE), (1, DONE | LOCKED)], band=13, count=0x134)
    report = firmware.run(port)
    assert report.outcome == "locked"
    assert report.band == 13
    assert report.count == 0x134
    assert report.status == DONE | LOCKED
    assert port.polls == 81
    assert port.log[-3:] == [("read", BAND, None), ("read", COUNT_LO, None), ("read", COUNT_HI, None)]
    assert report.accesses == len(port.log)


def test_lock_that_never_comes_times_out_within_its_bound(firmware):
    port = FakePort([(20, SEARCHING), (1, DONE)])
    config = firmware.config(lock_polls=500)
    report = firmware.run(port, config)
    assert report.outcome == "lock_timeout"
    assert port.polls == 20 + 1 + 500
    assert report.status == DONE


def test_reset_writes_enable_low_then_start(firmware):
    port = FakePort([(1, DONE | LOCKED)], window=8)
    firmware.run(port)
    assert port.log[:3] == [("write", CTRL, 0x00), ("read", WINDOW, None), ("write", CTRL, 0x03)]

    port = FakePort([(1, DONE | LOCKED)], window=6)
    firmware.run(port, firmware.config(9, manual_band=21, retry=True))
    assert port.log[:5] == [("write", CTRL, 0x00), ("read", WINDOW, None), ("write", WINDOW, 9),
                            ("write", BAND, 21), ("write", CTRL, 0x0F)]


@pytest.mark.parametrize("band, count, outcome", [
    (13, 512, "lock_failed"), (0, 0, "lock_failed"), (0, 497, "search_failed"), (0, 511, "lock_failed"),
    (0, 530, "lock_failed"), (31, 528, "search_failed"), (31, 513, "lock_failed"), (31, 497, "lock_failed")])
def test_closed_loop_failure_beyond_an_end_band_belongs_to_the_search(firmware, band, count, outcome):
    port = FakePort([(10, SEARCHING), (5, DONE), (1, DONE | FAILED)], band=band, count=count)
    report = firmware.run(port)
    assert report.outcome == outcome
    assert (report.band, report.count) == (band, count)


def test_illegal_configuration_makes_no_access(firmware):
    for config in (firmware.config(5), firmware.config(11), firmware.config(manual_band=32),
                   firmware.config(search_polls=0), firmware.config(lock_polls=0)):
        port = FakePort([(1, DONE | LOCKED)])
        report = firmware.run(port, config)
        assert report.outcome == "config_rejected"
        assert report.accesses == 0 and port.log == []


def test_exception_in_a_callback_is_raised_after_the_call(firmware):
    port = FakePort([(1, SEARCHING)], fail_at=4)
    with pytest.raises(RuntimeError, match="planted bus error"):
        firmware.run(port, firmware.config(search_polls=100))
    assert len(port.log) == 4


def test_missing_source_fails_with_its_name(tmp_path):
    with pytest.raises(BringupError, match="nokit_bringup.c is missing"):
        bringup.build(tmp_path / "out", source=tmp_path / "nokit_bringup.c")


def test_missing_header_fails_with_its_name(tmp_path):
    shutil.copy(bringup.SOURCE, tmp_path / "slake_bringup.c")
    shutil.copy(bringup.SOURCE.parent / "slake_bringup.h", tmp_path / "slake_bringup.h")
    with pytest.raises(BringupError, match="slake_registers.h is missing"):
        bringup.build(tmp_path / "out", source=tmp_path / "slake_bringup.c")


def test_compile_error_carries_the_compiler_message(tmp_path):
    for name in ("slake_bringup.c", *bringup.HEADERS):
        shutil.copy(bringup.SOURCE.parent / name, tmp_path / name)
    source = tmp_path / "slake_bringup.c"
    source.write_text(source.read_text() + "\nstatic int unused_value;\n")
    with pytest.raises(BringupError, match=r"gcc failed(.|\n)*unused_value"):
        bringup.build(tmp_path / "out", source=source)


# harness timing

def test_read_sees_the_cycle_then_steps_and_write_lands_at_its_edge():
    machine = Sequencer(Loop(nominal(), table("tt")))
    port = ModelPort(machine)
    port.write(CTRL, 0x00)
    assert machine.time == pytest.approx(machine.period)
    assert not machine.enable
    port.write(WINDOW, 6)
    assert machine.window_log2 == 6
    assert port.read(WINDOW) == 6
    port.write(CTRL, 0x03)
    assert machine.enable
    # the first cycle after the start write runs the sequence's first cycle, which enables the bias
    assert not machine.bias_en
    port.read(STATUS)
    assert machine.bias_en
    assert machine.time == pytest.approx(5 * machine.period)


def test_worst_lock_takes_the_longest_in_either_order():
    def run(outcome, time_s):
        return ModelRun(Report(outcome, 13, 512, DONE | LOCKED, 0), time_s, 3.2e9, 0.0, 0.0)

    runs = [run("locked", 20e-6), run("locked", 25e-6)]
    assert bringup.worst_lock_us(runs) == pytest.approx(25)
    assert bringup.worst_lock_us(runs[::-1]) == pytest.approx(25)
    assert bringup.worst_lock_us([run("locked", 20e-6), run("lock_failed", 5e-6)]) == math.inf
    assert bringup.worst_lock_us([run("lock_failed", 5e-6), run("locked", 20e-6)]) == math.inf
    with pytest.raises(BringupError):
        bringup.worst_lock_us([])

    failed, lost = run("search_failed", 1e-6), run("lock_failed", 1e-6)
    assert bringup.unreachable_reported([failed, failed]) == 1
    assert bringup.unreachable_reported([failed, lost]) == 0
    assert bringup.unreachable_reported([lost, failed]) == 0
    with pytest.raises(BringupError):
        bringup.unreachable_reported([failed])


# the code against the model on the case tables

@pytest.mark.parametrize("corner", CORNERS)
def test_lock_at_3200_mhz_within_30_us(firmware, corner):
    tuning = table(corner)
    expected = sequencer.run_from_reset(nominal(), tuning)
    for step in range(bringup.RELEASE_STEPS):
        run = bringup.run_on_model(firmware, nominal(), tuning, release_delay_s=step * 10e-9 / bringup.RELEASE_STEPS)
        assert run.report.outcome == "locked"
        assert run.time_s == pytest.approx(run.report.accesses * 10e-9)
        assert run.time_s < 30e-6
        assert abs(run.report.count - 512) <= 1
        assert run.report.band == expected.band
        assert run.report.status & (DONE | LOCKED) == DONE | LOCKED


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("beyond", [0.03, 0.08])
def test_targets_beyond_either_end_report_a_failed_search(firmware, corner, beyond):
    tuning = table(corner)
    top, bottom = bringup.reach(tuning)
    for target, band in ((top * (1 + beyond), 0), (bottom * (1 - beyond), 31)):
        run = bringup.run_on_model(firmware, nominal(), tuning, target)
        assert run.report.outcome == "search_failed"
        assert run.report.band == band


# divider release of the blocks bench at tt (CI run of commit a0fff41)
RELEASE_S = 887.89e-12


def release_sweep(firmware, tuning, target):
    return [bringup.run_on_model(firmware, nominal(), tuning, target, count_phase=phase,
                                 release_delay_s=RELEASE_S + step * 32 / target / bringup.RELEASE_STEPS)
            for phase in (0.0, 0.5) for step in range(bringup.RELEASE_STEPS)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("target", ["range_low", "range_high", "band_low", "band_high"])
def test_range_ends_and_band_edges_lock_within_30_us_over_the_release_phase(firmware, corner, target):
    tuning = table(corner)
    band = bringup.run_on_model(firmware, nominal(), tuning, release_delay_s=RELEASE_S).report.band
    frequency = dict(zip(["nominal", "range_low", "range_high", "band_low", "band_high"],
                         bringup.lock_targets(tuning, band)))[target]
    for run in release_sweep(firmware, tuning, frequency):
        assert run.report.outcome == "locked", (run.release_delay_s, run.count_phase)
        assert run.time_s < 30e-6


def test_lock_targets_lie_inside_the_chosen_band():
    tuning = table("tt")
    nominal_hz, low, high, band_low, band_high = bringup.lock_targets(tuning, 13)
    assert (nominal_hz, low, high) == (3.2e9, 3.12e9, 3.28e9)
    ends = tuning.frequency(13, tuning.levels(13))
    assert band_low == pytest.approx(ends[0] + 2e6, abs=1)
    assert band_high == pytest.approx(ends[-1] - 2e6, abs=1)
    assert band_low < nominal_hz < band_high


# Targets 2 MHz inside the bank's own ends lie far outside the specified range (2.86 and 3.53 GHz at tt). There a
# release late by a quarter of the fb period or more needs vctrl past the table's last level, where the table is
# flat, so the phase closes by under 6 ps a cycle and the reach check ends the pull-in.
BANK_END_MISS = pytest.mark.xfail(strict=True, reason="release late by 1/4 to 3/4 of the fb period at 2 MHz inside the "
                                                      "bank's end band: the reach check ends the pull-in on the flat "
                                                      "table past 0.4 or 1.4 V")


@pytest.mark.parametrize("corner, edge", [
    pytest.param("tt", "top", marks=BANK_END_MISS), ("tt", "bottom"), pytest.param("ss", "top", marks=BANK_END_MISS),
    pytest.param("ss", "bottom", marks=BANK_END_MISS), pytest.param("ff", "top", marks=BANK_END_MISS), ("ff", "bottom")])
def test_bank_ends_lock_within_30_us_over_the_release_phase(firmware, corner, edge):
    tuning = table(corner)
    top, bottom = bringup.reach(tuning)
    target, band = {"top": (top - bringup.EDGE_INSIDE_HZ, 0), "bottom": (bottom + bringup.EDGE_INSIDE_HZ, 31)}[edge]
    for step in range(bringup.RELEASE_STEPS):
        run = bringup.run_on_model(firmware, nominal(), tuning, target,
                                   release_delay_s=RELEASE_S + step * 32 / target / bringup.RELEASE_STEPS)
        assert run.report.outcome == "locked" and run.report.band == band, step
        assert run.time_s < 30e-6


def test_bench_figures_on_the_tt_table(firmware):
    locks, beyond = bringup.bench_runs(firmware, nominal(), table("tt"))
    found = bringup.figures(locks, beyond)
    assert found["bringup_runs"] == 5 * 2 * bringup.RELEASE_STEPS + 2
    assert found["bringup_unlocked_runs"] == 0
    assert found["bringup_lock_us"] < 30
    assert found["bringup_unreachable_reported"] == 1
    assert 15 < found["bringup_lock_3200mhz_us"] < 30
