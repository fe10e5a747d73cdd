import numpy as np
import pytest

import lock_detect_probe
import pump
from simulate import SimulationError

PERIOD = 10e-9


def pulse_train(charge, width, at, stop=30e-9, points=30001, period=PERIOD):
    """A current of rectangular pulses carrying charge each, starting at at in every period."""
    time = np.linspace(0, stop, points)
    phase = np.mod(time - at, period)
    return time, np.where(phase < width, charge / width, 0.0)


def test_harmonic_of_a_sine_and_its_second_harmonic():
    time = np.linspace(0, 30e-9, 3001)
    values = 0.5 + 2e-3 * np.sin(2 * np.pi * time / PERIOD) + 1e-3 * np.cos(4 * np.pi * time / PERIOD)
    assert abs(pump.harmonic(time, values, 5e-9, PERIOD, 1)) == pytest.approx(2e-3, rel=1e-4)
    assert abs(pump.harmonic(time, values, 5e-9, PERIOD, 2)) == pytest.approx(1e-3, rel=1e-4)


def test_harmonic_of_a_constant_is_zero():
    time = np.linspace(0, 30e-9, 301)
    assert abs(pump.harmonic(time, np.full(time.size, 3.0), 0, PERIOD)) < 1e-12


def test_harmonic_of_a_short_charge_pulse():
    # a pulse of charge q once a period has a first harmonic of peak 2 q / T
    time, current = pulse_train(10e-15, 200e-12, 1e-9)
    assert abs(pump.harmonic(time, current, 0.5e-9, PERIOD)) == pytest.approx(2 * 10e-15 / PERIOD, rel=1e-2)


def test_harmonic_outside_the_run_fails():
    time = np.linspace(0, 15e-9, 151)
    with pytest.raises(ValueError):
        pump.harmonic(time, np.zeros_like(time), 10e-9, PERIOD)
    with pytest.raises(ValueError):
        pump.harmonic(time, np.zeros_like(time), 0, PERIOD, 0)


def test_charge_of_a_pulse_and_of_a_leak():
    time, current = pulse_train(-7e-15, 300e-12, 2e-9)
    assert pump.charge(time, current, 0.5e-9) == pytest.approx(-7e-15, rel=1e-3)
    assert pump.charge(time, current + 1e-9, 0.5e-9) == pytest.approx(-7e-15 + 1e-9 * PERIOD, rel=1e-3)


def test_charge_zero_of_a_known_line_in_both_orders():
    slope, zero = 200e-6, -12e-12
    offsets = np.array([3e-12, -27e-12])
    charges = slope * (offsets - zero)
    assert pump.charge_zero(offsets, charges) == pytest.approx((zero, slope), rel=1e-9)
    assert pump.charge_zero(offsets[::-1], charges[::-1]) == pytest.approx((zero, slope), rel=1e-9)


def test_charge_zero_interpolates_between_the_two_offsets():
    # 2 fC at 10 ps and -1 fC at -20 ps put the zero a third of the way from -20 ps
    assert pump.charge_zero([10e-12, -20e-12], [2e-15, -1e-15]) == pytest.approx((-10e-12, 1e-4), rel=1e-9)
    assert pump.charge_zero([-20e-12, 10e-12], [-1e-15, 2e-15]) == pytest.approx((-10e-12, 1e-4), rel=1e-9)


def test_charge_zero_of_offsets_that_do_not_straddle_it_fails():
    slope = 200e-6
    offsets = np.array([45e-12, 15e-12])
    with pytest.raises(ValueError, match="straddle"):
        pump.charge_zero(offsets, slope * (offsets + 2e-12))
    with pytest.raises(ValueError, match="straddle"):
        pump.charge_zero(offsets[::-1], slope * (offsets[::-1] - 50e-12))


def test_charge_zero_gives_the_zero_of_a_pair_that_misses_it():
    offsets = np.array([8.2e-12, -22.1e-12])
    with pytest.raises(pump.Unstraddled) as missed:
        pump.charge_zero(offsets, 114e-6 * (offsets + 22.6e-12))
    assert missed.value.zero == pytest.approx(-22.6e-12, rel=1e-9)
    with pytest.raises(pump.Unstraddled) as missed:
        pump.charge_zero(offsets[::-1], 114e-6 * (offsets[::-1] - 30e-12))
    assert missed.value.zero == pytest.approx(30e-12, rel=1e-9)


