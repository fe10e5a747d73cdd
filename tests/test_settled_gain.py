import numpy as np
import pytest

import settled_gain

STEP = 2e-12


def run(frequency, amplitude=lambda time: np.full_like(time, 0.4), stop=None):
    """Tank difference of one run at a constant frequency."""
    time = np.arange(0, (settled_gain.stop_time() if stop is None else stop) + STEP / 2, STEP)
    return time, 2 * amplitude(time) * np.sin(2 * np.pi * frequency * time)


def runs(centre, curve, **options):
    """Runs of the three levels around centre, each at curve(vctrl)."""
    return [run(curve(level), **options) for level in settled_gain.levels(centre)]


def test_levels_lie_either_side_of_the_centre():
    assert settled_gain.levels(0.9) == pytest.approx((0.8, 0.9, 1.0))
    assert settled_gain.stop_time() == pytest.approx(35e-9)


def test_straight_band_gives_its_gain_and_lock_point():
    # 3.2 GHz at 0.93 V, rising 55 MHz/V
    reading = settled_gain.read(runs(0.9, lambda vctrl: 3.2e9 + 55e6 * (vctrl - 0.93)), 0.9)
    assert reading.frequencies == pytest.approx([3.2e9 - 55e6 * 0.13, 3.2e9 - 55e6 * 0.03, 3.2e9 + 55e6 * 0.07],
                                                rel=2e-5)
    assert reading.chord_gain() == pytest.approx(55e6, rel=0.02)
    vctrl, gain = reading.lock_point(3.2e9)
    assert vctrl == pytest.approx(0.93, abs=2e-3)
    assert gain == pytest.approx(55e6, rel=0.03)
    assert reading.drifts.max() < 1e-3
    assert reading.swings == pytest.approx([1.6] * 3, rel=1e-3)


def test_curved_band_gives_the_slope_at_the_lock_point_not_the_chord():
    # f = 3.2 GHz + 60 MHz/V (v - 0.95) - 100 MHz/V2 (v - 0.95)^2: 60 MHz/V at 0.95 V, chord 70 MHz/V
    reading = settled_gain.read(runs(0.9, lambda vctrl: 3.2e9 + 60e6 * (vctrl - 0.95) - 100e6 * (vctrl - 0.95) ** 2), 0.9)
    vctrl, gain = reading.lock_point(3.2e9)
    assert vctrl == pytest.approx(0.95, abs=2e-3)
    assert gain == pytest.approx(60e6, rel=0.05)
    assert reading.chord_gain() == pytest.approx(70e6, rel=0.05)


def test_falling_band_fails():
    with pytest.raises(ValueError, match="does not rise"):
        settled_gain.read(runs(0.9, lambda vctrl: 3.2e9 - 55e6 * (vctrl - 0.9)), 0.9).lock_point(3.2e9)


def test_levels_read_in_the_wrong_order_fail():
    found = runs(0.9, lambda vctrl: 3.2e9 + 55e6 * (vctrl - 0.9))
    with pytest.raises(ValueError, match="does not rise"):
        settled_gain.read(found[::-1], 0.9).lock_point(3.2e9)


def test_a_swing_still_moving_in_the_reading_window_fails():
    stop = settled_gain.stop_time()

    # the swing falls 3 % over the window that ends the run
    def amplitude(time):
        return 0.4 * (1 - 0.03 * np.clip((time - (stop - settled_gain.WINDOW)) / settled_gain.WINDOW, 0, 1))

    found = runs(0.9, lambda vctrl: 3.2e9)
    found[1] = run(3.2e9, amplitude)
    with pytest.raises(ValueError, match="not settled"):
        settled_gain.read(found, 0.9)


def test_swing_drift_known_answer():
    time = np.arange(0, 10e-9, STEP)
    swing = 0.4 * (1 - 0.015 * time / 10e-9)
    difference = 2 * swing * np.sin(2 * np.pi * 3.2e9 * time)
    # first third peaks near 0.8, last third near 0.8 (1 - 0.01)
    assert settled_gain.swing_drift(time, difference, 0.0, 10e-9) == pytest.approx(0.01, rel=0.1)


