import csv

import pytest

import crossings_table
import oscillator_presets as presets
import vco


def corner(tmp_path, process="tt", vdd=1.8, temp=27.0, name=None):
    for part in ("header", "cells"):
        (tmp_path / f"{part}.spice").write_text(f"* {part}\n")
    return vco.Corner(name or process, process, vdd, temp, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def row(process, temp, band, hold, plate=0.98, name=None):
    values = {node: 1.0 for node in presets.NODES} | {plate_name: plate for plate_name in presets.PLATES}
    return {"corner": name or process, "process": process, "vdd": 1.8, "temp": temp, "band": band} | values | {"hold": hold}


TABLE = [row("tt", 27.0, 0, 1.20, 0.97), row("tt", 27.0, 15, 1.30), row("tt", 27.0, 31, 1.40),
         row("tt", -40.0, 0, 1.10), row("tt", -40.0, 31, 1.50), row("ss", 125.0, 0, 2.0)]


def test_preset_interpolates_in_band_code_at_the_nearest_temperature(tmp_path):
    assert presets.preset(corner(tmp_path), 15, TABLE)["hold"] == pytest.approx(1.30)
    assert presets.preset(corner(tmp_path), 23, TABLE)["hold"] == pytest.approx(1.35)
    assert presets.preset(corner(tmp_path, temp=-30.0), 31, TABLE)["hold"] == pytest.approx(1.50)
    assert presets.preset(corner(tmp_path, temp=0.0), 0, TABLE)["hold"] == pytest.approx(1.20)


def test_closed_plates_start_at_ground_and_open_ones_at_the_open_bank_level(tmp_path):
    levels = presets.preset(corner(tmp_path), 0b10110, TABLE)
    for bit, closed in enumerate((False, True, True, False, True)):
        for side in "pn":
            assert levels[f"bank{bit}_{side}"] == (0.0 if closed else pytest.approx(0.97))


def test_a_corner_takes_its_own_rows_before_those_of_its_process(tmp_path):
    table = TABLE + [row("tt", 27.0, 0, 0.90, name="tt_low"), row("tt", 27.0, 30, 1.10, name="tt_low")]
    assert presets.preset(corner(tmp_path, name="tt_low"), 15, table)["hold"] == pytest.approx(1.00)
    assert presets.preset(corner(tmp_path), 15, table)["hold"] == pytest.approx(1.30)
    assert presets.preset(corner(tmp_path, name="tt_high"), 15, table)["hold"] == pytest.approx(1.30)


def test_a_process_without_presets_fails(tmp_path):
    with pytest.raises(ValueError, match="no oscillator presets"):
        presets.preset(corner(tmp_path, "ff"), 3, TABLE)


def write(path, rows, columns=presets.COLUMNS):
    with open(path, "w", newline="") as file:
        file.write("# made for a test\n")
        writer = csv.DictWriter(file, columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_table_reads_back_with_its_comment_line(tmp_path):
    rows = presets.read_table(write(tmp_path / "presets.csv", TABLE))
    assert len(rows) == len(TABLE)
    assert rows[1]["hold"] == pytest.approx(1.30)
    assert rows[1]["process"] == "tt"


def test_a_table_with_a_missing_column_or_no_file_fails(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        presets.read_table(write(tmp_path / "presets.csv", TABLE, presets.COLUMNS[:-1]))
    with pytest.raises(ValueError):
        presets.read_table(tmp_path / "none.csv")


def test_committed_table_covers_every_corner_and_crossing_at_both_temperature_ends():
    rows = presets.read_table()
    for name in ("tt", "ss", "ff", *crossings_table.CROSSINGS):
        temps = {row["temp"] for row in rows if row["corner"] == name}
        assert {-40.0, 125.0} <= temps
        for temp in temps:
            assert sorted(row["band"] for row in rows if row["corner"] == name and row["temp"] == temp) == [0, 15, 31]


def test_preset_deck_uses_the_measured_bias_outputs_and_the_large_kick(tmp_path):
    ports = ({"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}, 1.2, 1.0)
    text = presets.deck(corner(tmp_path), 15, ports)
    assert "xbias " not in text
    assert "iref_ibn_vco ibn_vco_diode 0 2e-05" in text
    assert "vvar_source vvar_source 0 1.2" in text
    assert "ikick tank_p tank_n pulse(0 0.01 " in text


def test_each_band_runs_first_as_written_and_other_solvers_only_after_an_overflow():
    assert presets.SOLVERS[0] == ""
    assert len(set(presets.SOLVERS)) == len(presets.SOLVERS) > 1
