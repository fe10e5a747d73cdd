import numpy as np
import pytest

import bank_open
import measure
import vco

PORTS = ({"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}, 1.2, 1.0)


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


def tank_file(path, steps, stop, spacing=10e-12):
    """A tank swing at each (start, frequency) of steps until the next start, its phase running on across a step."""
    starts, frequencies = (np.array(column, float) for column in zip(*steps))
    time = np.linspace(0, stop, round(stop / spacing) + 1)
    held = np.searchsorted(starts, time, side="right") - 1
    phase_at_start = np.concatenate(([0.0], np.cumsum(np.diff(starts) * frequencies[:-1])))
    wave = 0.4 * np.sin(2 * np.pi * (phase_at_start[held] + (time - starts[held]) * frequencies[held]))
    np.savetxt(path, np.column_stack([time, 1.8 + wave, time, 1.8 - wave]))
    return path


def test_end_frequency_reads_the_window_before_the_stop(tmp_path):
    stop = bank_open.stop_time()
    steps = [(0, 3.0e9), (bank_open.OPEN_AT + 1e-9, 3.3e9)]
    found = bank_open.end_frequency(tank_file(tmp_path / "tank.txt", steps, stop), stop, 1 / 3.5e9 / 50, "bit0")
    assert found == pytest.approx(3.3e9, rel=1e-4)


def test_end_frequency_reads_the_settled_window_just_before_the_stop(tmp_path):
    # the last step lands half a nanosecond before the window, so a window 1 ns early reads 0.16 % high
    stop = bank_open.stop_time()
    steps = [(0, 3.0e9), (bank_open.OPEN_AT + 1e-9, 3.3e9), (stop - bank_open.WINDOW - 0.5e-9, 3.15e9)]
    found = bank_open.end_frequency(tank_file(tmp_path / "tank.txt", steps, stop), stop, 1 / 3.5e9 / 50, "bit0")
    assert found == pytest.approx(3.15e9, rel=1e-4)


@pytest.mark.parametrize("share", [0.5, 0.9])
def test_end_frequency_fails_on_a_run_that_ends_early(tmp_path, share):
    # the window then holds no crossings either, so only the message tells the end check failed
    stop = bank_open.stop_time()
    path = tank_file(tmp_path / "tank.txt", [(0, 3.3e9)], stop * share)
    with pytest.raises(ValueError, match=r"the run ends at .*, before "):
        bank_open.end_frequency(path, stop, 1 / 3.5e9 / 50, "bit0")


@pytest.mark.parametrize("share", [0.97, 0.999])
def test_end_frequency_fails_on_a_run_that_stops_inside_its_last_window(tmp_path, share):
    # the cut window still reads the settled frequency, so only the end check can stop it
    stop = bank_open.stop_time()
    steps = [(0, 3.0e9), (bank_open.OPEN_AT + 1e-9, 3.3e9)]
    path = tank_file(tmp_path / "tank.txt", steps, stop * share)
    time, tank_p, tank_n = measure.read_wrdata(path, 2)
    window = measure.frequency(time, tank_p - tank_n, 0.0, stop - bank_open.WINDOW, stop)
    assert window == pytest.approx(3.3e9, rel=1e-3)
    with pytest.raises(ValueError, match=r"the run ends at .*, before "):
        bank_open.end_frequency(path, stop, 1 / 3.5e9 / 50, "bit0")


def test_end_frequency_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("0 1.8 0 1.8\n1e-12 oops\n")
    with pytest.raises(ValueError):
        bank_open.end_frequency(path, 1e-9, 1e-12, "bit0")


def test_opened_bit_is_driven_low_through_the_logic_resistance(tmp_path):
    text = bank_open.deck(bench_corner(tmp_path), PORTS, {"hold": 1.3}, 3)
    assert "vband3 band3_drive 0 pwl(0 1.71 2e-08 1.71 2.01e-08 0)" in text
    assert "rband3 band3_drive band3 1k" in text
    assert "vband4 band4 0 0" in text and "vband2 band2 0 0" in text
    assert text.count("vband3 ") == 1


def run_stop(text):
    return float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])