def test_a_run_that_ends_early_fails():
    found = runs(0.9, lambda vctrl: 3.2e9)
    found[2] = run(3.2e9, stop=0.9 * settled_gain.stop_time())
    with pytest.raises(ValueError, match="ends at"):
        settled_gain.read(found, 0.9)


def test_an_oscillator_that_stops_fails():
    found = runs(0.9, lambda vctrl: 3.2e9)
    found[0] = run(3.2e9, lambda time: np.where(time > 20e-9, 0.0, 0.4))
    with pytest.raises(ValueError):
        settled_gain.read(found, 0.9)


def test_a_missing_level_fails():
    with pytest.raises(ValueError, match="three levels"):
        settled_gain.read(runs(0.9, lambda vctrl: 3.2e9)[:2], 0.9)


def test_a_lock_point_outside_the_levels_is_read_again_around_its_estimate():
    # 3.2 GHz at 1.12 V, rising 50 MHz/V
    def curve(vctrl):
        return 3.2e9 + 50e6 * (vctrl - 1.12)

    centres = []

    def runner(centre):
        centres.append(centre)
        return centre, runs(centre, curve)

    reading, vctrl, gain = settled_gain.lock_gain(runner, 0.9, 3.2e9)
    assert centres[0] == pytest.approx(0.9)
    assert centres[1] == pytest.approx(1.12, abs=5e-3)
    assert len(centres) == 2
    assert vctrl == pytest.approx(1.12, abs=2e-3)
    assert gain == pytest.approx(50e6, rel=0.03)


def test_a_lock_point_out_of_reach_fails_after_its_one_added_run():
    centres = []

    def runner(centre):
        centres.append(centre)
        return centre, runs(centre, lambda vctrl: 3.0e9 + 50e6 * vctrl)

    with pytest.raises(ValueError, match="outside"):
        settled_gain.lock_gain(runner, 0.9, 3.2e9)
    assert len(centres) == settled_gain.RECENTRE_RUNS + 1


def test_figures_name_the_gain_its_vctrl_and_drift():
    reading = settled_gain.read(runs(0.9, lambda vctrl: 3.2e9 + 55e6 * (vctrl - 0.9)), 0.9)
    figures = settled_gain.figures("lock_", reading, 0.9, 55e6)
    assert figures["lock_gain_mhz_per_v"] == "55.00"
    assert figures["lock_vctrl_v"] == "0.9000"
    assert float(figures["lock_drift_pct"]) < 0.1