def test_charge_zero_meets_a_leak_target():
    slope = 200e-6
    offsets = np.array([-60e-12, 60e-12])
    found, _ = pump.charge_zero(offsets, slope * offsets, target=slope * 5e-12)
    assert found == pytest.approx(5e-12, rel=1e-9)


def test_charge_zero_rejects_swapped_up_and_down():
    with pytest.raises(ValueError, match="swapped"):
        pump.charge_zero([60e-12, -60e-12], [-1e-14, 1e-14])


def test_charge_zero_rejects_bad_input():
    with pytest.raises(ValueError):
        pump.charge_zero([60e-12], [1e-14])
    with pytest.raises(ValueError):
        pump.charge_zero([15e-12, -15e-12, 0.0], [1e-15, -1e-15, 0.0])
    with pytest.raises(ValueError):
        pump.charge_zero([15e-12, 15e-12], [1e-15, -1e-15])
    with pytest.raises(ValueError):
        pump.charge_zero([60e-12, -60e-12], [1e-14, np.nan])
    with pytest.raises(ValueError):
        pump.charge_zero([60e-12, -60e-12], [1e-14, -1e-14], target=np.inf)


def test_interpolate_complex_values():
    assert pump.interpolate([-1, 1], [1 + 2j, 3 - 2j], 0.5) == pytest.approx(2.5 - 1j)


def test_spur_of_a_known_ripple():
    # 70 MHz/V and 1 mV at 100 MHz give a sideband of 3.5e-4, or -69.1 dBc
    assert pump.spur_dbc(70e6, 1e-3) == pytest.approx(20 * np.log10(3.5e-4), abs=1e-9)
    assert pump.spur_dbc(70e6, 2e-3) - pump.spur_dbc(70e6, 1e-3) == pytest.approx(6.0206, abs=1e-3)


def test_spur_needs_positive_inputs():
    with pytest.raises(ValueError):
        pump.spur_dbc(-70e6, 1e-3)
    with pytest.raises(ValueError):
        pump.spur_dbc(70e6, 0.0)


def edge(time, at, rise=True, width=50e-12):
    level = np.clip((time - at) / width, 0, 1)
    return 1.8 * (level if rise else 1 - level)


def test_path_delays_of_known_edges():
    time = np.linspace(0, 10e-9, 100001)
    ref, fb = edge(time, 1e-9), edge(time, 1.1e-9)
    up = np.minimum(edge(time, 1.4e-9), edge(time, 1.9e-9, rise=False))
    dn = np.minimum(edge(time, 1.45e-9), edge(time, 1.9e-9, rise=False))
    up_delay, dn_delay, overlap = pump.path_delays(time, ref, fb, up, dn, 1.8, 0, 10e-9)
    assert (up_delay, dn_delay, overlap) == pytest.approx((400e-12, 350e-12, 450e-12), abs=1e-13)


def test_path_delays_without_a_dn_pulse_fail():
    time = np.linspace(0, 10e-9, 10001)
    ref = edge(time, 1e-9)
    with pytest.raises(ValueError):
        pump.path_delays(time, ref, ref, ref, np.zeros_like(time), 1.8, 0, 10e-9)


def test_worst_offset_in_either_order():
    assert pump.worst([-30e-12, 12e-12, 25e-12]) == pytest.approx(30e-12)
    assert pump.worst([25e-12, 12e-12, -30e-12]) == pytest.approx(30e-12)
    assert pump.worst([31e-12, -30e-12]) == pytest.approx(31e-12)


def test_report_reads_every_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: done\npump_up_a = 2.01e-04\npump_dn_a = 1.99e-04\n")
    assert pump.report(log, ("pump_up_a", "pump_dn_a")) == {"pump_up_a": 2.01e-4, "pump_dn_a": 1.99e-4}


