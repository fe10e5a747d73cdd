import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic  # noqa: E402
from closure import TapClock  # noqa: E402

CLEAN = """sample at_assert reg_rdata=00000001 band=10000 hold=1 holdb=0 bias_en=0 vco_en=0 pump_en=0 div_rst_n=0 locked=0
sample in_reset reg_rdata=00000001 band=10000 hold=1 holdb=0 bias_en=0 vco_en=0 pump_en=0 div_rst_n=0 locked=0
sample after_release reg_rdata=00000001 band=10000 hold=1 holdb=0 bias_en=1 vco_en=0 pump_en=0 div_rst_n=0 locked=0
"""


def test_tap_at_200_mhz_from_a_quarter_period():
    tap = TapClock(0.25)
    toggles = tap.edges(200e6, 10e-9)
    assert [level for _, level in toggles] == [0, 1, 0, 1]
    assert [time for time, _ in toggles] == pytest.approx([1.25e-9, 3.75e-9, 6.25e-9, 8.75e-9])
    assert tap.phase == pytest.approx(0.25)


def test_tap_edge_at_the_end_of_a_cycle_is_driven_once():
    tap = TapClock(0.0)
    first = tap.edges(200e6, 10e-9)
    second = tap.edges(200e6, 10e-9)
    assert first[-1] == (pytest.approx(10e-9), 1)
    assert second[0] == (pytest.approx(2.5e-9), 0)
    assert len(first) == len(second) == 4


def test_tap_phase_runs_on_across_frequency_changes():
    tap = TapClock(0.6)
    frequencies = [201.3e6, 198.7e6, 0.0, 215.0e6, 187.5e6] * 40
    rising = sum(level for frequency in frequencies for _, level in tap.edges(frequency, 10e-9))
    total = 0.6 + sum(frequencies) * 10e-9
    assert rising == int(total)
    assert tap.phase == pytest.approx(total % 1.0)


def test_stopped_tap_keeps_its_level():
    tap = TapClock(0.7)
    assert tap.edges(0.0, 10e-9) == []
    assert tap.level == 0 and tap.phase == pytest.approx(0.7)


@pytest.mark.parametrize("frequency", [-1.0, float("nan")])
def test_tap_rejects_a_bad_frequency(frequency):
    with pytest.raises(ValueError):
        TapClock().edges(frequency, 10e-9)


def test_no_unknown_output_after_reset():
    assert logic.unknown_outputs(CLEAN) == 0


def test_unknown_bits_are_counted_once_each():
    text = CLEAN.replace("band=10000 hold=1 holdb=0 bias_en=0", "band=1x0z0 hold=1 holdb=0 bias_en=x", 2)
    assert logic.unknown_outputs(text) == 3


@pytest.mark.parametrize("change", [
    ("sample in_reset", "sample elsewhere"),
    ("locked=0\nsample after", "\nsample after"),
    ("band=10000", "band=1000"),
    ("hold=1", "hold=?"),
])
def test_garbled_reset_test_fails(change):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(CLEAN.replace(*change, 1))


def test_empty_reset_test_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("")


def results(tmp_path, names):
    path = tmp_path / "results.xml"
    cases = "".join(f'<testcase name="{name}" classname="slake_cases"/>' for name in names)
    path.write_text(f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>')
    return path


def test_failed_checks_and_unfinished_cases_are_counted(tmp_path):
    checks = tmp_path / "checks.jsonl"
    checks.write_text("\n".join([
        '{"case": "lock_tt", "check": "locked", "passed": true, "detail": ""}',
        '{"case": "lock_tt", "check": "vctrl", "passed": false, "detail": "1.40 V"}',
        '{"case": "lock_tt", "finished": true}',
        '{"case": "registers", "check": "ctrl", "passed": true, "detail": ""}',
    ]))
    failing = logic.tally(checks, results(tmp_path, ["lock_tt", "registers"]))
    assert failing == ["lock_tt: vctrl: 1.40 V", "registers: did not finish"]


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.tally(tmp_path / "checks.jsonl", tmp_path / "results.xml")


def test_garbled_check_record_fails(tmp_path):
    checks = tmp_path / "checks.jsonl"
    checks.write_text('{"case": "lock_tt", "check"\n')
    with pytest.raises(logic.BenchError):
        logic.tally(checks, results(tmp_path, ["lock_tt"]))


def test_figures_are_read_by_name(tmp_path):
    checks = tmp_path / "checks.jsonl"
    checks.write_text("\n".join([
        '{"case": "lock_cycle_against_model", "figure": "lock_cycle_difference_w8", "value": -1}',
        '{"case": "lock_cycle_against_model", "check": "locked", "passed": true, "detail": ""}',
        '{"case": "lock_cycle_against_model", "figure": "lock_cycle_difference_w9", "value": 2}',
    ]))
    assert logic.figures(checks) == {"lock_cycle_difference_w8": -1, "lock_cycle_difference_w9": 2}


@pytest.mark.parametrize("records", [
    ['{"case": "a", "figure": "lock_cycle_difference_w8", "value": 1}'] * 2,
    ['{"case": "a", "figure": "lock cycle", "value": 1}'],
    ['{"case": "a", "figure": "lock_cycle_difference_w8", "value": "1"}'],
    ['{"case": "a", "figure": "lock_cycle_difference_w8"}'],
])
def test_garbled_or_repeated_figure_fails(tmp_path, records):
    checks = tmp_path / "checks.jsonl"
    checks.write_text("\n".join(records))
    with pytest.raises(logic.BenchError):
        logic.figures(checks)