PORTS = ({"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}, 1.2, 1.0)


def gain_corner(tmp_path, name="tt", process="tt", vdd=1.8):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return settled_gain.vco.Corner(name, process, vdd, 27.0, header, netlist, tmp_path)


def test_deck_holds_its_level_from_the_presets(tmp_path):
    corner = gain_corner(tmp_path)
    text = settled_gain.deck(corner, 15, 0.8, PORTS)
    assert "vctrl vctrl 0 0.8000" in text
    assert "xbias " not in text and "iref_ibn_amp ibn_amp_diode 0 2e-05" in text
    preset = next(line for line in text.splitlines() if line.startswith(".ic "))
    levels = settled_gain.oscillator_presets.preset(corner, 15)
    assert f"v(xvco.hold)={levels['hold']:g}" in preset
    fields = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(fields[2]) == pytest.approx(settled_gain.stop_time())
    assert 0.99 * settled_gain.vco.time_step("tt", 15) <= float(fields[1]) == float(fields[4]) <= settled_gain.vco.time_step("tt", 15)


def test_measure_band_runs_each_level_with_the_solver_settings(tmp_path, monkeypatch):
    corner = gain_corner(tmp_path, "ff", "ff", 1.89)
    seen = {}

    def fake_settings(decks, settings, folder, workers=4, outputs=()):
        seen.update(decks=decks, texts={name: [simulate_options(text, setting) for setting in settings]
                                        for name, text in decks.items()}, outputs=outputs)
        return {name: folder / name for name in decks}, {name: 0 for name in decks}

    def simulate_options(text, options):
        return settled_gain.simulate.with_options(text, options)

    def fake_raw(path):
        level = float(next(line for line in seen["decks"][path.parent.name].splitlines()
                           if line.startswith("vctrl ")).split()[-1])
        time, difference = run(3.2e9 + 55e6 * (level - 0.91))
        return {"time": time, "v(tank_p)": 1.89 + difference / 2, "v(tank_n)": 1.89 - difference / 2}

    monkeypatch.setattr(settled_gain.simulate, "run_decks_settings", fake_settings)
    monkeypatch.setattr(settled_gain.measure, "read_raw", fake_raw)
    reading, vctrl, gain = settled_gain.measure_band(corner, 24, 0.9, PORTS, 3.2e9, tmp_path, "gain",
                                                     ("rshunt=1e12 gminsteps=100", ""))
    assert list(seen["decks"]) == ["gain_0", "gain_1", "gain_2"] and seen["outputs"] == ("gain.raw",)
    assert ".option rshunt=1e12 gminsteps=100\n" in seen["texts"]["gain_0"][0]
    assert ".option rshunt" not in seen["texts"]["gain_0"][1]
    assert vctrl == pytest.approx(0.91, abs=2e-3) and gain == pytest.approx(55e6, rel=0.03)


def test_a_lock_point_off_centre_is_read_again_centred_on_it():
    # a gain that rises with vctrl, 3.2 GHz at 0.90 V: levels centred at 0.943 V put it 0.043 V off centre
    def curve(vctrl):
        return 3.2e9 + 52e6 * (vctrl - 0.9) + 70e6 * (vctrl - 0.9) ** 2

    centres = []

    def runner(centre):
        centres.append(centre)
        return centre, runs(centre, curve)

    reading, vctrl, gain = settled_gain.lock_gain(runner, 0.943, 3.2e9)
    assert centres[0] == pytest.approx(0.943)
    assert len(centres) == 2 and centres[1] == pytest.approx(0.9, abs=2e-3)
    assert vctrl == pytest.approx(0.9, abs=1e-3)
    assert gain == pytest.approx(52e6, rel=0.02)


def test_a_lock_point_near_centre_is_not_read_again():
    centres = []

    def runner(centre):
        centres.append(centre)
        return centre, runs(centre, lambda vctrl: 3.2e9 + 52e6 * (vctrl - 0.91))

    settled_gain.lock_gain(runner, 0.9, 3.2e9)
    assert centres == [0.9]


def test_a_lock_point_near_the_lowest_level_is_read_with_levels_at_the_end():
    centres = []

    def runner(centre):
        centres.append(centre)
        return centre, runs(centre, lambda vctrl: 3.2e9 + 52e6 * (vctrl - 0.45))

    _, vctrl, _ = settled_gain.lock_gain(runner, 0.6, 3.2e9)
    assert centres == [0.6, pytest.approx(settled_gain.LOWEST + settled_gain.SPAN)]
    assert vctrl == pytest.approx(0.45, abs=2e-3)


def test_a_lock_point_that_never_comes_to_the_centre_fails_at_the_count():
    centres = []

    def runner(centre):
        centres.append(centre)
        # each reading puts the lock point 0.05 V above whatever centre was read
        return centre, runs(centre, lambda vctrl: 3.2e9 + 52e6 * (vctrl - centre - 0.05))

    with pytest.raises(ValueError, match="from the centre"):
        settled_gain.lock_gain(runner, 0.9, 3.2e9)
    assert len(centres) == settled_gain.RECENTRE_RUNS + 1


def ringing(time):
    """A swing that falls 3 % over the window that ends at DWELL and is steady from then on."""
    end = settled_gain.DWELL
    share = np.clip((time - (end - settled_gain.WINDOW)) / settled_gain.WINDOW, 0, 1)
    return 0.4 * (1 - 0.03 * share)


def steady(time):
    return np.full_like(time, 0.4)


# the hold level at which a fake long run's preset nodes end
WARM_HOLD = 1.234


def fake_band(tmp_path, monkeypatch, amplitude_of, frequency_of):
    """measure_band on runs made up from each deck; returns the deck names run in turn and the decks' texts.
    amplitude_of and frequency_of take the deck's name, or its name and whether it starts from the presets
    (not from a long run's end); frequency_of takes the deck's vctrl level first."""
    rounds = []

    def fake_settings(decks, settings, folder, workers=4, outputs=()):
        rounds.append(list(decks))
        texts.update(decks)
        return {name: folder / name for name in decks}, {name: 0 for name in decks}

    def call(function, *arguments):
        return function(*arguments[:function.__code__.co_argcount])

    def fake_raw(path):
        name = path.parent.name
        text = texts[name]
        level = float(next(line for line in text.splitlines() if line.startswith("vctrl ")).split()[-1])
        stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
        preset = hold_start(text) != pytest.approx(WARM_HOLD)
        time, difference = run(call(frequency_of, level, name, preset), call(amplitude_of, name, preset), stop=stop)
        vectors = {"time": time, "v(tank_p)": 1.8 + difference / 2, "v(tank_n)": 1.8 - difference / 2}
        if "_long" in name:
            # a long run's preset nodes end at their own level, WARM_HOLD on hold
            nodes = settled_gain.oscillator_presets.NODES + settled_gain.oscillator_presets.PLATES
            vectors |= {f"v(xvco.{node})": np.full_like(time, WARM_HOLD if node == "hold" else 0.5) for node in nodes}
        return vectors

    texts = {}
    monkeypatch.setattr(settled_gain.simulate, "run_decks_settings", fake_settings)
    monkeypatch.setattr(settled_gain.measure, "read_raw", fake_raw)
    return rounds, texts


def hold_start(text):
    preset = next(line for line in text.splitlines() if line.startswith(".ic "))
    return float(preset.split("v(xvco.hold)=")[1].split()[0])


FIRST = ["gain_0", "gain_1", "gain_2"]
WARM_SET = ["gain_warm_0", "gain_warm_1", "gain_warm_2"]


def test_a_set_with_a_level_unsettled_at_the_dwell_is_warmed_up_and_run_again_from_there(tmp_path, monkeypatch):
    # the middle level rings in its first run; a warm-up at the centre settles, and the set run again from
    # its end levels is steady at the dwell
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name: ringing if name == "gain_1" else steady,
                              lambda level: 3.2e9 + 55e6 * (level - 0.9))
    corner = gain_corner(tmp_path)
    reading, vctrl, gain = settled_gain.measure_band(corner, 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert rounds == [FIRST, ["gain_warm_long"], WARM_SET]
    assert level_of(texts["gain_warm_long"]) == pytest.approx(0.9)
    assert all(hold_start(texts[name]) == pytest.approx(WARM_HOLD) for name in WARM_SET)
    assert [stop_of(texts[name]) for name in WARM_SET] == pytest.approx([settled_gain.DWELL] * 3)
    assert reading.drifts.max() < 1e-3
    assert vctrl == pytest.approx(0.9, abs=2e-3) and gain == pytest.approx(55e6, rel=0.03)


def test_a_level_still_unsettled_in_its_longest_run_fails(tmp_path, monkeypatch):
    def falling(time):
        # 3 % over every 10 ns window, to the end of any run
        return 0.4 * (1 - 0.003 * time / 1e-9)

    rounds, _ = fake_band(tmp_path, monkeypatch,
                          lambda name: falling if name in ("gain_2", "gain_warm_2") or name.startswith("gain_warm_2_")
                          else steady, lambda level: 3.2e9 + 55e6 * (level - 0.9))
    with pytest.raises(ValueError, match="ends at 195 ns"):
        settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert rounds == [FIRST, ["gain_warm_long"], WARM_SET, [name + "_long" for name in WARM_SET],
                      [name + "_long2" for name in WARM_SET]]


def test_a_warm_up_still_moving_at_the_last_length_fails(tmp_path, monkeypatch):
    rounds, _ = fake_band(tmp_path, monkeypatch,
                          lambda name: (lambda time: 0.4 * (1 - 0.003 * time / 1e-9)) if "warm" in name else ringing,
                          lambda level: 3.2e9 + 55e6 * (level - 0.9))
    with pytest.raises(ValueError, match="warm-up at 0.900 V.*ends at 195 ns"):
        settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert rounds == [FIRST, ["gain_warm_long"], ["gain_warm_long2"]]


def level_of(text):
    return float(next(line for line in text.splitlines() if line.startswith("vctrl ")).split()[-1])


def stop_of(text):
    return float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])