def test_report_with_a_missing_or_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pump_up_a = 2.01e-04\npump_dn_a = nan\n")
    with pytest.raises(SimulationError):
        pump.report(log, ("pump_up_a", "pump_dn_a"))
    with pytest.raises(SimulationError):
        pump.report(log, ("pump_up_a", "pump_load_a"))


def test_threshold_of_a_clean_step():
    offsets = np.arange(200e-12, 1000e-12, 40e-12)
    slipped = offsets > 500e-12
    assert lock_detect_probe.threshold_from_sweep(offsets, slipped) == pytest.approx(500e-12)


def test_threshold_with_one_dithered_step():
    offsets = np.arange(200e-12, 1000e-12, 40e-12)
    slipped = offsets > 500e-12
    slipped[np.argmax(slipped) + 1] = False
    assert lock_detect_probe.threshold_from_sweep(offsets, slipped) == pytest.approx(540e-12)


def test_threshold_rejects_a_sweep_that_is_not_a_step():
    offsets = np.arange(200e-12, 1000e-12, 40e-12)
    with pytest.raises(ValueError):
        lock_detect_probe.threshold_from_sweep(offsets, np.ones(offsets.size, bool))
    with pytest.raises(ValueError):
        lock_detect_probe.threshold_from_sweep(offsets, np.zeros(offsets.size, bool))
    slipped = offsets > 400e-12
    slipped[-1] = False
    with pytest.raises(ValueError):
        lock_detect_probe.threshold_from_sweep(offsets, slipped)
    with pytest.raises(ValueError):
        lock_detect_probe.threshold_from_sweep(offsets[::-1], slipped[::-1])


def write_slip(path, levels, vdd=1.8, period=PERIOD):
    time = np.linspace(0, period * len(levels), 200 * len(levels) + 1)
    ref = vdd * (np.mod(time, period) >= period / 2)
    slip = np.repeat(np.asarray(levels, float), 200)
    slip = np.append(slip, slip[-1])
    np.savetxt(path, np.column_stack([time, ref, time, slip, time, np.zeros_like(time)]))


def test_samples_read_slip_after_each_rising_reference_edge(tmp_path):
    path = tmp_path / "slip.txt"
    write_slip(path, [0, 0, 1.8, 1.8])
    assert list(lock_detect_probe.samples(path, 1.8, 4, read_after=4.5e-9)) == [False, False, True, True]


def test_samples_reject_a_slip_between_levels(tmp_path):
    path = tmp_path / "slip.txt"
    write_slip(path, [0, 0.9, 1.8, 1.8])
    with pytest.raises(ValueError):
        lock_detect_probe.samples(path, 1.8, 4, read_after=4.5e-9)
    with pytest.raises(ValueError):
        lock_detect_probe.samples(path, 1.8, 6, read_after=4.5e-9)


def test_samples_past_the_end_of_the_run_fail(tmp_path):
    path = tmp_path / "slip.txt"
    write_slip(path, [0, 0, 1.8, 1.8])
    with pytest.raises(ValueError):
        lock_detect_probe.samples(path, 1.8, 4, read_after=6e-9)


def corner_for(tmp_path, name, vdd, process=None):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return pump.Corner(name, process or name, vdd, 27.0, header, netlist, tmp_path)


def test_pump_windows_start_after_the_start_transient():
    assert pump.cycle_start(0) >= 1e-9
    assert pump.cycle_start(1) - pump.cycle_start(0) == pytest.approx(pump.PERIOD)


