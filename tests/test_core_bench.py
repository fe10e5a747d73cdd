import numpy as np
import pytest

import core
import vco

STEP = 2e-12
BIAS_PORTS = ("ibn_vco", "ibn_amp", "ibn_div1", "ibn_buf", "vvar", "vdet")


def tank(frequency, amplitude=lambda time: np.full_like(time, 0.4), stop=core.STOP):
    """Tank vectors around vdd, with the frequency and the amplitude of each side given as functions of time."""
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = 2 * np.pi * np.cumsum(frequency(time)) * STEP
    wave = amplitude(time) * np.sin(phase)
    return {"time": time, "v(tank_p)": 1.8 + wave, "v(tank_n)": 1.8 - wave}


def steady(value):
    return lambda time: np.full_like(time, value)


def test_settled_frequency_and_swing_of_a_steady_tank():
    frequency, swing = core.settled_frequency(tank(steady(3.2e9)), "fmax")
    assert frequency == pytest.approx(3.2e9, rel=1e-4)
    assert swing == pytest.approx(1.6, rel=1e-3)


def test_settled_frequency_reads_the_window_that_ends_the_run():
    vectors = tank(lambda time: np.where(time < 100e-9, 2.8e9, 3.4e9),
                   lambda time: np.where(time < 100e-9, 0.7, 0.4))
    frequency, swing = core.settled_frequency(vectors, "fmax")
    assert frequency == pytest.approx(3.4e9, rel=1e-4)
    assert swing == pytest.approx(1.6, rel=1e-3)


def test_a_slow_frequency_drift_is_settled():
    drift = 0.1 * core.DRIFT / core.WINDOW
    frequency, _ = core.settled_frequency(tank(lambda time: 3.0e9 * (1 + drift * time)), "fmin")
    assert frequency == pytest.approx(3.0e9 * (1 + drift * (core.STOP - core.WINDOW / 2)), rel=1e-4)


def test_a_frequency_still_moving_fails():
    drift = 3 * core.DRIFT / core.WINDOW
    with pytest.raises(ValueError, match="still moved"):
        core.settled_frequency(tank(lambda time: 3.0e9 * (1 + drift * time)), "fmin")


def test_a_swing_still_growing_fails():
    with pytest.raises(ValueError, match="not settled"):
        core.settled_frequency(tank(steady(3.0e9), lambda time: 0.2 + 0.3 * time / core.STOP), "fmin")


def test_an_oscillator_that_stops_before_the_end_fails():
    vectors = tank(steady(3.0e9), lambda time: np.where(time > core.STOP - 4e-9, 0.0, 0.4))
    with pytest.raises(ValueError, match="stopped"):
        core.settled_frequency(vectors, "fmin")


def test_a_run_without_the_tank_fails():
    vectors = tank(steady(3.0e9))
    del vectors["v(tank_n)"]
    with pytest.raises(KeyError):
        core.settled_frequency(vectors, "fmin")


def test_a_tank_with_values_that_are_not_finite_fails():
    vectors = tank(steady(3.0e9))
    vectors["v(tank_p)"][-100] = np.nan
    with pytest.raises(ValueError):
        core.settled_frequency(vectors, "fmin")


def bench_corner(tmp_path, name, vdd, temp):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return core.Corner(name, name, vdd, temp, header, netlist, tmp_path)


def elements(text):
    return [line.split() for line in text.splitlines() if line[:1].isalpha()]


def test_low_end_is_band_31_at_the_lowest_tuning_voltage(tmp_path):
    text = core.deck(bench_corner(tmp_path, "ss", 1.71, 125.0), *core.ENDS["fmin"])
    assert all(f"vband{bit} band{bit} 0 1.71" in text for bit in range(5))
    assert "vctrl vctrl 0 0.4\n" in text


def test_high_end_is_band_0_at_the_highest_tuning_voltage(tmp_path):
    text = core.deck(bench_corner(tmp_path, "ss", 1.71, 125.0), *core.ENDS["fmax"])
    assert all(f"vband{bit} band{bit} 0 0\n" in text for bit in range(5))
    assert "vctrl vctrl 0 1.4\n" in text