def test_an_unsettled_set_off_the_lock_point_is_warmed_up_at_the_point_it_shows(tmp_path, monkeypatch):
    # every level rings in the first set, whose lock point at 0.95 V is 0.05 V off its centre
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name, preset: ringing if preset else steady,
                              lambda level: 3.2e9 + 55e6 * (level - 0.95))
    corner = gain_corner(tmp_path)
    _, vctrl, _ = settled_gain.measure_band(corner, 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert rounds == [FIRST, ["gain_warm_long"], WARM_SET]
    assert [level_of(texts[name]) for name in FIRST] == pytest.approx([0.8, 0.9, 1.0])
    assert level_of(texts["gain_warm_long"]) == pytest.approx(0.95, abs=2e-3)
    assert [level_of(texts[name]) for name in WARM_SET] == pytest.approx([0.85, 0.95, 1.05], abs=2e-3)
    assert vctrl == pytest.approx(0.95, abs=2e-3)


def test_a_set_near_the_lock_point_is_warmed_up_at_its_own_centre(tmp_path, monkeypatch):
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name, preset: ringing if preset else steady,
                              lambda level: 3.2e9 + 55e6 * (level - 0.91))
    settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert level_of(texts["gain_warm_long"]) == pytest.approx(0.9)
    assert [level_of(texts[name]) for name in WARM_SET] == pytest.approx([0.8, 0.9, 1.0])


