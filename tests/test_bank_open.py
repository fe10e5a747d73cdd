import numpy as np
import pytest

import bank_open
import vco


def bench_corner(tmp_path, name="ss", vdd=1.71, temp=-40.0):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return vco.Corner(name, name, vdd, temp, header, netlist, tmp_path)


def test_a_fine_count_is_6_25_mhz_of_vco_frequency():
    assert bank_open.COUNT_HZ == pytest.approx(6.25e6, rel=1e-12)


def test_settle_counts_keep_their_sign():
    counts = bank_open.settle_counts({0: 3.2e9 + 1.25e6, 4: 3.2e9 - 2.5e6}, 3.2e9)
    assert counts[0] == pytest.approx(0.2, rel=1e-6)
    assert counts[4] == pytest.approx(-0.4, rel=1e-6)


def test_worst_bit_by_magnitude_in_either_order():
    assert bank_open.worst_bit({0: 0.05, 3: -0.12, 4: 0.1}) == 3
    assert bank_open.worst_bit({4: 0.1, 3: -0.12, 0: 0.05}) == 3
    assert bank_open.worst_bit({0: -0.01, 4: 0.15}) == 4


def test_no_bit_or_no_final_frequency_fails():
    with pytest.raises(ValueError):
        bank_open.worst_bit({})
    with pytest.raises(ValueError):
        bank_open.settle_counts({0: 3.2e9}, 0.0)


def tank_file(path, frequency, stop, points=400001):
    time = np.linspace(0, stop, points)
    wave = 0.4 * np.sin(2 * np.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, 1.8 + wave, time, 1.8 - wave]))
    return path


def test_end_frequency_reads_the_window_before_the_stop(tmp_path):
    stop = bank_open.stop_time()
    path = tank_file(tmp_path / "tank.txt", 3.3e9, stop)
    found = bank_open.end_frequency(path, stop, 1 / 3.5e9 / 50, "bit0")
    assert found == pytest.approx(3.3e9, rel=1e-4)


def test_end_frequency_fails_on_a_run_that_ends_early(tmp_path):
    stop = bank_open.stop_time()
    path = tank_file(tmp_path / "tank.txt", 3.3e9, stop / 2, 200001)
    with pytest.raises(ValueError):
        bank_open.end_frequency(path, stop, 1 / 3.5e9 / 50, "bit0")


def test_end_frequency_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("0 1.8 0 1.8\n1e-12 oops\n")
    with pytest.raises(ValueError):
        bank_open.end_frequency(path, 1e-9, 1e-12, "bit0")


def test_opened_bit_is_driven_low_through_the_logic_resistance(tmp_path):
    text = bank_open.deck(bench_corner(tmp_path), 3)
    assert "vband3 band3_drive 0 pwl(0 1.71 2e-08 1.71 2.01e-08 0)" in text
    assert "rband3 band3_drive band3 1k" in text
    assert "vband4 band4 0 0" in text and "vband2 band2 0 0" in text
    assert text.count("vband3 ") == 1


def test_final_run_holds_the_open_bank_twice_as_long(tmp_path):
    text = bank_open.deck(bench_corner(tmp_path))
    assert all(f"vband{bit} band{bit} 0 0" in text for bit in range(5))
    stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(2 * bank_open.stop_time())
    assert bank_open.stop_time() == pytest.approx(180e-9)
