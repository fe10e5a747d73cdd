import json
import shutil

import pytest

import flow

CASES = flow.ROOT / "tests" / "cases" / "flow"


def copy_report(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_corner_slacks_read_from_a_report():
    assert flow.corner_slacks(CASES / "timing_slow.rpt") == (0.4218, 0.2887)
    assert flow.corner_slacks(CASES / "timing_fast.rpt") == (3.0121, 0.1354)


def test_worst_slacks_take_each_side_from_its_own_worst_corner_in_either_order():
    reports = [CASES / "timing_slow.rpt", CASES / "timing_fast.rpt"]
    assert flow.worst_slacks(reports) == (0.4218, 0.1354)
    assert flow.worst_slacks(reports[::-1]) == (0.4218, 0.1354)


def test_negative_slack_is_kept_with_its_sign(tmp_path):
    report = copy_report(tmp_path, "timing_slow.rpt", "worst slack max -1.7215\nworst slack min 0.1414\n")
    assert flow.corner_slacks(report) == (-1.7215, 0.1414)
    assert flow.worst_slacks([report, CASES / "timing_fast.rpt"]) == (-1.7215, 0.1354)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_slacks(tmp_path / "timing_slow.rpt")
    with pytest.raises(flow.FlowError, match="no timing report"):
        flow.worst_slacks([])


@pytest.mark.parametrize("text, message", [
    ("worst slack max 0.4218\n", "no worst min"),
    ("", "no worst max or min"),
    ("worst slack max 0.42 ns\nworst slack min 0.1\n", "unparsed"),
    ("worst slack max abc\nworst slack min 0.1\n", "not a number"),
    ("worst slack max INF\nworst slack min 0.1\n", "no path is constrained"),
    ("worst slack max 1e30\nworst slack min 0.1\n", "no path is constrained"),
    ("worst slack max 0.4\nworst slack max 0.3\nworst slack min 0.1\n", "given twice"),
])
def test_garbled_report_fails(tmp_path, text, message):
    report = copy_report(tmp_path, "timing_fast.rpt", text)
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(report)


def test_route_violations_after_the_last_iteration(tmp_path):
    assert flow.route_violations(CASES) == 0
    record = json.loads((CASES / "5_2_route.json").read_text())
    record["detailedroute__route__drc_errors"] = 66
    (tmp_path / "5_2_route.json").write_text(json.dumps(record))
    assert flow.route_violations(tmp_path) == 66


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("{", "not a metrics record"),
    ('{"detailedroute__route__drc_errors__iter:0": 3}', "drc_errors = None"),
    ('{"detailedroute__route__drc_errors": "none"}', "drc_errors = 'none'"),
    ('{"detailedroute__route__drc_errors": -1}', "route violations -1"),
    ('{"detailedroute__route__drc_errors": 1.5}', "route violations 1.5"),
])
def test_missing_or_garbled_route_record_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "5_2_route.json").write_text(text)
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(tmp_path)


def test_logic_size_leaves_out_the_tap_cells(tmp_path):
    assert flow.logic_size(CASES) == (3670 - 959, pytest.approx(25364.3 - 1199.9, rel=1e-9))
    shutil.copy(CASES / "6_report.json", tmp_path)
    record = json.loads((tmp_path / "6_report.json").read_text())
    del record["finish__design__instance__count__class:tap_cell"]
    (tmp_path / "6_report.json").write_text(json.dumps(record))
    with pytest.raises(flow.FlowError, match="tap_cell"):
        flow.logic_size(tmp_path)