def test_sets_after_a_warm_up_start_from_where_it_ended(tmp_path, monkeypatch):
    # runs from the presets ring and read 5.5 MHz low, as at the trough of a ring, so the first set points
    # to 1.0 V; runs from a long run's end are steady and put the lock point at 0.9 V, so one more set is
    # read around it, from the warm-up's end levels and at the dwell
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name, preset: ringing if preset else steady,
                              lambda level, name, preset: 3.2e9 + 55e6 * (level - 0.9) - (5.5e6 if preset else 0))
    corner = gain_corner(tmp_path)
    _, vctrl, _ = settled_gain.measure_band(corner, 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert rounds == [FIRST, ["gain_warm_long"], WARM_SET, ["gain1_0", "gain1_1", "gain1_2"]]
    table = settled_gain.oscillator_presets.preset(corner, 15)["hold"]
    assert hold_start(texts["gain_1"]) == pytest.approx(table, abs=1e-4)
    assert hold_start(texts["gain_warm_long"]) == pytest.approx(table, abs=1e-4)
    assert level_of(texts["gain_warm_long"]) == pytest.approx(1.0, abs=2e-3)
    assert all(hold_start(texts[f"gain1_{index}"]) == pytest.approx(WARM_HOLD) for index in range(3))
    assert vctrl == pytest.approx(0.9, abs=2e-3)


def test_the_longer_runs_are_eight_and_sixteen_windows_longer():
    assert [settled_gain.stop_time(length) for length in range(3)] == pytest.approx(
        [settled_gain.DWELL, settled_gain.DWELL + 8 * settled_gain.WINDOW, settled_gain.DWELL + 16 * settled_gain.WINDOW])
    assert len(settled_gain.LENGTHS) == 3


def test_a_warm_up_still_ringing_at_the_second_length_runs_to_the_third(tmp_path, monkeypatch):
    def ringing_past_115_ns(time):
        # a swing that climbs 6 % over every 20 ns, falling back at each multiple of 20 ns, until 150 ns
        return 0.4 * (1 + 0.06 * (time % 20e-9) / 20e-9 * (time < 150e-9))

    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name, preset: ringing_past_115_ns if preset else steady,
                              lambda level: 3.2e9 + 55e6 * (level - 0.9))
    reading, vctrl, gain = settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert rounds == [FIRST, ["gain_warm_long"], ["gain_warm_long2"], WARM_SET]
    assert all(hold_start(texts[name]) == pytest.approx(WARM_HOLD) for name in WARM_SET)
    assert reading.drifts.max() < 1e-3 and gain == pytest.approx(55e6, rel=0.03)