def pwl_points(source):
    values = [float(value) for value in source.removeprefix("pwl(").removesuffix(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_shift_of_each_cycle_and_its_steps_while_fb_is_low():
    time, shift = pwl_points(pump.shift_source())
    assert np.all(np.diff(time) > 0)
    middles = [pump.FIRST_EDGE + index * pump.PERIOD for index in range(pump.CYCLES)]
    expected = [60e-12 - pump.FB_LEAD, -60e-12 - pump.FB_LEAD, 15e-12, -15e-12]
    assert np.interp(middles, time, shift) == pytest.approx(expected, abs=1e-16)
    for index in range(pump.CYCLES):
        low = (pump.FIRST_EDGE + (index - 0.5) * pump.PERIOD + 2 * pump.EDGE, pump.FIRST_EDGE + index * pump.PERIOD - 1e-9)
        steps = time[1:][np.diff(shift) != 0]
        steps = steps[(steps > middles[index] - pump.PERIOD) & (steps < middles[index])]
        assert all(low[0] < step < low[1] for step in steps)


def test_cycle_offset_at_the_pfd_inputs():
    time = np.linspace(0, 45e-9, 450001)
    ref = sum(edge(time, pump.FIRST_EDGE + index * pump.PERIOD) - edge(time, pump.FIRST_EDGE + (index + 0.5) * pump.PERIOD)
              for index in range(pump.CYCLES))
    lags = [150e-12, 30e-12, 12e-12, -18e-12]
    fb = sum(edge(time, pump.FIRST_EDGE + index * pump.PERIOD + lag) - edge(time, pump.FIRST_EDGE + (index + 0.5) * pump.PERIOD)
             for index, lag in enumerate(lags))
    found = [pump.cycle_offset(time, ref, fb, 1.8, index) for index in range(pump.CYCLES)]
    assert found == pytest.approx(lags, abs=1e-13)
    assert pump.cycle_offset(time, fb, ref, 1.8, 2) == pytest.approx(-12e-12, abs=1e-13)
    with pytest.raises(ValueError, match="rising edges"):
        pump.cycle_offset(time, ref, np.zeros_like(time), 1.8, 1)


def write_pump_run(folder, zero, slope, leak=0.0, swap=False):
    """A pump run's wrdata and log: ref and fb edges at the deck's offsets, and a charge in each cycle of
    slope times the offset from zero."""
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, pump.stop_time(), 41101)
    lags = [60e-12, -60e-12, zero + 15e-12, zero - 15e-12]
    ref = fb = up = dn = current = np.zeros_like(time)
    for index, lag in enumerate(lags):
        edge_at = pump.FIRST_EDGE + index * pump.PERIOD
        ref = ref + edge(time, edge_at) - edge(time, edge_at + pump.PERIOD / 2)
        fb = fb + edge(time, edge_at + lag) - edge(time, edge_at + pump.PERIOD / 2)
        up = up + edge(time, edge_at + 400e-12) - edge(time, edge_at + 900e-12)
        dn = dn + edge(time, edge_at + lag + 350e-12) - edge(time, edge_at + 900e-12)
        width = 200e-12
        pulse = (time >= edge_at + 1e-9) & (time < edge_at + 1e-9 + width)
        current = current + np.where(pulse, (-1 if swap else 1) * slope * (lag - zero) / width, 0.0)
    current = current + leak
    columns = [column for values in (ref, fb, up, dn, current) for column in (time, values)]
    np.savetxt(folder / "pump.txt", np.column_stack(columns))
    (folder / "run.log").write_text(f"pump_load_a = {leak:.6e}\npump_impedance_ohm = 700\n"
                                    "pump_up_a = 2.02e-04\npump_dn_a = 1.98e-04\n")


def test_offset_at_reads_the_zero_between_the_last_two_cycles(tmp_path):
    write_pump_run(tmp_path / "run", -7e-12, 180e-6)
    found = pump.offset_at(tmp_path / "run", 1.8)
    assert found["offset"] == pytest.approx(-7e-12, abs=0.05e-12)
    assert found["slope"] == pytest.approx(180e-6, rel=1e-2)
    assert found["skew"] == pytest.approx(50e-12, abs=0.1e-12)
    write_pump_run(tmp_path / "leaky", 20e-12, 180e-6, leak=1e-9)
    assert pump.offset_at(tmp_path / "leaky", 1.8)["offset"] == pytest.approx(20e-12, abs=0.05e-12)


def test_offset_at_with_swapped_pump_output_or_a_missing_value_fails(tmp_path):
    write_pump_run(tmp_path / "swapped", -7e-12, 180e-6, swap=True)
    with pytest.raises(ValueError, match="swapped"):
        pump.offset_at(tmp_path / "swapped", 1.8)
    write_pump_run(tmp_path / "short", -7e-12, 180e-6)
    (tmp_path / "short" / "run.log").write_text("pump_load_a = 0\npump_up_a = 2e-4\npump_dn_a = 2e-4\n")
    with pytest.raises(SimulationError):
        pump.offset_at(tmp_path / "short", 1.8)


def test_kit_cell_takes_one_subcircuit_whole(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt kit_inv A Y\nX0 Y A 0 0 n\n.ends\n\n.subckt kit_buf A X\nX0 a_1# A 0 0 n\nX1 X a_1# 0 0 n\n.ends\n")
    assert pump.kit_cell("kit_buf", path) == ".subckt kit_buf A X\nX0 a_1# A 0 0 n\nX1 X a_1# 0 0 n\n.ends"
    with pytest.raises(SimulationError, match="no subcircuit"):
        pump.kit_cell("kit_bu", path)
    with pytest.raises(SimulationError):
        pump.kit_cell("kit_buf", tmp_path / "missing.spice")


def test_nominal_corner_turns_the_kit_mismatch_switch_off(tmp_path):
    corner = corner_for(tmp_path, "ss", 1.71)
    corner.header.write_text("* ss sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n")
    nominal = pump.nominal_corner(corner)
    assert nominal.header.read_text() == "* ss sample 3\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=3\n"
    assert nominal.folder == tmp_path / "nominal" and nominal.netlist == corner.netlist
    assert corner.header.read_text().count("MC_MM_SWITCH=1") == 1
    for header in ("* ss\n.param MC_MM_SWITCH=0\n", "* ss\n.param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n"):
        corner.header.write_text(header)
        with pytest.raises(SimulationError, match="mismatch"):
            pump.nominal_corner(corner)


def test_the_first_sample_of_each_draw_runs_the_nominal_one():
    assert [pump.runs_nominal(seed) for seed in ("1", "2", "8", "10001", "10002", "")] == [True, False, False, True, False, False]
    for seed in ("x", "0", "-1"):
        with pytest.raises(SimulationError):
            pump.runs_nominal(seed)


DETECTOR = {"up": 3.1e-15, "dn": 2.9e-15, "vctrl": 12.5e-15}


def test_pump_deck_step_and_stop(tmp_path):
    text = pump.pump_deck(corner_for(tmp_path, "ss", 1.71), 0.4, detector=DETECTOR)
    step = [line for line in text.splitlines() if line.startswith(".tran")][0].split()
    assert float(step[4]) == pytest.approx(15e-12)
    assert float(step[2]) >= pump.cycle_start(pump.CYCLES)


def test_pump_deck_pauses_once_for_the_first_estimate(tmp_path):
    lines = pump.pump_deck(corner_for(tmp_path, "ss", 1.71), 0.9, detector=DETECTOR).splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[0] == f"stop when time > {pump.cycle_start(2):.6g}" and control[1].startswith("save ")
    assert not [line for line in lines if line.startswith(".save")]
    assert control.index("run") < control.index("alter vcentre dc = pump_estimate_s - offset0 - 4e-11")
    assert control.index("delete 1") + 1 == control.index("resume") < control.index("wrdata pump.txt v(ref) v(fb) v(up) v(dn) i(vpump)")


def test_pump_deck_centred_on_a_given_offset(tmp_path):
    lines = pump.pump_deck(corner_for(tmp_path, "ss", 1.71), 0.4, detector=DETECTOR, centre=-22.6e-12).splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    given = control.index("let pump_estimate_s = -2.26e-11")
    assert control.index(f"let pump_estimate_s = offset0 - (charge0 - i(vload)[0] * {pump.PERIOD:g}) / slope") < given
    assert given + 1 == control.index("alter vcentre dc = pump_estimate_s - offset0 - 4e-11")
    plain = pump.pump_deck(corner_for(tmp_path, "ss", 1.71), 0.4, detector=DETECTOR)
    assert "let pump_estimate_s = -" not in plain


def test_level_run_centres_a_level_that_missed_the_zero_once(tmp_path, monkeypatch):
    corner = corner_for(tmp_path, "ss", 1.71)
    (tmp_path / "detector_0v4").mkdir()
    monkeypatch.setattr(pump, "run_decks", lambda decks, folder, workers, outputs: {name: tmp_path / name for name in decks})
    monkeypatch.setattr(pump.loop, "detector_levels", lambda path: DETECTOR)
    decks = []

    def fake_settings(name, deck, settings, folder, outputs=()):
        decks.append((name, deck(settings[0])))
        return tmp_path / name, 0

    readings = iter([pump.Unstraddled("missed", -22.6e-12), {"offset": -22.6e-12}])

    def fake_offset(run, vdd):
        found = next(readings)
        if isinstance(found, Exception):
            raise found
        return found

    monkeypatch.setattr(pump, "run_settings", fake_settings)
    monkeypatch.setattr(pump, "offset_at", fake_offset)
    item, detector = pump.level_run(corner, 0.4)
    assert item == {"offset": -22.6e-12, "centred": 1} and detector == DETECTOR
    assert [name for name, _ in decks] == ["pump_0v4", "pump_0v4_centred"]
    assert "let pump_estimate_s = -2.26e-11" in decks[1][1] and "let pump_estimate_s = -" not in decks[0][1]

    readings = iter([pump.Unstraddled("missed", -22.6e-12), pump.Unstraddled("missed again", -50e-12)])
    with pytest.raises(pump.Unstraddled, match="missed again"):
        pump.level_run(corner, 0.4)


def test_pump_deck_drives_fb_through_the_divider_output_stage(tmp_path):
    text = pump.pump_deck(corner_for(tmp_path, "tt", 1.8), 0.9, detector=DETECTOR)
    assert "\nxfb_out div8 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2\n" in text
    assert "\n.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X\n" in text
    assert "\nrref ref_drive ref 50\n" in text and " fb 50" not in text
    assert "\nxload_up up 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\nxload_dn dn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n" in text


def test_solver_of_each_deck(tmp_path):
    corner = corner_for(tmp_path, "tt", 1.8)
    assert pump.GAIN_SOLVERS[0] == "rshunt=1e12 gminsteps=100"
    options = [line for line in pump.pump_deck(corner, 0.9, detector=DETECTOR).splitlines() if line.startswith(".option")]
    assert options == [".option method=trap"]


def test_pump_deck_settings_step_sources_then_gmin_in_fixed_steps(tmp_path):
    corner = corner_for(tmp_path, "ff", 1.89)
    assert pump.PUMP_SOLVERS[0] == ""
    assert ".option method=trap gminsteps=0\n" in pump.pump_deck(corner, 0.9, pump.PUMP_SOLVERS[1], DETECTOR)
    assert ".option method=trap gminsteps=100\n" in pump.pump_deck(corner, 0.9, pump.PUMP_SOLVERS[2], DETECTOR)


def test_pump_deck_holds_lock_detect_as_its_input_capacitances(tmp_path):
    text = pump.pump_deck(corner_for(tmp_path, "tt", 1.8), 0.9, detector=DETECTOR)
    assert " lock_detect\n" not in text and "xdetect" not in text
    assert "\ncdetect_up up 0 3.1e-15\ncdetect_dn dn 0 2.9e-15\ncdetect_vctrl vctrl 0 1.25e-14\n" in text
    with pytest.raises(ValueError, match="input capacitances"):
        pump.pump_deck(corner_for(tmp_path, "tt", 1.8), 0.9)


def test_detector_deck_drives_each_input_of_a_copy_at_the_level(tmp_path):
    text = pump.detector_deck(corner_for(tmp_path, "tt", 1.8), 1.4)
    assert "\nvpump_en pump_en 0 1.8\n" in text and "\nvdd vdd 0 1.8\n" in text
    assert "vdet_vctrl_vctrl det_vctrl_vctrl 0 dc 1.4 ac 1\n" in text
    assert "vdet_up_vctrl det_up_vctrl 0 dc 1.4\n" in text
    assert text.count(" lock_detect\n") == 3
    assert "\nac lin 1 1e+09 1e+09\n" in text and "> detector.txt" in text


GAIN_PORTS = ({"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}, 1.2, 1.0)


def fake_gain_runs(monkeypatch, lock_vctrl, slope=55e6, nodes=True):
    """Deck names of each round of gain runs, made up as a straight band that reaches 3.2 GHz at lock_vctrl,
    with a swing that is steady in every run."""
    rounds, texts = [], {}

    def fake_settings(decks, settings, folder, workers=4, outputs=()):
        assert settings == pump.GAIN_SOLVERS
        rounds.append(list(decks))
        texts.update(decks)
        return {name: folder / name for name in decks}, {name: 0 for name in decks}

    def fake_raw(path):
        lines = texts[path.parent.name].splitlines()
        level = float(next(line for line in lines if line.startswith("vctrl ")).split()[-1])
        stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
        time = np.arange(0, stop + 1e-12, 2e-12)
        difference = 0.8 * np.sin(2 * np.pi * (3.2e9 + slope * (level - lock_vctrl)) * time)
        vectors = {"time": time, "v(tank_p)": 1.8 + difference / 2, "v(tank_n)": 1.8 - difference / 2}
        if nodes:
            names = pump.settled_gain.oscillator_presets.NODES + pump.settled_gain.oscillator_presets.PLATES
            vectors |= {f"v(xvco.{name})": np.full_like(time, 0.5) for name in names}
        return vectors

    monkeypatch.setattr(pump.settled_gain.simulate, "run_decks_settings", fake_settings)
    monkeypatch.setattr(pump.settled_gain.measure, "read_raw", fake_raw)
    return rounds, texts


def test_band_gain_warms_up_once_at_the_lock_point_before_its_levels(tmp_path, monkeypatch):
    rounds, texts = fake_gain_runs(monkeypatch, 0.91)
    reading, vctrl, gain = pump.band_gain(corner_for(tmp_path, "tt", 1.8), 14, GAIN_PORTS)
    assert rounds == [["gain_warm_long"], ["gain_warm_0", "gain_warm_1", "gain_warm_2"]]
    assert "vctrl vctrl 0 0.9000\n" in texts["gain_warm_long"]
    # 0.55 MHz short at 0.9 V aims the levels 5 mV higher at the guessed 110 MHz/V
    assert reading.levels == pytest.approx((0.805, 0.905, 1.005), abs=2e-4)
    assert vctrl == pytest.approx(0.91, abs=2e-3) and gain == pytest.approx(55e6, rel=0.03)


def test_band_gain_aims_its_levels_from_the_warm_up_at_the_guessed_gain(tmp_path, monkeypatch):
    rounds, texts = fake_gain_runs(monkeypatch, 1.1, pump.WARM_GAIN)
    reading, vctrl, gain = pump.band_gain(corner_for(tmp_path, "tt", 1.8), 14, GAIN_PORTS)
    assert rounds == [["gain_warm_long"], ["gain_warm_0", "gain_warm_1", "gain_warm_2"]]
    assert reading.levels == pytest.approx((1.0, 1.1, 1.2), abs=2e-4)
    assert vctrl == pytest.approx(1.1, abs=2e-3) and gain == pytest.approx(pump.WARM_GAIN, rel=0.03)


def test_band_gain_aimed_short_adds_only_the_centred_set(tmp_path, monkeypatch):
    # at 55 MHz/V the guess of 110 aims at 0.975 V, 0.075 V short of the lock point
    rounds, texts = fake_gain_runs(monkeypatch, 1.05)
    _, vctrl, gain = pump.band_gain(corner_for(tmp_path, "tt", 1.8), 14, GAIN_PORTS)
    assert rounds == [["gain_warm_long"], ["gain_warm_0", "gain_warm_1", "gain_warm_2"], ["gain1_0", "gain1_1", "gain1_2"]]
    assert "vctrl vctrl 0 0.9750\n" in texts["gain_warm_1"]
    assert vctrl == pytest.approx(1.05, abs=2e-3) and gain == pytest.approx(55e6, rel=0.03)


def test_band_gain_with_a_warm_up_that_lacks_its_node_levels_fails(tmp_path, monkeypatch):
    fake_gain_runs(monkeypatch, 0.91, nodes=False)
    with pytest.raises(ValueError, match="no v\\(xvco.hold\\)"):
        pump.band_gain(corner_for(tmp_path, "tt", 1.8), 14, GAIN_PORTS)