def test_final_run_holds_the_open_bank_as_long_as_a_bit_run(tmp_path):
    text = bank_open.deck(bench_corner(tmp_path), PORTS, {"hold": 1.3})
    assert all(f"vband{bit} band{bit} 0 0" in text for bit in range(5))
    assert run_stop(text) == pytest.approx(bank_open.FINAL_STOP)
    assert bank_open.FINAL_STOP >= bank_open.stop_time() - 1e-15
    assert bank_open.stop_time() == pytest.approx(180e-9)


def test_each_run_starts_from_the_presets_of_the_band_it_starts_in(tmp_path):
    def preset(corner, band):
        return {"hold": 1.0 + band / 100}

    decks = bank_open.decks(bench_corner(tmp_path), PORTS, preset)
    assert sorted(decks) == ["bit0", "bit1", "bit2", "bit3", "bit4", "final"]
    assert "v(xvco.hold)=1\n" in decks["final"] + "\n" and "ikick tank_p tank_n pulse(0 0.01 " in decks["final"]
    for bit, band in enumerate((1, 2, 4, 8, 16)):
        assert f".ic v(xvco.hold)={1.0 + band / 100:g}" in decks[f"bit{bit}"]
        assert run_stop(decks[f"bit{bit}"]) == pytest.approx(bank_open.stop_time())


def test_runs_are_fed_from_the_measured_outputs_or_the_bias_block(tmp_path):
    corner = bench_corner(tmp_path)
    text = bank_open.deck(corner, PORTS, {"hold": 1.3}, 2)
    assert "xbias " not in text and "iref_ibn_vco ibn_vco_diode 0 2e-05" in text
    text = bank_open.deck(corner, PORTS, {"hold": 1.3}, 2, bias_block=True)
    assert "xbias vdd 0 en ibn_vco" in text and "iref_" not in text


@pytest.mark.parametrize("later, counts", [(3.2e9 + 1.25e6, 0.2), (3.2e9 - 2.5e6, -0.4)])
def test_final_drift_is_the_change_from_the_window_before_the_last(tmp_path, later, counts):
    stop = bank_open.FINAL_STOP
    steps = [(0, 3.1e9), (stop - 2 * bank_open.WINDOW - 1e-9, 3.2e9), (stop - bank_open.WINDOW, later)]
    path = tank_file(tmp_path / "tank.txt", steps, stop)
    assert bank_open.drift_counts(path, stop) == pytest.approx(counts, abs=0.01)


@pytest.mark.parametrize("share", [0.97, 0.999])
def test_final_drift_fails_on_a_run_that_stops_inside_its_last_window(tmp_path, share):
    stop = bank_open.FINAL_STOP
    steps = [(0, 3.1e9), (bank_open.OPEN_AT + 1e-9, 3.2e9)]
    path = tank_file(tmp_path / "tank.txt", steps, stop * share)
    time, tank_p, tank_n = measure.read_wrdata(path, 2)
    windows = [measure.frequency(time, tank_p - tank_n, 0.0, start, start + bank_open.WINDOW)
               for start in (stop - 2 * bank_open.WINDOW, stop - bank_open.WINDOW)]
    assert windows == pytest.approx([3.2e9, 3.2e9], rel=1e-3)
    with pytest.raises(ValueError, match="the run ends at"):
        bank_open.drift_counts(path, stop)


def test_final_drift_fails_on_a_short_or_garbled_run(tmp_path):
    stop = bank_open.FINAL_STOP
    with pytest.raises(ValueError, match="the run ends at"):
        bank_open.drift_counts(tank_file(tmp_path / "short.txt", [(0, 3.2e9)], 0.9 * stop), stop)
    path = tmp_path / "garbled.txt"
    path.write_text("0 1.8 0 1.8\n1e-12 oops\n")
    with pytest.raises(ValueError):
        bank_open.drift_counts(path, stop)