def test_no_ideal_source_sits_on_a_bias_port(tmp_path):
    text = core.deck(bench_corner(tmp_path, "tt", 1.8, 27.0), 31, 0.4)
    assert not any(line.startswith("xbias") for line in text.splitlines())
    for fields in elements(text):
        if fields[0][0] in "vi":
            assert not set(fields[1:3]) & set(BIAS_PORTS), fields


def test_each_current_comes_from_a_pfet_copy_of_its_size(tmp_path):
    found = {fields[1]: fields for fields in elements(core.deck(bench_corner(tmp_path, "tt", 1.8, 27.0), 0, 1.4))
             if fields[0].startswith("xcopy_")}
    assert {net: fields[-1] for net, fields in found.items()} == {
        "ibn_vco": "m=40", "ibn_amp": "m=40", "ibn_div1": "m=50", "ibn_buf": "m=40"}
    assert all("sky130_fd_pr__pfet_01v8_lvt" in fields for fields in found.values())


def test_voltages_come_through_the_bias_block_impedance(tmp_path):
    text = core.deck(bench_corner(tmp_path, "ff", 1.89, -40.0), 0, 1.4)
    assert "vvar_source vvar_source 0 1.26\n" in text
    assert "rvar vvar_source vvar 1.2meg\n" in text
    assert "vdet_source vdet_source 0 1\n" in text
    assert "cdet vdet 0 5.5p\n" in text


def test_deck_presets_the_labelled_nets_and_loads_the_core(tmp_path):
    text = core.deck(bench_corner(tmp_path, "ff", 1.89, -40.0), 31, 0.4)
    assert vco.nodeset() in text
    assert ".ic v(xvco.amp_out)=1.33 v(xvco.tail)=1.13" in text
    assert "cml_div2.spice" in text and "cml_buffer.spice" in text
    assert " cml_div2\n" in text and " cml_buffer\n" in text
    assert ".option method=trap" in text and "set num_threads=1" in text


def test_deck_steps_at_the_band_own_top(tmp_path):
    text = core.deck(bench_corner(tmp_path, "tt", 1.8, 27.0), 0, 1.4)
    fields = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    step, stop = float(fields[1]), float(fields[2])
    assert 0.99 * vco.time_step("tt", 0) <= step <= vco.time_step("tt", 0)
    assert stop == pytest.approx(core.STOP)


def test_coil_side_reads_the_committed_coil(tmp_path):
    assert core.coil_side() == pytest.approx((1e-9, 1.83, 3.5e-3, -7.5e-7))
    garbled = tmp_path / "coil.spice"
    garbled.write_text(core.COIL.read_text().replace("1e-9", "1n"))
    with pytest.raises(ValueError, match="plain numbers"):
        core.coil_side(garbled)


def test_tank_q_with_and_without_the_lines():
    coil = (1e-9, 1.83, 3.5e-3, -7.5e-7)
    lines = {"tank_line_l_p": 40e-12, "tank_line_r_p": 0.3, "tank_line_l_n": 80e-12, "tank_line_r_n": 0.6,
             "tank_line_tc1": 3.5e-3, "tank_line_tc2": -7.5e-7}
    assert core.tank_q(coil, None, "p", 27.0) == pytest.approx(2 * np.pi * 3.2e9 * 1e-9 / 1.83, rel=1e-9)
    assert core.tank_q(coil, lines, "p", 27.0) == pytest.approx(2 * np.pi * 3.2e9 * 1.04e-9 / 2.13, rel=1e-9)
    assert core.tank_q(coil, lines, "n", 27.0) == pytest.approx(2 * np.pi * 3.2e9 * 1.08e-9 / 2.43, rel=1e-9)
    # a third more loss at 125 C, by the coil's own coefficients
    hot = 1 + 3.5e-3 * 98 - 7.5e-7 * 98 ** 2
    assert core.tank_q(coil, lines, "p", 125.0) == pytest.approx(2 * np.pi * 3.2e9 * 1.04e-9 / (2.13 * hot), rel=1e-9)
