import numpy as np
import pytest

import measure
import oscillator_presets
import vco
import vco_swing

PORTS = ({"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}, 1.2, 1.0)


def test_overlap_of_two_bands_with_a_known_answer():
    # 3.10-3.20 and 3.18-3.26 GHz share 20 MHz of a 90 MHz mean width
    assert vco.overlap_pct((3.10e9, 3.20e9), (3.18e9, 3.26e9)) == pytest.approx(100 * 20 / 90)


def test_overlap_is_the_same_in_both_orders():
    upper, lower = (3.20e9, 3.30e9), (3.12e9, 3.24e9)
    assert vco.overlap_pct(upper, lower) == pytest.approx(vco.overlap_pct(lower, upper))


def test_overlap_of_separate_bands_is_negative():
    assert vco.overlap_pct((3.30e9, 3.40e9), (3.10e9, 3.20e9)) == pytest.approx(-100)


def test_a_band_that_tunes_downwards_fails():
    with pytest.raises(ValueError):
        vco.overlap_pct((3.20e9, 3.10e9), (3.15e9, 3.05e9))


def differential(amplitude, stop, frequency=3.2e9, points=200001):
    time = np.linspace(0, stop, points)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_settled_swing_of_a_sine():
    time, difference = differential(0.8, 60e-9)
    assert vco_swing.settled(time, difference, 60e-9) == pytest.approx(1.6, rel=1e-3)


def test_settled_swing_reads_the_window_that_ends_the_run():
    time, difference = differential(0.8, 60e-9)
    difference = np.where(time < 25e-9, 2 * difference, difference)
    assert vco_swing.settled(time, difference, 60e-9) == pytest.approx(1.6, rel=1e-3)
    assert vco_swing.settled(time, difference, 25e-9) == pytest.approx(3.2, rel=1e-3)


def test_settled_swing_fails_when_the_oscillator_stops():
    time, difference = differential(0.8, 60e-9)
    difference = np.where(time > 40e-9, 0.0, difference)
    with pytest.raises(ValueError):
        vco_swing.settled(time, difference, 60e-9)


def tank_vectors(frequency, stop_after=None, amplitude=None, stop=vco.STOP):
    time = np.arange(0, stop + 1e-12, 2e-12)
    phase = 2 * np.pi * frequency * time
    swing = np.full_like(time, 0.4) if amplitude is None else amplitude(time)
    swing = np.where(time > stop_after, 0.0, swing) if stop_after else swing
    return {"time": time, "v(tank_p)": 1.8 + swing * np.sin(phase), "v(tank_n)": 1.8 - swing * np.sin(phase)}


def test_end_frequency_of_a_sine():
    frequency, drift = vco.end_frequency(tank_vectors(3.22e9))
    assert frequency == pytest.approx(3.22e9, rel=2e-5)
    assert drift < 1e-3


def test_end_frequency_reads_the_window_that_ends_the_run():
    # 3.0 GHz until the last window, then 3.3 GHz with the phase continuous
    time = np.arange(0, vco.STOP + 1e-12, 2e-12)
    start = vco.STOP - vco.WINDOW
    phase = 2 * np.pi * np.where(time < start, 3.0e9 * time, 3.0e9 * start + 3.3e9 * (time - start))
    vectors = {"time": time, "v(tank_p)": 1.8 + 0.4 * np.sin(phase), "v(tank_n)": 1.8 - 0.4 * np.sin(phase)}
    assert vco.end_frequency(vectors)[0] == pytest.approx(3.3e9, rel=2e-4)


def test_end_frequency_gives_the_swing_drift_of_its_window():
    # the swing falls 2 % over the last window
    def amplitude(time):
        return 0.4 * (1 - 0.02 * np.clip((time - (vco.STOP - vco.WINDOW)) / vco.WINDOW, 0, 1))

    _, drift = vco.end_frequency(tank_vectors(3.1e9, amplitude=amplitude))
    assert drift == pytest.approx(2 * 0.02 / 3 / 0.99, rel=0.1)


def test_end_frequency_fails_when_the_oscillator_stops_or_the_run_ends_early():
    with pytest.raises(ValueError):
        vco.end_frequency(tank_vectors(3.1e9, stop_after=vco.STOP - 4e-9))
    with pytest.raises(ValueError, match="ends at"):
        vco.end_frequency(tank_vectors(3.1e9, stop=0.9 * vco.STOP))


def test_end_frequency_fails_without_the_tank():
    vectors = tank_vectors(3.1e9)
    del vectors["v(tank_n)"]
    with pytest.raises(KeyError):
        vco.end_frequency(vectors)


def test_a_garbled_band_run_fails(tmp_path):
    path = tmp_path / "tank.raw"
    path.write_text("Title: band\nNo. Variables: 3\nNo. Points: 2\nFlags: real\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(ValueError):
        measure.read_raw(path)


def rated_vectors(time, **levels):
    """Every rated net at a dc level, the tank at vdd, with some nets given as waveforms."""
    vectors = {"time": time}
    for net in vco.stress_nets():
        vectors[f"v({net})"] = np.full_like(time, 1.8 if net.startswith("tank") else 0.5)
    for net, values in levels.items():
        vectors[f"v({net})"] = values
    return vectors


def test_stress_of_the_pair_is_its_drain_to_source_peak():
    time = np.linspace(0, 10e-9, 2001)
    swing = 0.4 * np.sin(2 * np.pi * 3.2e9 * time)
    vectors = rated_vectors(time, **{"tank_p": 1.8 + swing, "tank_n": 1.8 - swing, "xvco.tail": np.full_like(time, 0.3)})
    found = vco.device_stress(vectors)
    # drain 2.2 V over a 0.3 V source, where gate to drain peaks at 0.8 V
    assert found["pair_p"] == pytest.approx(1.9, rel=1e-4)
    assert found["pair_n"] == pytest.approx(1.9, rel=1e-4)


def test_stress_takes_the_gate_of_an_open_bank_switch():
    time = np.linspace(0, 10e-9, 2001)
    node = 1.0 + 0.3 * np.sin(2 * np.pi * 3.2e9 * time)
    high = rated_vectors(time, **{"xvco.bank4_p": node, "band4": np.zeros_like(time)})
    assert vco.device_stress(high)["bank4_p"] == pytest.approx(1.3, rel=1e-4)
    # a closed switch: gate at vdd, drain at ground
    closed = rated_vectors(time, **{"xvco.bank4_p": np.zeros_like(time), "band4": np.full_like(time, 1.89)})
    assert vco.device_stress(closed)["bank4_p"] == pytest.approx(1.89, rel=1e-6)


def test_stress_from_start_leaves_out_the_start():
    time = np.linspace(0, 20e-9, 4001)
    tail = np.where(time < 5e-9, 2.5, 0.6)
    found = vco.device_stress(rated_vectors(time, **{"xvco.tail": tail}), start=10e-9)
    assert found["tail_main"] == pytest.approx(0.6, rel=1e-6)
    assert vco.device_stress(rated_vectors(time, **{"xvco.tail": tail}))["tail_main"] == pytest.approx(2.5, rel=1e-6)


def test_stress_fails_without_a_rated_net():
    time = np.linspace(0, 10e-9, 11)
    vectors = rated_vectors(time)
    del vectors["v(xvco.aux_gate)"]
    with pytest.raises(ValueError):
        vco.device_stress(vectors)


def test_stress_fails_on_values_that_are_not_finite():
    time = np.linspace(0, 10e-9, 11)
    tail = np.full_like(time, 0.6)
    tail[3] = np.nan
    with pytest.raises(ValueError):
        vco.device_stress(rated_vectors(time, **{"xvco.tail": tail}))


def test_every_rated_net_is_saved_by_the_band_and_enable_decks(tmp_path):
    corner = bench_corner(tmp_path, "ff", 1.89, -40.0)
    for text in (vco.deck(corner, 3, PORTS), vco.enable_deck(corner)):
        saved = next(line for line in text.splitlines() if line.startswith(".save")).split()[1:]
        assert set(saved) == {f"v({net})" for net in vco.stress_nets()}


def test_enable_deck_raises_the_vco_enable_alone(tmp_path):
    text = vco.enable_deck(bench_corner(tmp_path, "ff", 1.89, -40.0))
    assert " vco_en ibn_vco ibn_amp vvar vdet vco_core" in text
    assert "xbias vdd 0 en " in text
    assert ".ic " not in text
    assert "vband0 band0 0 0" in text


def test_oscillator_gives_the_gate_bias_nodeset(tmp_path):
    lines = vco.oscillator(bench_corner(tmp_path, "tt", 1.8, 27.0), 5, "0.9")
    assert ".nodeset v(xvco.var_hi)=1.5 v(xvco.var_fb)=1.2 v(xvco.var_lo)=0.69 v(xvco.vb_gate)=0.85" in lines


def test_tuning_file_holds_every_band_and_level_in_rising_vctrl(tmp_path):
    table = np.array([[3.20e9, 3.26e9], [3.18e9, 3.24e9]])
    path = tmp_path / "tuning.csv"
    vco.write_tuning(path, table, {1: ((0.8, 0.9, 1.0), (3.205e9, 3.21e9, 3.215e9))})
    rows = np.genfromtxt(path, delimiter=",", names=True)
    assert rows.dtype.names == ("band", "vctrl_v", "frequency_hz")
    assert list(rows["band"]) == [0, 0, 1, 1, 1, 1, 1]
    assert list(rows["vctrl_v"]) == pytest.approx([0.4, 1.4, 0.4, 0.8, 0.9, 1.0, 1.4])
    assert rows["frequency_hz"] == pytest.approx([3.20e9, 3.26e9, 3.18e9, 3.205e9, 3.21e9, 3.215e9, 3.24e9])


def test_mean_gain_and_overlap_of_straight_bands():
    # 3.10 GHz at 0.4 V rising 60 MHz/V, and a second band 50 MHz higher
    levels = np.array(vco.LEVELS)
    table = np.array([3.10e9 + 60e6 * (levels - 0.4), 3.15e9 + 60e6 * (levels - 0.4)])
    gains, overlaps = vco.band_figures(table)
    assert gains == pytest.approx([60e6, 60e6])
    assert overlaps == pytest.approx([100 * 10 / 60])


def test_gain_sign_follows_the_tuning_slope():
    levels = np.array(vco.LEVELS)
    gains, _ = vco.band_figures([3.2e9 - 40e6 * (levels - 0.4)])
    assert gains == pytest.approx([-40e6])


def test_lock_band_is_the_one_centred_nearest_the_target_in_either_order():
    table = np.array([[3.24e9, 3.30e9], [3.17e9, 3.23e9], [3.15e9, 3.21e9]])
    assert vco.lock_band(table) == 1
    assert vco.lock_band(table[::-1]) == 1
    assert vco.lock_band(table, 3.16e9) == 2


def test_band_figures_need_every_level():
    with pytest.raises(ValueError):
        vco.band_figures(np.ones((2, len(vco.LEVELS) - 1)))


def test_band_top_runs_between_the_ends_of_the_bank():
    first, last = vco.TOP_HZ["tt"]
    assert vco.top_frequency("tt", 0) == pytest.approx(first)
    assert vco.top_frequency("tt", vco.BANDS - 1) == pytest.approx(last)
    # halfway along the bank the capacitance is the mean of the ends
    middle = vco.top_frequency("tt", (vco.BANDS - 1) / 2)
    assert middle ** -2 == pytest.approx((first ** -2 + last ** -2) / 2)
    assert last < middle < first


def test_time_step_is_50_steps_a_period_of_the_band_top_with_margin():
    assert vco.time_step("ss", 0) == pytest.approx(1 / (vco.STEP_MARGIN * vco.TOP_HZ["ss"][0]) / 50)
    assert vco.time_step("tt", vco.BANDS - 1) == pytest.approx(1 / (vco.STEP_MARGIN * vco.TOP_HZ["tt"][1]) / 50)
    assert vco.time_step("tt", 5) < vco.time_step("tt", 6)
    assert vco.time_step("ff", 0) < vco.time_step("tt", 0) < vco.time_step("ss", 0)


def test_unknown_corner_takes_the_fast_corner_step():
    assert vco.time_step("nocorner", 7) == vco.time_step("ff", 7)
    assert vco.time_step("ss_passives_low", 0) == vco.time_step("ff", 0)


def test_step_check_needs_50_steps_a_period():
    step = 1 / 3.2e9 / 50
    vco.check_step(step, 3.2e9, "band00")
    with pytest.raises(ValueError):
        vco.check_step(step, 3.3e9, "band00")
    with pytest.raises(ValueError):
        vco.check_step(step, float("nan"), "band00")


def test_swing_error_takes_the_larger_distance_from_the_set_point():
    assert vco_swing.swing_error(1.52, 1.72) == pytest.approx(7.5)
    assert vco_swing.swing_error(1.72, 1.52) == pytest.approx(7.5)
    assert vco_swing.swing_error(1.6, 1.6) == 0


def test_worst_band_in_either_order():
    assert vco_swing.worst_band({0: 2.0, 15: 5.5, 31: 3.0}) == 15
    assert vco_swing.worst_band({31: 3.0, 15: 5.5, 0: 2.0}) == 15
    assert vco_swing.worst_band({0: 9.0, 15: 1.0, 31: 8.9}) == 0


def test_worst_band_of_nothing_fails():
    with pytest.raises(ValueError):
        vco_swing.worst_band({})


def bench_corner(tmp_path, name, vdd, temp):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return vco.Corner(name, name, vdd, temp, header, netlist, tmp_path)


def test_swing_deck_runs_each_band_at_the_lock_point(tmp_path):
    corner = bench_corner(tmp_path, "tt", 1.8, 27.0)
    text = vco_swing.deck(corner, 31, PORTS, oscillator_presets.preset(corner, 31))
    assert "vband0 band0 0 1.8" in text and "vband4 band4 0 1.8" in text
    assert "vctrl vctrl 0 0.9" in text
    step, stop = transient(text)
    assert 0.99 * vco.time_step("tt", 31) <= step <= vco.time_step("tt", 31)
    assert stop == pytest.approx(vco_swing.STOP)
    assert "set num_threads=1" in text


def transient(text):
    """Maximum step and stop time of a deck's .tran line."""
    fields = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert fields[1] == fields[4]
    return float(fields[1]), float(fields[2])


def test_vco_deck_steps_at_the_band_own_top(tmp_path):
    text = vco.deck(bench_corner(tmp_path, "ss", 1.71, 125.0), 30, PORTS)
    step, stop = transient(text)
    assert 0.99 * vco.time_step("ss", 30) <= step <= vco.time_step("ss", 30)
    assert stop == pytest.approx(vco.STOP)
    assert "set num_threads=1" in text
    assert "xbias " not in text


def test_vco_deck_runs_the_low_end_then_the_high_end(tmp_path):
    text = vco.deck(bench_corner(tmp_path, "tt", 1.8, 27.0), 12, PORTS)
    assert "vctrl vctrl 0 0.4" in text
    control = text[text.index(".control"):].splitlines()
    runs = [index for index, line in enumerate(control) if line == "run"]
    assert len(runs) == 2
    assert control[runs[0] + 1].startswith("write tank_0v4.raw ")
    assert control[runs[1] - 1] == "alter vctrl dc=1.4"
    assert control[runs[1] + 1].startswith("write tank_1v4.raw ")


def test_enable_deck_may_take_the_measured_bias_outputs(tmp_path):
    text = vco.enable_deck(bench_corner(tmp_path, "tt", 1.8, 27.0), ports=PORTS)
    assert "xbias " not in text and "iref_ibn_vco ibn_vco_diode 0 2e-05" in text
    assert " vco_en ibn_vco ibn_amp vvar vdet vco_core" in text


def test_vco_deck_starts_from_the_band_presets_with_its_closed_plates_at_ground(tmp_path):
    text = vco.deck(bench_corner(tmp_path, "tt", 1.8, 27.0), 0b00011, PORTS)
    preset = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert "v(xvco.bank0_p)=0 " in preset and "v(xvco.bank1_n)=0 " in preset
    assert "v(xvco.bank4_p)=0.9" in preset
    assert "ikick tank_p tank_n pulse(0 0.01 " in text


def test_bias_outputs_feed_each_port_through_a_copy():
    lines = vco.bias_outputs({"ibn_vco": 20e-6, "ibn_amp": 1.8e-5}, 1.2, 1.0)
    assert "iref_ibn_vco ibn_vco_diode 0 2e-05" in lines
    assert any(line.startswith("xcopy_ibn_vco ibn_vco ibn_vco_diode vdd vdd ") and line.endswith("m=40") for line in lines)
    assert any(line.startswith("xcopy_ibn_amp ibn_amp ") and line.endswith("m=36") for line in lines)
    assert "vvar_source vvar_source 0 1.2" in lines and "rvar vvar_source vvar 1.2meg" in lines
    assert "vdet_source vdet_source 0 1" in lines


def test_ports_deck_senses_every_bias_output(tmp_path):
    text = vco.ports_deck(bench_corner(tmp_path, "tt", 1.8, 27.0))
    assert "xbias vdd 0 en bias_ibn_vco bias_ibn_amp bias_ibn_div1 ibn_div2 ibn_conv bias_ibn_buf ibp_cp vmid bias_vvar bias_vdet bias" in text
    for net in ("ibn_vco", "ibn_amp", "ibn_div1", "ibn_buf", "vvar", "vdet"):
        assert f"vsense_{net} bias_{net} {net} 0" in text
    assert ".ic " not in text and "ikick" not in text
    assert "v(vdet) v(vmid) > ports.txt" in text


def test_step_is_shortened_off_a_breakpoint_grid():
    # 19.8 ns is 2812.5 steps of 7.04 ps, which stopped a run at ss
    corners = [30e-9, 30.2e-9, 60e-9, 60.2e-9, 80e-9, 80.2e-9, 100e-9]
    step = vco.clear_step(7.04e-12, corners)
    assert 0.99 * 7.04e-12 < step < 7.04e-12
    multiples = 2 * np.diff([0.0] + corners) / step
    assert np.all(np.abs(multiples - np.round(multiples)) >= 0.05)


def test_step_clear_of_every_breakpoint_is_kept():
    corners = [30e-9, 30.2e-9, 60e-9]
    assert vco.clear_step(7.1e-12, corners) == 7.1e-12
    assert vco.clear_step(7.07e-12, []) == 7.07e-12


def enable_vectors(amplitude):
    time = np.linspace(0, vco.ENABLE_STOP, 300001)
    wave = amplitude(time) * np.sin(2 * np.pi * 3.3e9 * time)
    return {"time": time, "v(tank_p)": 1.89 + wave, "v(tank_n)": 1.89 - wave}


def test_a_settled_enable_run_gives_its_swing():
    assert vco.started(enable_vectors(lambda time: np.full_like(time, 0.4))) == pytest.approx(1.6, rel=1e-3)


def test_an_enable_run_still_growing_fails():
    with pytest.raises(ValueError):
        vco.started(enable_vectors(lambda time: 0.4 * np.clip((time - 500e-9) / 100e-9, 0, 1)))


def test_an_enable_run_that_never_started_fails():
    with pytest.raises(ValueError):
        vco.started(enable_vectors(lambda time: np.full_like(time, 0.01)))


def test_step_is_cut_not_rounded_up_to_six_digits():
    assert vco.clear_step(6.0320966e-12, []) == 6.03209e-12
    assert vco.clear_step(7.99999999e-12, []) <= 7.99999999e-12


def ends(centres):
    """A table of band ends, 0.4 and 1.4 V, 60 MHz either side of each band's centre."""
    return np.array([[centre - 60e6, centre + 60e6] for centre in centres])


def reader(locks, gain=60e6):
    """read(band) for bands whose lock vctrl is locks[band] and gain is gain, or gain[band] for a dict; records
    the bands read."""
    seen = []

    def read(band):
        seen.append(band)
        return f"reading{band}", locks[band], gain[band] if isinstance(gain, dict) else gain

    return read, seen


def test_searched_band_reads_the_neighbour_towards_vmid_and_keeps_the_nearer():
    # bands 18 MHz apart, 0.3 V at 60 MHz/V: band 24 locks 0.16 V below vmid, band 25 0.01 V above it
    table = ends([3.2e9 + 18e6 * (24 - band) for band in range(32)])
    read, seen = reader({24: 0.783, 25: 0.953})
    assert vco.searched_band(read, 24, 0.943, table) == (25, "reading25", 0.953, 60e6)
    assert seen == [24, 25]
    # the other way round: a candidate above vmid reads the faster band below it
    read, seen = reader({25: 1.10, 24: 0.95})
    assert vco.searched_band(read, 25, 0.90, table)[0] == 24 and seen == [25, 24]


def test_searched_band_keeps_a_candidate_near_vmid_without_another_read():
    table = ends([3.2e9 + 18e6 * (15 - band) for band in range(32)])
    read, seen = reader({15: 0.95})
    assert vco.searched_band(read, 15, 0.90, table)[0] == 15 and seen == [15]


def test_searched_band_keeps_the_candidate_when_it_is_nearer_than_its_neighbour():
    table = ends([3.2e9 + 18e6 * (15 - band) for band in range(32)])
    read, seen = reader({15: 1.08, 14: 0.70})
    assert vco.searched_band(read, 15, 0.90, table)[0] == 15 and seen == [15, 14]


def test_searched_band_keeps_the_band_whose_frequency_at_vmid_is_nearer_the_target():
    # band 21 locks 0.126 V below vmid at 89 MHz/V (11.2 MHz off at vmid), band 22 0.143 V above it at
    # 48 MHz/V (6.9 MHz off), so the search's count at vmid keeps band 22 though its lock point is farther
    table = ends([3.2e9 + 18e6 * (21 - band) for band in range(32)])
    read, seen = reader({21: 0.817, 22: 1.086}, {21: 89e6, 22: 48e6})
    assert vco.searched_band(read, 21, 0.943, table)[0] == 22 and seen == [21, 22]
    # from band 22 its 6.9 MHz is under half the 18 MHz step, so band 21 is not read
    read, seen = reader({22: 1.086, 21: 0.817}, {21: 89e6, 22: 48e6})
    assert vco.searched_band(read, 22, 0.943, table)[0] == 22 and seen == [22]
    # with the gains the other way round band 21 is the nearer at vmid
    read, _ = reader({21: 0.817, 22: 1.086}, {21: 48e6, 22: 89e6})
    assert vco.searched_band(read, 21, 0.943, table)[0] == 21


def test_searched_band_reads_no_band_past_the_bank():
    table = ends([3.2e9 + 18e6 * (31 - band) for band in range(32)])
    read, seen = reader({31: 0.5})
    assert vco.searched_band(read, 31, 0.90, table)[0] == 31 and seen == [31]


def test_bias_vmid_reads_the_ports_run(tmp_path):
    (tmp_path / "bias_ports").mkdir()
    path = tmp_path / "bias_ports" / "ports.txt"
    path.write_text("i(vsense_ibn_vco) = 2e-05\nv(vmid) = 9.43e-01\n")
    assert vco.bias_vmid(tmp_path) == pytest.approx(0.943)
    path.write_text("v(vmid) = 1.8\n")
    with pytest.raises(ValueError):
        vco.bias_vmid(tmp_path)
    path.write_text("i(vsense_ibn_vco) = 2e-05\n")
    with pytest.raises(ValueError):
        vco.bias_vmid(tmp_path)
