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


def test_swing_windows_leave_time_to_settle():
    # the start overshoot lasts some 80 ns and the tail step settles in about 90 ns
    assert vco_swing.STEP_AT - vco_swing.WINDOW >= 120e-9 - 1e-15
    assert vco_swing.STOP - vco_swing.STEP_AT - vco_swing.WINDOW >= 90e-9 - 1e-15
    assert vco_swing.WINDOW >= 60 / 3.2e9
