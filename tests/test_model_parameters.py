import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.parameters import NOMINAL, LoopParameters, ParameterError, nominal
from model.tuning import TuningTable


def test_mapping_round_trip(tmp_path):
    parameters = nominal()
    assert LoopParameters.from_mapping(parameters.to_mapping()) == parameters
    path = tmp_path / "loop.json"
    parameters.to_json(path)
    assert LoopParameters.from_json(path) == parameters
    assert parameters.pump_a == pytest.approx(200e-6, rel=1e-6, abs=0)
    assert parameters.output_hz == pytest.approx(3.2e9, rel=1e-6, abs=0)


def test_missing_field_is_named():
    mapping = dict(NOMINAL)
    del mapping["c1_f"]
    with pytest.raises(ParameterError, match="c1_f: missing"):
        LoopParameters.from_mapping(mapping)


@pytest.mark.parametrize("field, value, message", [
    ("r2_ohm", "20k", "r2_ohm: '20k' is not a number"),
    ("pump_up_a", None, "pump_up_a: None is not a number"),
    ("divide", True, "divide: True is not a number"),
    ("c2_f", math.nan, "c2_f: nan is not finite"),
    ("vco_gain_hz_per_v", math.inf, "vco_gain_hz_per_v: inf is not finite"),
    ("c1_f", -36e-12, "c1_f: -3.6e-11 lies outside"),
    ("reference_hz", 100e9, "reference_hz: 1e\\+11 lies outside"),
    ("divide", 32.5, "divide: 32.5 is not a whole number"),
    ("vctrl_window_v", (1.45, 0.35), "vctrl_window_v: low 1.45 V is not below high 0.35 V"),
    ("vctrl_window_v", 0.35, "vctrl_window_v: 0.35 is not a pair"),
    ("vctrl_window_v", ("low", 1.45), "vctrl_window_v: 'low' is not a number"),
])
def test_bad_value_is_named(field, value, message):
    with pytest.raises(ParameterError, match=message):
        LoopParameters.from_mapping({**NOMINAL, field: value})


def test_unknown_field_is_named():
    with pytest.raises(ParameterError, match="pump_a: not a loop parameter"):
        LoopParameters.from_mapping({**NOMINAL, "pump_a": 200e-6})


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text('{"reference_hz": 100e6,')
    with pytest.raises(ParameterError, match="not JSON"):
        LoopParameters.from_json(path)
    path.write_text("[1, 2]")
    with pytest.raises(ParameterError, match="mapping"):
        LoopParameters.from_json(path)
    with pytest.raises(ParameterError, match="absent.json"):
        LoopParameters.from_json(tmp_path / "absent.json")


def test_json_with_a_string_number_fails(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text(json.dumps({**nominal().to_mapping(), "c2_f": "1p"}))
    with pytest.raises(ParameterError, match="c2_f"):
        LoopParameters.from_json(path)


def table_text(rows):
    return "band,vctrl_v,frequency_hz\n" + "".join(f"{row}\n" for row in rows)


def test_tuning_table_reads_the_bench_format(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(table_text(["0,0.4,3.30e9", "0,1.4,3.40e9", "1,1.4,3.30e9", "1,0.4,3.22e9"]))
    table = TuningTable.from_csv(path)
    assert table.bands == (0, 1)
    assert table.frequency(0, 0.9) == pytest.approx(3.35e9, rel=1e-6, abs=0)
    assert table.frequency(1, 0.9) == pytest.approx(3.26e9, rel=1e-6, abs=0)
    assert table.gain(0, 0.9) == pytest.approx(100e6, rel=1e-6, abs=0)
    assert table.gain(1, 0.9) == pytest.approx(80e6, rel=1e-6, abs=0)

    # flat beyond the ends of the table
    assert table.frequency(0, 0.0) == pytest.approx(3.30e9, rel=1e-6, abs=0)
    assert table.frequency(0, 1.8) == pytest.approx(3.40e9, rel=1e-6, abs=0)
    assert table.gain(0, 1.8) == 0.0


def test_tuning_gain_at_an_inner_level_is_the_mean_slope():
    table = TuningTable.from_grid([0.4, 0.8, 0.9, 1.0, 1.4], [[3.00e9, 3.04e9, 3.05e9, 3.07e9, 3.10e9]])
    assert table.gain(0, 0.9) == pytest.approx(150e6, rel=1e-6, abs=0)
    assert table.gain(0, 0.95) == pytest.approx(200e6, rel=1e-6, abs=0)
    assert table.gain(0, 0.85) == pytest.approx(100e6, rel=1e-6, abs=0)
    assert table.frequency(0, 0.95) == pytest.approx(3.06e9, rel=1e-6, abs=0)


def test_tuning_table_round_trip(tmp_path):
    table = TuningTable.linear(3.5e9, 20e6, 70e6)
    path = tmp_path / "tuning.csv"
    table.to_csv(path)
    again = TuningTable.from_csv(path)
    assert again.bands == tuple(range(32))
    assert np.allclose(again.frequency(31, [0.4, 0.9, 1.4]), table.frequency(31, [0.4, 0.9, 1.4]))
    assert again.frequency(31, 0.9) == pytest.approx(3.5e9 - 31 * 20e6, rel=1e-6, abs=0)


@pytest.mark.parametrize("rows, message", [
    (["0,0.4,3.3e9", "0,1.4"], "line 3: 2 fields"),
    (["0,0.4,3.3e9", "0,1.4,fast"], "line 3"),
    (["0,0.4,3.3e9", "0,1.4,nan"], "line 3: a value is not finite"),
    (["0,0.4,3.3e9", "0,1.4,3.4e9", "2,0.4,3.1e9", "2,1.4,3.2e9"], "band 1 has no rows"),
    (["0,0.4,3.3e9"], "band 0 has fewer than two"),
    (["0,0.4,3.3e9", "0,0.4,3.4e9"], "band 0 repeats"),
    (["0,0.4,3.3e9", "0,1.4,-3.4e9"], "not positive"),
    (["0.5,0.4,3.3e9", "0.5,1.4,3.4e9"], "whole number"),
    ([], "no rows"),
])
def test_garbled_tuning_table_fails(tmp_path, rows, message):
    path = tmp_path / "tuning.csv"
    path.write_text(table_text(rows))
    with pytest.raises(ParameterError, match=message):
        TuningTable.from_csv(path)


def test_tuning_table_without_its_header_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("0,0.4,3.3e9\n0,1.4,3.4e9\n")
    with pytest.raises(ParameterError, match="first line"):
        TuningTable.from_csv(path)
    with pytest.raises(ParameterError, match="absent.csv"):
        TuningTable.from_csv(tmp_path / "absent.csv")