def test_a_warm_set_still_ringing_at_the_dwell_is_read_at_the_next_length(tmp_path, monkeypatch):
    # every run rings until the dwell, so the set from the warm-up's end is read at 115 ns
    rounds, _ = fake_band(tmp_path, monkeypatch, lambda name: ringing, lambda level: 3.2e9 + 55e6 * (level - 0.9))
    reading, vctrl, gain = settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path)
    assert rounds == [FIRST, ["gain_warm_long"], WARM_SET, [name + "_long" for name in WARM_SET]]
    assert reading.drifts.max() < 1e-3 and gain == pytest.approx(55e6, rel=0.03)


def test_a_warm_start_runs_one_warm_up_at_the_centre_and_the_set_aimed_from_its_end(tmp_path, monkeypatch):
    # runs from the presets ring until the dwell, as a mismatch sample's do
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name, preset: ringing if preset else steady,
                              lambda level: 3.2e9 + 55e6 * (level - 0.91))
    corner = gain_corner(tmp_path)
    reading, vctrl, gain = settled_gain.measure_band(corner, 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=55e6)
    assert rounds == [["gain_warm_long"], WARM_SET]
    assert level_of(texts["gain_warm_long"]) == pytest.approx(0.9)
    assert stop_of(texts["gain_warm_long"]) == pytest.approx(settled_gain.stop_time(1))
    assert hold_start(texts["gain_warm_long"]) == pytest.approx(settled_gain.oscillator_presets.preset(corner, 15)["hold"],
                                                               abs=1e-4)
    assert [level_of(texts[name]) for name in WARM_SET] == pytest.approx([0.81, 0.91, 1.01], abs=2e-4)
    assert all(hold_start(texts[name]) == pytest.approx(WARM_HOLD) for name in WARM_SET)
    assert [stop_of(texts[name]) for name in WARM_SET] == pytest.approx([settled_gain.DWELL] * 3)
    assert vctrl == pytest.approx(0.91, abs=2e-3) and gain == pytest.approx(55e6, rel=0.03)


def test_a_warm_start_centres_the_first_set_where_the_warm_up_points(tmp_path, monkeypatch):
    # 3.2 GHz at 0.95 V: the warm-up at 0.9 V reads 2.75 MHz short, 0.05 V at the guessed 55 MHz/V
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name, preset: ringing if preset else steady,
                              lambda level: 3.2e9 + 55e6 * (level - 0.95))
    _, vctrl, gain = settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=55e6)
    assert rounds == [["gain_warm_long"], WARM_SET]
    assert level_of(texts["gain_warm_long"]) == pytest.approx(0.9)
    assert [level_of(texts[name]) for name in WARM_SET] == pytest.approx([0.85, 0.95, 1.05], abs=2e-4)
    assert all(hold_start(texts[name]) == pytest.approx(WARM_HOLD) for name in WARM_SET)
    assert vctrl == pytest.approx(0.95, abs=2e-3) and gain == pytest.approx(55e6, rel=0.03)


