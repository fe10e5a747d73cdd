import numpy as np
import pytest

import vco
import vco_swing

PORTS = ({"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}, 1.2, 1.0)
PRESET = {"hold": 1.3, "amp_out": 1.2, "tail": 0.97, "bank4_p": 0.98}
STEP = 1 / 3.2e9 / 50


def swing_corner(tmp_path, process, temp, vdd):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return vco.Corner(process, process, vdd, temp, header, netlist, tmp_path)


def swing_deck(tmp_path, band=0, corner=("tt", 27.0, 1.8), **options):
    return vco_swing.deck(swing_corner(tmp_path, *corner), band, PORTS, PRESET, **options)


def tank(amplitude, stop, frequency=3.2e9):
    """Differential tank voltage whose peak-to-peak swing is 2 * amplitude(time)."""
    time = np.arange(0, stop, STEP)
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("process, temp, vdd", [("tt", 27.0, 1.8), ("ss", 125.0, 1.71), ("ff", -40.0, 1.89)])
def test_swing_deck_runs_trap_on_the_default_solver(tmp_path, process, temp, vdd):
    text = swing_deck(tmp_path, corner=(process, temp, vdd))
    assert ".option method=trap\n" in text
    assert ".noise" not in text


def test_swing_deck_second_setting_steps_the_sources_alone(tmp_path):
    assert vco_swing.SWING_SOLVERS[0] == ""
    text = swing_deck(tmp_path, corner=("ss", 27.0, 1.71), options=vco_swing.SWING_SOLVERS[1])
    assert ".option method=trap gminsteps=0\n" in text


def test_swing_windows_leave_time_to_settle():
    # the rings after the start kick and after the tail step still drifted 0.9 % at 60 and 85 ns
    assert vco_swing.STEP_AT >= 65e-9 - 1e-15
    assert vco_swing.STOP - vco_swing.STEP_AT >= 100e-9 - 1e-15
    assert vco_swing.WINDOW >= 60 / 3.2e9


@pytest.mark.parametrize("reference", [20e-6, 18e-6])
def test_tail_step_is_15_percent_of_the_measured_reference(tmp_path, reference):
    ports = ({**PORTS[0], "ibn_vco": reference}, *PORTS[1:])
    text = vco_swing.deck(swing_corner(tmp_path, "tt", 27.0, 1.8), 15, ports, PRESET)
    line = next(line for line in text.splitlines() if line.startswith("istep "))
    assert line.startswith("istep vdd ibn_vco pwl(")
    level = float(line.rstrip(")").split()[-1])
    assert level == pytest.approx(0.15 * reference, rel=1e-6)
    assert f"{vco_swing.STEP_AT:.4g} 0 {vco_swing.STEP_AT + 1e-9:.4g}" in line


def test_swing_deck_feeds_the_oscillator_from_the_measured_outputs(tmp_path):
    text = swing_deck(tmp_path)
    assert "xbias " not in text
    assert "iref_ibn_vco ibn_vco_diode 0 2e-05" in text and "vdet_source vdet_source 0 1" in text
    with_block = swing_deck(tmp_path, bias_block=True)
    assert "xbias vdd 0 en ibn_vco" in with_block and "iref_" not in with_block
    # the step still goes into the main tail's reference
    assert "istep vdd ibn_vco pwl(" in with_block


def test_swing_deck_starts_from_the_preset_with_the_large_kick(tmp_path):
    text = swing_deck(tmp_path)
    initial = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert "v(xvco.hold)=1.3" in initial and "v(xvco.bank4_p)=0.98" in initial
    assert "ikick tank_p tank_n pulse(0 0.01 " in text


def test_reading_gives_the_swing_and_drift_of_the_window_that_ends_there():
    # 1.6 V peak to peak before the step, falling 3 % over the window before STEP_AT, then 1.5 V held
    start = vco_swing.STEP_AT - vco_swing.WINDOW

    def amplitude(time):
        falling = 0.8 * (1 - 0.03 * np.clip((time - start) / vco_swing.WINDOW, 0, 1))
        return np.where(time > vco_swing.STEP_AT + 5e-9, 0.75, falling)

    time, difference = tank(amplitude, vco_swing.STOP + 1e-12)
    swing, drift = vco_swing.reading(time, difference, vco_swing.STOP)
    assert swing == pytest.approx(1.5, rel=5e-3)
    assert drift < 1e-3
    swing, drift = vco_swing.reading(time, difference, vco_swing.STEP_AT)
    assert swing == pytest.approx(1.6, rel=0.01)
    assert drift == pytest.approx(0.02, rel=0.2)


def test_reading_fails_when_the_oscillator_stopped():
    time, difference = tank(lambda time: np.where(time < vco_swing.STEP_AT - vco_swing.WINDOW, 0.8, 0.0),
                            vco_swing.STEP_AT + 1e-12)
    with pytest.raises(ValueError, match="stopped"):
        vco_swing.reading(time, difference, vco_swing.STEP_AT)


def test_unsettled_names_each_window_over_the_limit():
    assert vco_swing.unsettled({"before_band00": 0.004, "after_band31": 0.0099}) == ""
    message = vco_swing.unsettled({"before_band00": 0.004, "after_band15": 0.012, "wired": 0.01})
    assert "after_band15 1.20 %" in message and "wired 1.00 %" in message and "before_band00" not in message


@pytest.mark.parametrize("drifts", [{}, {"after_band00": float("nan")}])
def test_unsettled_fails_without_a_finite_drift(drifts):
    if not drifts:
        with pytest.raises(ValueError):
            vco_swing.unsettled(drifts)
    else:
        assert "after_band00" in vco_swing.unsettled(drifts)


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
    text = swing_deck(tmp_path, 15, stop=vco_swing.STEP_AT, detector_wiring=vco_swing.DETECTOR_WIRING)
    assert "cwire_p xvco.det_p 0 5e-15" in text and "cwire_n xvco.det_n 0 5e-15" in text
    assert f" {vco_swing.STEP_AT:.4g} 0 " in next(line for line in text.splitlines() if line.startswith(".tran"))
    assert "cwire" not in swing_deck(tmp_path, 15)


def test_swing_deck_takes_the_tail_current_at_the_centre_tap(tmp_path):
    text = swing_deck(tmp_path)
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


def write_swing(path, amplitude, stop):
    """A wrdata file of the swing deck's vectors: the tank with swing 2 * amplitude(time), every other vector 1 V."""
    time, difference = tank(amplitude, stop + 1e-12)
    columns = [difference / 2, -difference / 2] + [np.ones_like(time)] * (len(vco_swing.PROBES) - 1)
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    return path


def test_a_run_ringing_at_its_end_is_not_settled_and_a_steady_one_is(tmp_path):
    stop = vco_swing.STOP

    def ringing(time):
        # 2 % of the swing on a 40 ns ring to the end of the run
        return 0.8 * (1 + 0.02 * np.sin(2 * np.pi * time / 40e-9))

    assert not vco_swing.after_settled(write_swing(tmp_path / "ringing.txt", ringing, stop))
    assert vco_swing.after_settled(write_swing(tmp_path / "steady.txt", lambda time: np.full_like(time, 0.8), stop))


def test_a_garbled_run_file_fails(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("1e-9 0.1 2e-9\n")
    with pytest.raises(ValueError):
        vco_swing.after_settled(path)


def test_the_longer_run_reads_three_windows_later():
    assert vco_swing.LONG_STOP == pytest.approx(vco_swing.STOP + 3 * vco_swing.WINDOW)


def test_drive_deck_tries_long_newton_first_and_then_the_settings_that_cure_an_overflow(tmp_path):
    corner = swing_corner(tmp_path, "ss", -40.0, 1.71)
    assert "\n.option gminsteps=0 itl1=2000\n" in vco_swing.drive_deck(corner)
    assert vco_swing.DRIVE_SOLVERS[1:] == ("gminsteps=0", "rshunt=1e12 gminsteps=100", "gminsteps=100")
    assert "\n.option rshunt=1e12 gminsteps=100\n" in vco_swing.drive_deck(corner, options=vco_swing.DRIVE_SOLVERS[2])


def test_drive_deck_guesses_the_tank_at_the_supply_and_each_varactor_gate_at_its_bias(tmp_path):
    line = vco_swing.drive_nodeset(swing_corner(tmp_path, "ss", -40.0, 1.71))
    assert line.startswith(".nodeset ")
    guesses = dict(item.split("=") for item in line.split()[1:])
    assert guesses["v(tank_p)"] == guesses["v(tank_n)"] == "1.71"
    assert guesses["v(xvco.gate_hi_p)"] == guesses["v(xvco.gate_hi_n)"] == "1.5"
    assert guesses["v(xvco.gate_lo_p)"] == guesses["v(xvco.gate_lo_n)"] == "0.69"
