import pytest

import vco
import vco_swing


def swing_corner(tmp_path, process, temp, vdd):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return vco.Corner(process, process, vdd, temp, header, netlist, tmp_path)


@pytest.mark.parametrize("process, temp, vdd", [("tt", 27.0, 1.8), ("ss", 125.0, 1.71), ("ff", -40.0, 1.89)])
def test_swing_deck_runs_trap_on_the_default_solver(tmp_path, process, temp, vdd):
    text = vco_swing.deck(swing_corner(tmp_path, process, temp, vdd), 0)
    assert ".option method=trap\n" in text
    assert ".noise" not in text


def test_swing_deck_second_setting_steps_the_sources_alone(tmp_path):
    corner = swing_corner(tmp_path, "ss", 27.0, 1.71)
    assert vco_swing.SWING_SOLVERS[0] == ""
    text = vco_swing.deck(corner, 0, options=vco_swing.SWING_SOLVERS[1])
    assert ".option method=trap gminsteps=0\n" in text


def test_swing_windows_leave_time_to_settle():
    # the start overshoot lasts some 80 ns and the tail step settles in about 90 ns
    assert vco_swing.STEP_AT - vco_swing.WINDOW >= 120e-9 - 1e-15
    assert vco_swing.STOP - vco_swing.STEP_AT - vco_swing.WINDOW >= 90e-9 - 1e-15
    assert vco_swing.WINDOW >= 60 / 3.2e9


def test_tail_current_reads_the_centre_tap(tmp_path):
    path = tmp_path / "full0.txt"
    path.write_text("i(vtap) = 6.250000e-03\n")
    assert vco_swing.tail_current(path) == pytest.approx(6.25e-3, rel=1e-9)


@pytest.mark.parametrize("text", ["i(vtap) = -1.2e-03\n", "i(vtap) = 0\n", "i(vtail) = 1e-3\n", "i(vtap) = oops\n", ""])
def test_tail_current_fails_on_a_wrong_or_garbled_value(tmp_path, text):
    path = tmp_path / "full0.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        vco_swing.tail_current(path)


def test_tail_current_fails_without_a_file(tmp_path):
    with pytest.raises(ValueError):
        vco_swing.tail_current(tmp_path / "missing.txt")


def test_authority_up_and_down():
    up, down = vco_swing.authority(10e-3, 6.5e-3, 1.4e-3)
    assert up == pytest.approx(3.5e-3, rel=1e-9)
    assert down == pytest.approx(5.1e-3, rel=1e-9)


def test_authority_of_a_loop_past_its_limit_is_negative():
    up, down = vco_swing.authority(10e-3, 10.5e-3, 1.4e-3)
    assert up == pytest.approx(-0.5e-3, rel=1e-9)
    up, down = vco_swing.authority(10e-3, 1.2e-3, 1.4e-3)
    assert down == pytest.approx(-0.2e-3, rel=1e-9)


def test_authority_needs_full_drive_above_the_main_tail():
    with pytest.raises(ValueError):
        vco_swing.authority(1.4e-3, 1.3e-3, 1.4e-3)
    with pytest.raises(ValueError):
        vco_swing.authority(1.4e-3, 1.3e-3, 2e-3)


def test_sensitivity_is_the_relative_change_in_either_direction():
    assert vco_swing.sensitivity_pct(1.6, 1.648) == pytest.approx(3.0, rel=1e-9)
    assert vco_swing.sensitivity_pct(1.6, 1.552) == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(ValueError):
        vco_swing.sensitivity_pct(0.0, 1.6)


def test_wired_deck_adds_the_estimate_to_both_detector_nodes(tmp_path):
    corner = swing_corner(tmp_path, "tt", 27.0, 1.8)
    text = vco_swing.deck(corner, 15, vco_swing.STEP_AT, vco_swing.DETECTOR_WIRING)
    assert "cwire_p xvco.det_p 0 5e-15" in text and "cwire_n xvco.det_n 0 5e-15" in text
    assert "cwire" not in vco_swing.deck(corner, 15)


def test_swing_deck_takes_the_tail_current_at_the_centre_tap(tmp_path):
    text = vco_swing.deck(swing_corner(tmp_path, "tt", 27.0, 1.8), 0)
    assert "xcoil tank_p tank_n centre_tap coil" in text
    assert "vtap vdd centre_tap 0" in text
    assert "i(vtap)" in next(line for line in text.splitlines() if line.startswith("wrdata"))


def test_drive_deck_reads_each_band_at_full_drive_and_with_the_auxiliary_tail_off(tmp_path):
    text = vco_swing.drive_deck(swing_corner(tmp_path, "ss", -40.0, 1.71))
    assert "rforce xvco.amp_out force 1e+12" in text
    assert " vco_en ibn_vco ibn_amp vvar vdet vco_core" in text
    assert ".ic " not in text and "ikick" not in text
    for index in range(len(vco_swing.BANDS)):
        assert f"> full{index}.txt" in text and f"> main{index}.txt" in text
        assert f"write on{index}.raw" in text and f"write off{index}.raw" in text
    # the forcing resistor is closed only for the main tail's operating point
    body = text.split(".control")[1]
    assert body.index("alter rforce = 1\n") < body.index("> main0.txt") < body.index("alter rforce = 1e+12")


def test_sensitivity_runs_at_27_c_alone(tmp_path):
    assert vco_swing.wants_sensitivity(swing_corner(tmp_path, "tt", 27.0, 1.8))
    assert vco_swing.wants_sensitivity(swing_corner(tmp_path, "ss", 27.0, 1.71))
    assert not vco_swing.wants_sensitivity(swing_corner(tmp_path, "tt", -40.0, 1.8))
    assert not vco_swing.wants_sensitivity(swing_corner(tmp_path, "ff", 125.0, 1.89))
