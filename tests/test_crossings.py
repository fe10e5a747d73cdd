import numpy as np
import pytest

import band_drift
import crossings_table
from model.tuning import TuningTable

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential swing from its set point | at most 12 | 4.1 | % | ss_cold | 1.2 | 4.1 | met |
"""


def write_run(folder, name, text=TABLE):
    table = folder / name / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text(text)


def test_a_table_is_read_row_by_row(tmp_path):
    write_run(tmp_path, "vco_swing-ss_cold")
    [(bench, crossing, rows)] = crossings_table.runs(tmp_path)
    assert (bench, crossing) == ("vco_swing", "ss_cold")
    assert rows[0]["Worst"] == "4.1" and rows[0]["Status"] == "met"
    assert "vco_swing" in crossings_table.document(crossings_table.runs(tmp_path), "abc1234")


def test_an_escaped_bar_stays_inside_its_cell(tmp_path):
    row = "| reset to \\|phase error\\| < 50 ps | at most 30 | 17.03 | us | ff_hot_low | 17.03 | 17.03 | met |\n"
    write_run(tmp_path, "blocks-ff_hot_low", TABLE + row)
    [(_, _, rows)] = crossings_table.runs(tmp_path)
    assert rows[1]["Row"] == "reset to |phase error| < 50 ps" and rows[1]["Worst"] == "17.03"


def test_a_row_with_a_missing_cell_fails(tmp_path):
    write_run(tmp_path, "blocks-ff_hot_low", TABLE + "| swing | at most 12 | 4.1 | % | ss_cold | 1.2 | met |\n")
    with pytest.raises(ValueError, match="a row of 7 cells"):
        crossings_table.runs(tmp_path)


def test_a_run_without_its_table_fails(tmp_path):
    (tmp_path / "pump-ff_hot_low").mkdir()
    with pytest.raises(ValueError, match="did not finish"):
        crossings_table.runs(tmp_path)


def test_a_stopped_run_is_listed_with_its_last_line(tmp_path):
    (tmp_path / "pump-ff_hot_low").mkdir()
    (tmp_path / "pump-ff_hot_low" / "stopped").write_text("starting\nSimulationError: timestep too small\n")
    [(bench, crossing, [row])] = crossings_table.runs(tmp_path)
    assert (bench, crossing) == ("pump", "ff_hot_low")
    assert row["Status"] == "did not finish: SimulationError: timestep too small"


def test_a_stopped_run_without_its_log_fails(tmp_path):
    (tmp_path / "pump-ff_hot_low").mkdir()
    (tmp_path / "pump-ff_hot_low" / "stopped").write_text("\n")
    with pytest.raises(ValueError, match="without the lines"):
        crossings_table.runs(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    write_run(tmp_path, "pump-ff_hot_low", TABLE.replace("| Status |", "| State |"))
    with pytest.raises(ValueError, match="header"):
        crossings_table.runs(tmp_path)


def test_an_unknown_crossing_fails(tmp_path):
    write_run(tmp_path, "pump-tt")
    with pytest.raises(ValueError, match="not a crossing"):
        crossings_table.runs(tmp_path)


def table(shift_hz):
    # band 0 at 3.30 GHz at vmid, 20 MHz a code, 70 MHz/V
    return TuningTable.linear(3.30e9 + shift_hz, 20e6, 70e6, levels=(0.4, 0.9, 1.4))


def test_band_found_at_vmid_and_the_voltage_it_needs():
    assert band_drift.nearest_band(table(0)) == 5
    assert band_drift.vctrl_for(table(0), 5) == pytest.approx(0.9)
    assert band_drift.vctrl_for(table(0), 4) == pytest.approx(0.9 - 20 / 70)


def test_drift_in_both_directions():
    figures = band_drift.drift(table(7e6), table(0))
    assert figures["band_cold"] == 5 and figures["band_hot"] == 5
    assert figures["vctrl_cold_band_at_other_end_v"] == pytest.approx(0.9)
    assert figures["vctrl_cold_v"] == pytest.approx(0.9 - 7 / 70)
    swapped = band_drift.drift(table(0), table(7e6))
    assert swapped["vctrl_hot_v"] == pytest.approx(0.9 - 7 / 70)
    assert swapped["vctrl_hot_band_at_other_end_v"] == pytest.approx(0.9)


def test_a_band_that_drifts_out_of_reach_gives_its_shortfall_in_both_directions():
    # at the cold end band 5 sits 200 MHz higher, so 3.2 GHz lies 165 MHz under its bottom at 0.4 V
    figures = band_drift.drift(table(200e6), table(0))
    assert figures["band_hot"] == 5 and figures["band_cold"] == 15
    assert figures["short_hot_band_at_other_end_mhz"] == pytest.approx(-165)
    assert figures["short_cold_band_at_other_end_mhz"] == pytest.approx(165)
    assert "vctrl_hot_band_at_other_end_v" not in figures
    swapped = band_drift.drift(table(0), table(200e6))
    assert swapped["short_cold_band_at_other_end_mhz"] == pytest.approx(-165)
    assert swapped["short_hot_band_at_other_end_mhz"] == pytest.approx(165)


def test_the_page_gives_a_shortfall_where_the_band_is_out_of_reach():
    figures = {"band_cold": 5, "vctrl_cold_v": 0.9, "vctrl_cold_band_at_other_end_v": 0.8,
               "band_hot": 7, "vctrl_hot_v": 0.95, "short_hot_band_at_other_end_mhz": 12.5}
    page = "\n".join(crossings_table.drift_section({"ss": figures}))
    assert "     - 0.800" in page and "out of reach by +12.5 MHz" in page


def test_a_band_out_of_reach_fails():
    with pytest.raises(ValueError, match="does not reach"):
        band_drift.vctrl_for(table(0), 20)


def test_a_band_that_tunes_downwards_fails():
    falling = TuningTable.from_grid(np.array([0.4, 1.4]), np.array([[3.25e9, 3.15e9]]))
    with pytest.raises(ValueError, match="upwards"):
        band_drift.vctrl_for(falling, 0)


def test_drift_figures_are_read_and_a_stray_line_fails(tmp_path):
    good = tmp_path / "ss.txt"
    good.write_text("band_cold = 6\nvctrl_cold_v = 0.91\n")
    assert crossings_table.read_figures(good) == {"band_cold": 6.0, "vctrl_cold_v": 0.91}
    bad = tmp_path / "ff.txt"
    bad.write_text("band_cold = 6\nTraceback (most recent call last):\n")
    with pytest.raises(ValueError, match="unparsed"):
        crossings_table.read_figures(bad)
