import numpy as np
import pytest

import measure
import simulate


def environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}


def test_corner_from_signoff_environment(tmp_path):
    corner = simulate.Corner.from_environment(environment(tmp_path))
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 1.8, 27.0)
    assert f'.include "{tmp_path / "header.spice"}"' in corner.prelude()
    assert "coil.spice" in corner.prelude()


def test_missing_variable_fails(tmp_path):
    variables = environment(tmp_path)
    del variables["SIGNOFF_NETLIST"]
    with pytest.raises(simulate.SimulationError, match="SIGNOFF_NETLIST"):
        simulate.Corner.from_environment(variables)


def test_missing_header_file_fails(tmp_path):
    variables = environment(tmp_path)
    variables["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    with pytest.raises(simulate.SimulationError):
        simulate.Corner.from_environment(variables)


def test_garbled_supply_fails(tmp_path):
    variables = environment(tmp_path) | {"SIGNOFF_VDD": "high"}
    with pytest.raises(ValueError):
        simulate.Corner.from_environment(variables)


RC_DECK = """* rc step
v1 in 0 pulse(0 1 0 1n 1n 50n 100n)
r1 in out 1k
c1 out 0 10p
.save v(in) v(out) @r1[i]
.tran 1n 6u 0 1n
.control
set num_threads=1
set filetype=binary
.endc
.end
"""


def test_a_paused_session_resumes_where_it_stopped(tmp_path):
    saved = ["v(in)", "v(out)", "@r1[i]"]
    with simulate.Session("paused", RC_DECK, tmp_path) as session:
        first = measure.read_raw(session.run_to(2e-6, "run.raw", saved))
        assert session.cpu_seconds() >= 0
        second = measure.read_raw(session.run_to(5e-6, "run.raw", saved))
    assert session.cpu_seconds() == 0
    with simulate.Session("whole", RC_DECK, tmp_path) as session:
        whole = measure.read_raw(session.run_to(5e-6, "run.raw", saved))
    assert 2e-6 < first["time"][-1] < 2.01e-6 and 5e-6 < second["time"][-1] < 5.01e-6
    assert np.array_equal(second["time"][:first["time"].size], first["time"])
    grid = np.linspace(0, 5e-6, 5001)
    resumed, straight = (np.interp(grid, run["time"], run["v(out)"]) for run in (second, whole))
    assert np.abs(resumed - straight).max() < 1e-3
    # the deck's own saves are kept, device currents included, and no other node is saved
    for run in (first, second):
        assert set(run) == {"time", "v(in)", "in", "v(out)", "out", "i(@r1[i])", "@r1[i]"}
        assert run["@r1[i]"] == pytest.approx((run["v(in)"] - run["v(out)"]) / 1e3, rel=1e-6, abs=1e-12)
        assert np.abs(run["@r1[i]"]).max() > 0.5e-3


def test_a_session_whose_transient_has_ended_is_not_carried_on(tmp_path):
    with simulate.Session("ended", RC_DECK, tmp_path) as session:
        whole = measure.read_raw(session.run_to(7e-6, "run.raw", ["v(out)"]))
        assert whole["time"][-1] == pytest.approx(6e-6, rel=1e-9)
        with pytest.raises(simulate.SimulationError, match="has ended"):
            session.run_to(8e-6, "run.raw", ["v(out)"])


def test_a_session_whose_deck_fails_raises(tmp_path):
    deck = RC_DECK.replace("c1 out 0 10p", "m1 out in 0 0 nokit_nfet w=1 l=1")
    with pytest.raises(simulate.SimulationError, match="broken"):
        with simulate.Session("broken", deck, tmp_path) as session:
            session.run_to(1e-6, "run.raw", ["v(out)"])
    assert session.process.returncode is not None


def test_overflow_is_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting source stepping\nError: -925.5 out of range for cosh\n")
    assert simulate.overflowed(log)
    log.write_text("Error: unable to open cells.spice\n")
    assert not simulate.overflowed(log)
    assert not simulate.overflowed(tmp_path / "missing.log")


def failing_run(logs):
    """A run_deck stand-in that fails each named attempt with its log text, and passes the others."""
    tried = []

    def run(name, text, folder, outputs=()):
        tried.append((name, text))
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        if name in logs:
            (place / "run.log").write_text(logs[name])
            raise simulate.SimulationError(f"{name}: Error")
        return place
    return run, tried


def test_next_setting_only_after_an_overflow(tmp_path, monkeypatch):
    run, tried = failing_run({"gain": "Error: 3840.8 out of range for cosh\n"})
    monkeypatch.setattr(simulate, "run_deck", run)
    folder, index = simulate.run_settings("gain", lambda setting: f"deck {setting}", ["a", "b", "c"], tmp_path)
    assert tried == [("gain", "deck a"), ("gain_1", "deck b")]
    assert index == 1 and folder == tmp_path / "gain_1"


def test_first_setting_that_runs_serves(tmp_path, monkeypatch):
    run, tried = failing_run({})
    monkeypatch.setattr(simulate, "run_deck", run)
    assert simulate.run_settings("op", str, ["a", "b"], tmp_path) == (tmp_path / "op", 0)
    assert tried == [("op", "a")]


def test_any_other_error_fails_at_once(tmp_path, monkeypatch):
    run, tried = failing_run({"op": "Error: timestep too small\n"})
    monkeypatch.setattr(simulate, "run_deck", run)
    with pytest.raises(simulate.SimulationError):
        simulate.run_settings("op", str, ["a", "b"], tmp_path)
    assert len(tried) == 1


def test_an_overflow_in_every_setting_fails(tmp_path, monkeypatch):
    overflow = "Error: 1e4 out of range for cosh\n"
    run, tried = failing_run({"op": overflow, "op_1": overflow})
    monkeypatch.setattr(simulate, "run_deck", run)
    with pytest.raises(simulate.SimulationError):
        simulate.run_settings("op", str, ["a", "b"], tmp_path)
    assert len(tried) == 2



def test_options_go_after_the_decks_own_and_before_control():
    deck = "* title\n.option gminsteps=0\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    lines = simulate.with_options(deck, "gminsteps=100").splitlines()
    assert lines.index(".option gminsteps=100") == lines.index(".control") - 1
    assert lines.index(".option gminsteps=0") < lines.index(".option gminsteps=100")
    assert simulate.with_options(deck, "") == deck


def test_options_before_end_without_control():
    lines = simulate.with_options("* title\nr1 a 0 1k\n.op\n.end\n", "rshunt=1e12").splitlines()
    assert lines[-2:] == [".option rshunt=1e12", ".end"]


def test_options_on_a_deck_without_end_fail():
    with pytest.raises(simulate.SimulationError):
        simulate.with_options("* title\nr1 a 0 1k\n", "gminsteps=100")


def test_decks_side_by_side_report_the_setting_that_served(tmp_path, monkeypatch):
    overflow = "Error: 915.7 out of range for cosh\n"
    run, tried = failing_run({"supply": overflow})
    monkeypatch.setattr(simulate, "run_deck", run)
    decks = {"supply": "* s\n.control\n.endc\n.end\n", "kicks": "* k\n.end\n"}
    places, served = simulate.run_decks_settings(decks, ("", "gminsteps=100"), tmp_path, workers=1)
    assert served == {"supply": 1, "kicks": 0}
    assert places == {"supply": tmp_path / "supply_1", "kicks": tmp_path / "kicks"}
    assert ("supply_1", "* s\n.option gminsteps=100\n.control\n.endc\n.end\n") in tried


def drawn(tmp_path, monkeypatch, wiring):
    """A corner whose netlist holds the extracted core, with the drawing's wiring file holding wiring."""
    corner = simulate.Corner.from_environment(environment(tmp_path))
    corner.netlist.write_text("* vco_core, extracted by the project\n" + core())
    path = tmp_path / "vco_core_wiring.spice"
    if wiring is not None:
        path.write_text(wiring)
    monkeypatch.setattr(simulate, "WIRING", path)
    return corner, path


WIRING = ("* written by layout/vco_core.py from the drawn tank lines\n.param tank_line_l_p=3.1e-11 tank_line_r_p=0.21 "
          "tank_line_l_n=3.3e-11 tank_line_r_n=0.23 tank_line_tc1=0.0036 tank_line_tc2=-8e-07\n")
BRANCH_LINE = (".param " + " ".join(f"branch_l_{key}={(index + 1) * 1e-11:g} branch_r_{key}={(index + 1) * 0.1:g}"
                                  for index, key in enumerate(simulate.BRANCHES)) + " branch_tc1=0.0034 branch_tc2=-7e-07\n")
WIRING += BRANCH_LINE


def core(skip=(), extra=()):
    """A vco_core with one tank capacitor a branch and side, as the merged extraction names them."""
    lines = [".subckt vco_core vdd vss tank_p tank_n vctrl band0", "XM0 tail tank_p tank_n vss sky130_fd_pr__nfet_01v8 w=54 l=0.15"]
    for index, (key, side) in enumerate((key, side) for key in simulate.BRANCHES for side in "pn"):
        if f"{key}_{side}" in skip:
            continue
        far = "vss" if key == "fixed" else f"{key}_{side}"
        nets = f"{far} tank_{side}" if key == "det" else f"tank_{side} {far}"
        lines.append(f"XU{index} {nets} {simulate.MIM} w=4.65 l=4.65 m=2")
    lines += [*extra, "CW0 tank_p bank4_p 4.3e-14", ".ends"]
    return "\n".join(lines) + "\n"


def test_the_drawn_core_takes_the_drawn_tank_lines(tmp_path, monkeypatch):
    corner, path = drawn(tmp_path, monkeypatch, WIRING)
    assert corner.prelude().endswith(f'.include "{path}"\n')
    assert corner.tank_lines() == {"tank_line_l_p": 3.1e-11, "tank_line_r_p": 0.21, "tank_line_l_n": 3.3e-11,
                                   "tank_line_r_n": 0.23, "tank_line_tc1": 0.0036, "tank_line_tc2": -8e-07}


def test_the_schematic_core_takes_the_coil_files_estimate(tmp_path):
    corner = simulate.Corner.from_environment(environment(tmp_path))
    assert "\n.param tank_line_l_p={tank_line_estimate_l} tank_line_r_p={tank_line_estimate_r} " in corner.prelude()
    estimate = corner.tank_lines()
    assert estimate["tank_line_l_p"] == estimate["tank_line_l_n"] > 1e-12
    assert estimate["tank_line_tc1"] == pytest.approx(3.5e-3)


def test_a_drawn_core_without_its_wiring_file_or_with_one_garbled_fails(tmp_path, monkeypatch):
    corner, _ = drawn(tmp_path, monkeypatch, None)
    with pytest.raises(simulate.SimulationError, match="make layout"):
        corner.prelude()
    corner, _ = drawn(tmp_path, monkeypatch, WIRING.replace("tank_line_r_n=0.23 ", ""))
    with pytest.raises(simulate.SimulationError, match="tank_line_r_n"):
        corner.prelude()
    corner, _ = drawn(tmp_path, monkeypatch, WIRING.replace("0.23", "high"))
    with pytest.raises(simulate.SimulationError, match="tank_line_r_n"):
        corner.tank_lines()


def test_every_tank_branch_goes_behind_its_wiring():
    wired = simulate.wire_branches(core()).splitlines()
    assert "XU8 tank_p_bank0 bank0_p sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=2" in wired
    assert "XU3 det_n tank_n_det sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=2" in wired
    assert "XU0 tank_p_fixed vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 m=2" in wired
    assert "l_branch_bank4_n tank_n tank_n_bank4_l {branch_l_bank4}" in wired
    assert "r_branch_bank4_n tank_n_bank4_l tank_n_bank4 {branch_r_bank4} tc1={branch_tc1} tc2={branch_tc2}" in wired
    assert sum(line.startswith("l_branch_") for line in wired) == 2 * len(simulate.BRANCHES)
    assert wired.index("CW0 tank_p bank4_p 4.3e-14") < wired.index("l_branch_fixed_p tank_p tank_p_fixed_l {branch_l_fixed}")
    assert wired[-1] == ".ends" and wired[1].startswith("XM0 tail tank_p tank_n ")


def test_a_netlist_without_vco_core_is_left_alone():
    text = ".subckt pfd vdd vss ref fb\nXU0 tank_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends\n"
    assert simulate.wire_branches(text) == text


def test_a_core_short_of_a_branch_or_with_a_stray_tank_capacitor_fails():
    with pytest.raises(simulate.SimulationError, match="gate_lo_n"):
        simulate.wire_branches(core(skip=("gate_lo_n",)))
    with pytest.raises(simulate.SimulationError, match="no tank branch"):
        simulate.wire_branches(core(extra=(f"XU99 tank_p bank7_p {simulate.MIM} w=2 l=2",)))
    with pytest.raises(simulate.SimulationError, match="no tank branch"):
        simulate.wire_branches(core(extra=(f"XU99 tank_p bank3_n {simulate.MIM} w=2 l=2",)))
    with pytest.raises(simulate.SimulationError, match="cannot place"):
        simulate.wire_branches(core(extra=(f"XU99 tank_p tank_n {simulate.MIM} w=2 l=2",)))


def test_the_drawn_core_takes_the_drawn_branches(tmp_path, monkeypatch):
    corner, _ = drawn(tmp_path, monkeypatch, WIRING)
    wired = tmp_path / "cells_wired.spice"
    assert f'.include "{wired}"' in corner.prelude()
    assert "r_branch_gate_hi_p tank_p_gate_hi_l tank_p_gate_hi {branch_r_gate_hi}" in wired.read_text()
    found = corner.branches()
    assert found["branch_l_fixed"] == pytest.approx(1e-11) and found["branch_r_bank4"] == pytest.approx(0.9)
    assert found["branch_l_bank4"] == pytest.approx(9e-11) and found["branch_r_fixed"] == pytest.approx(0.1)
    assert (found["branch_tc1"], found["branch_tc2"]) == (0.0034, -7e-07)


def test_the_schematic_core_takes_the_coil_files_branch_estimate(tmp_path):
    corner = simulate.Corner.from_environment(environment(tmp_path))
    assert "branch_l_bank4={branch_estimate_l_bank4}" in corner.prelude()
    estimate = corner.branches()
    assert all(estimate[f"branch_l_{key}"] > 1e-13 and estimate[f"branch_r_{key}"] > 1e-3 for key in simulate.BRANCHES)


def test_a_drawn_core_with_a_branch_missing_or_garbled_fails(tmp_path, monkeypatch):
    corner, _ = drawn(tmp_path, monkeypatch, WIRING.replace("branch_r_bank2=0.7 ", ""))
    with pytest.raises(simulate.SimulationError, match="branch_r_bank2"):
        corner.prelude()
    corner, _ = drawn(tmp_path, monkeypatch, WIRING.replace("branch_l_det=2e-11", "branch_l_det=2e-11x"))
    with pytest.raises(simulate.SimulationError, match="branch_l_det"):
        corner.branches()
    corner, _ = drawn(tmp_path, monkeypatch, WIRING.replace("branch_l_det=2e-11", "branch_l_det=0"))
    with pytest.raises(simulate.SimulationError, match="branch_l_det"):
        corner.branches()