def test_a_warm_start_aimed_short_reads_one_set_centred_on_the_lock_point_from_the_warm_up(tmp_path, monkeypatch):
    # a guess of twice the band's gain aims the first set at 0.925 V, 0.025 V short of the lock point
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name, preset: ringing if preset else steady,
                              lambda level: 3.2e9 + 55e6 * (level - 0.95))
    _, vctrl, gain = settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=110e6)
    recentred = ["gain1_0", "gain1_1", "gain1_2"]
    assert rounds == [["gain_warm_long"], WARM_SET, recentred]
    assert level_of(texts["gain_warm_1"]) == pytest.approx(0.925, abs=2e-4)
    assert [level_of(texts[name]) for name in recentred] == pytest.approx([0.85, 0.95, 1.05], abs=2e-3)
    assert all(hold_start(texts[name]) == pytest.approx(WARM_HOLD) for name in recentred)
    assert vctrl == pytest.approx(0.95, abs=2e-3) and gain == pytest.approx(55e6, rel=0.03)


def test_a_warm_start_is_never_aimed_past_the_highest_centre(tmp_path, monkeypatch):
    rounds, texts = fake_band(tmp_path, monkeypatch, lambda name: steady, lambda level: 3.2e9 + 55e6 * (level - 1.5))
    with pytest.raises(ValueError, match="outside"):
        settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=55e6)
    assert level_of(texts["gain_warm_1"]) == pytest.approx(settled_gain.HIGHEST - settled_gain.SPAN)


@pytest.mark.parametrize("guess", [0.0, -55e6, float("nan")])
def test_a_warm_start_without_a_positive_gain_guess_fails(tmp_path, monkeypatch, guess):
    rounds, _ = fake_band(tmp_path, monkeypatch, lambda name: steady, lambda level: 3.2e9)
    with pytest.raises(ValueError, match="not a positive gain"):
        settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=guess)
    assert rounds == []


def test_a_warm_start_whose_warm_up_never_settles_fails(tmp_path, monkeypatch):
    rounds, _ = fake_band(tmp_path, monkeypatch, lambda name: lambda time: 0.4 * (1 - 0.003 * time / 1e-9),
                          lambda level: 3.2e9 + 55e6 * (level - 0.9))
    with pytest.raises(ValueError, match="warm-up at 0.900 V.*ends at 195 ns"):
        settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=55e6)
    assert rounds == [["gain_warm_long"], ["gain_warm_long2"]]


def test_a_warm_start_with_a_garbled_warm_up_fails(tmp_path, monkeypatch):
    def garbled(decks, settings, folder, workers=4, outputs=()):
        for name in decks:
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / "gain.raw").write_bytes(b"Title: gain\nNo. Variables: 3\n")
        return {name: folder / name for name in decks}, {name: 0 for name in decks}

    monkeypatch.setattr(settled_gain.simulate, "run_decks_settings", garbled)
    with pytest.raises(ValueError, match="no values section"):
        settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=55e6)


def test_a_warm_up_without_its_preset_nodes_fails(tmp_path, monkeypatch):
    def without_nodes(path):
        time, difference = run(3.2e9, stop=settled_gain.stop_time(1))
        return {"time": time, "v(tank_p)": 1.8 + difference / 2, "v(tank_n)": 1.8 - difference / 2}

    fake_band(tmp_path, monkeypatch, lambda name: steady, lambda level: 3.2e9)
    monkeypatch.setattr(settled_gain.measure, "read_raw", without_nodes)
    with pytest.raises(ValueError, match="no v\\(xvco.hold\\)"):
        settled_gain.measure_band(gain_corner(tmp_path), 15, 0.9, PORTS, 3.2e9, tmp_path, warm_gain=55e6)
