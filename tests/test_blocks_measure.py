import math
import struct

import numpy as np
import pytest

import blocks_measure as bm
import measure


def bank(bands, intercept=9.0e-20, slope=6.0e-22):
    return (intercept + slope * np.asarray(bands, float)) ** -0.5


def test_bank_fit_recovers_the_line():
    intercept, slope, misfit = bm.bank_fit([0, 10, 21, 31], bank([0, 10, 21, 31]))
    assert intercept == pytest.approx(9.0e-20, rel=1e-9, abs=0)
    assert slope == pytest.approx(6.0e-22, rel=1e-9, abs=0)
    assert misfit < 1e-9


def test_bank_fit_reports_a_band_off_the_line():
    frequencies = bank([0, 10, 21, 31])
    frequencies[1] *= 1.01
    assert bm.bank_fit([0, 10, 21, 31], frequencies)[2] > 0.004


def test_bank_fit_fails_on_one_band_or_a_rising_bank():
    with pytest.raises(ValueError):
        bm.bank_fit([5, 5], [3.2e9, 3.2e9])
    with pytest.raises(ValueError):
        bm.bank_fit([0, 31], [3.0e9, 3.5e9])
    with pytest.raises(ValueError):
        bm.bank_fit([0, 31], [3.5e9, float("nan")])


def test_tuning_grid_keeps_the_lock_band_and_moves_the_others_alike():
    intercept, slope = 9.0e-20, 6.0e-22
    shift = np.array([4e-22, 0.0, -4e-22])
    lock = (intercept + slope * 13 + shift) ** -0.5
    grid = bm.tuning_grid(intercept, slope, 32, 13, lock)
    assert grid.shape == (32, 3)
    assert grid[13] == pytest.approx(lock, rel=1e-12, abs=0)
    assert grid[2] == pytest.approx((intercept + slope * 2 + shift) ** -0.5, rel=1e-12, abs=0)
    assert np.all(np.diff(grid[:, 1]) < 0)


def test_lock_point_of_a_parabola():
    levels = np.array([0.65, 0.9, 1.15])
    frequencies = 3.15e9 + 80e6 * (levels - 0.6) + 20e6 * (levels - 0.6) ** 2
    vctrl, gain = bm.lock_point(levels, frequencies, 3.2e9)
    expected = 0.6 + (-80e6 + math.sqrt(80e6 ** 2 + 4 * 20e6 * 50e6)) / (2 * 20e6)
    assert vctrl == pytest.approx(expected, abs=1e-9)
    assert gain == pytest.approx(80e6 + 40e6 * (expected - 0.6), rel=1e-9, abs=0)


def test_lock_point_fails_when_out_of_reach_or_falling():
    levels = np.array([0.65, 0.9, 1.15])
    with pytest.raises(ValueError):
        bm.lock_point(levels, 3.0e9 + 70e6 * levels, 3.2e9)
    with pytest.raises(ValueError):
        bm.lock_point(levels, 3.3e9 - 70e6 * levels, 3.2e9)
    with pytest.raises(ValueError):
        bm.lock_point(levels[:2], [3.19e9, 3.21e9], 3.2e9)


def isf(phase):
    return 0.1 + np.cos(phase) + 0.3 * np.sin(2 * phase)


def kicked_sine(kicks, share, frequency=3.2e9, stop=None, step=1e-12, drift=2e-4):
    """A sine whose phase jumps by isf(x) * share at each kick, x being the phase at the kick, with slow drift."""
    stop = stop if stop is not None else kicks[-1] + 5e-9
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * (time + drift * time ** 2 / (2 * stop))
    jumps = np.zeros_like(time)
    struck = []
    for kick in kicks:
        before = np.interp(kick, time, phase + jumps)
        jump = isf(np.mod(before, 2 * np.pi)) * share
        struck.append(np.mod(before, 2 * np.pi))
        jumps[time >= kick] += jump
    return time, np.sin(phase + jumps), np.array(struck)


def test_impulse_sensitivity_of_a_known_function():
    period = 1 / 3.2e9
    kicks = np.array([20e-9 + index * 12 * period + (index * 7 % 20) / 20 * period for index in range(20)])
    time, wave, struck = kicked_sine(kicks, share=0.02)
    phases, shifts, found_period = bm.kick_shifts(time, wave, kicks)
    assert found_period == pytest.approx(period, rel=1e-3, abs=0)
    assert phases == pytest.approx(struck, abs=0.02)
    gamma = bm.impulse_sensitivity(shifts, found_period, charge_c=2e-14, q_max_c=1e-12)
    assert gamma == pytest.approx(isf(struck), abs=0.02)
    dc, rms = bm.isf_figures(bm.fourier_fit(phases, gamma, 3))
    assert dc == pytest.approx(0.1, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.5 + 0.045), rel=0.02, abs=0)


def test_kicks_too_close_to_fit_fail():
    period = 1 / 3.2e9
    kicks = np.array([20e-9, 20e-9 + 3 * period])
    time, wave, _ = kicked_sine(kicks, share=0.02)
    with pytest.raises(ValueError):
        bm.kick_shifts(time, wave, kicks)


def test_fourier_fit_fails_on_half_a_cycle():
    phases = np.linspace(0, np.pi, 20)
    with pytest.raises(ValueError):
        bm.fourier_fit(phases, np.cos(phases), 3)


def test_fourier_value_reproduces_the_fit():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    coefficients = bm.fourier_fit(phases, isf(phases), 3)
    assert bm.fourier_value(coefficients, [0.3, 2.0]) == pytest.approx(isf(np.array([0.3, 2.0])), abs=1e-12)


def test_phase_noise_of_a_white_source():
    points = 16
    phases = 2 * np.pi * np.arange(points) / points
    level = bm.oscillator_phase_noise([1e6], np.cos(phases), np.full((1, points), 1e-22),
                                      np.zeros((1, points, 1)), np.ones((1, points)), 1e-12)
    assert level[0, 0] == pytest.approx(0.5 * 1e-22 / (2 * 1e-24 * (2 * np.pi * 1e6) ** 2), rel=1e-9, abs=0)


def test_flicker_folds_with_the_sign_of_its_path():
    points = 64
    phases = 2 * np.pi * (np.arange(points) + 0.5) / points
    gamma = np.cos(phases)
    flicker = np.full((1, points, 1), 1e-20)
    steady = bm.oscillator_phase_noise([1e4], gamma, np.zeros((1, points)), flicker, np.ones((1, points)), 1e-12)
    flipped = bm.oscillator_phase_noise([1e4], gamma, np.zeros((1, points)), flicker,
                                        np.sign(gamma)[None, :], 1e-12)
    scale = 2 * 1e-24 * (2 * np.pi * 1e4) ** 2
    assert steady[0, 0] * scale == pytest.approx(0.0, abs=1e-30)
    assert flipped[0, 0] * scale == pytest.approx((2 / np.pi) ** 2 * 1e-20, rel=1e-2, abs=0)


def test_phase_noise_fails_on_mismatched_shapes():
    with pytest.raises(ValueError):
        bm.oscillator_phase_noise([1e6], np.ones(8), np.ones((2, 8)), np.ones((2, 7, 1)), np.ones((2, 8)), 1e-12)


def test_tank_loss_of_a_series_coil():
    frequency = np.linspace(1e8, 5e9, 200)
    impedance = 3.66 + 2j * np.pi * frequency * 2e-9
    inductance, conductance = bm.tank_loss(frequency, impedance, 3.2e9)
    assert inductance == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert conductance == pytest.approx(3.66 / (3.66 ** 2 + (2 * np.pi * 3.2e9 * 2e-9) ** 2), rel=1e-3, abs=0)


def filter_impedance(frequency, r2, c1, c2):
    s = 2j * np.pi * frequency
    return 1 / (s * c2 + s * c1 / (1 + s * r2 * c1))


def test_filter_values_of_a_known_filter():
    frequency = np.logspace(3, 8, 26)
    found = bm.filter_values(frequency, filter_impedance(frequency, 20e3, 28e-12, 1e-12))
    assert found == pytest.approx((20e3, 28e-12, 1e-12), rel=1e-4, abs=0)


def test_filter_values_tell_c1_from_c2():
    frequency = np.logspace(3, 8, 26)
    found = bm.filter_values(frequency, filter_impedance(frequency, 10e3, 2e-12, 30e-12))
    assert found == pytest.approx((10e3, 2e-12, 30e-12), rel=1e-3, abs=0)


def test_filter_values_fail_on_a_plain_capacitor():
    frequency = np.logspace(3, 8, 26)
    with pytest.raises(ValueError):
        bm.filter_values(frequency, 1 / (2j * np.pi * frequency * 29e-12))
    with pytest.raises(ValueError):
        bm.filter_values(frequency[:3], filter_impedance(frequency[:3], 20e3, 28e-12, 1e-12))


def stepped_source(points, capacitance, drift=(0.0, 0.0), stop=None, step=4e-12, frequency=3.2e9):
    """Time, the source current as ngspice gives it and the tank difference, for a source that steps a capacitance
    (a constant or a function of the level) through pwl points, with tank ripple and a drifting leak on top."""
    times, levels = np.array(points).T
    stop = times[-1] if stop is None else stop
    time = np.arange(0, stop + step / 2, step)
    level = np.interp(time, times, levels)
    slope = np.gradient(level, time)
    shunt = capacitance(level) if callable(capacitance) else capacitance
    ripple = 4e-4 * np.sin(2 * np.pi * frequency * time + 0.3) + 1e-4 * np.sin(4 * np.pi * frequency * time)
    leak = drift[0] + drift[1] * time
    # the source delivers what the capacitance takes, so ngspice shows it negative
    current = -(shunt * slope) + ripple + leak
    return time, current, np.sin(2 * np.pi * frequency * time)


def pattern(level, size, steps, settle=35e-9, window=20e-9, edge=1e-9):
    levels = level + size * np.concatenate(([0], np.cumsum(steps)))
    starts = settle + window * np.arange(len(steps))
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts, levels, levels[1:]):
        points += [(start, before), (start + edge, after)]
    stop = starts[-1] + window
    return points + [(stop, levels[-1])], np.append(starts, stop), levels


@pytest.mark.parametrize("capacitance", [1.2e-12, 2.4e-12])
def test_step_capacitance_of_a_known_load_with_ripple_and_drift(capacitance):
    points, boundaries, levels = pattern(0.9, 0.02, (1, -1, -1, 1))
    time, current, difference = stepped_source(points, capacitance, drift=(50e-9, 1.0))
    found = bm.step_capacitance(time, current, difference, boundaries, levels, 2e-9)
    assert found == pytest.approx(capacitance, rel=5e-3, abs=0)


def test_step_capacitance_of_a_swapped_current_fails():
    points, boundaries, levels = pattern(0.9, 0.02, (1, -1, -1, 1))
    time, current, difference = stepped_source(points, 1.2e-12)
    with pytest.raises(ValueError, match="not positive"):
        bm.step_capacitance(time, -current, difference, boundaries, levels, 2e-9)


def test_step_capacitance_fails_on_garbled_input():
    points, boundaries, levels = pattern(0.9, 0.02, (1, -1, -1, 1))
    time, current, difference = stepped_source(points, 1.2e-12)
    with pytest.raises(ValueError):
        bm.step_capacitance(time, current, difference, boundaries[:-1], levels, 2e-9)
    with pytest.raises(ValueError):
        bm.step_capacitance(time, np.where(time > 50e-9, np.nan, current), difference, boundaries, levels, 2e-9)
    with pytest.raises(ValueError, match="tank cycles"):
        bm.step_capacitance(time, current, np.ones_like(time), boundaries, levels, 2e-9)
    with pytest.raises(ValueError):
        bm.step_capacitance(time[:-5], current, difference, boundaries, levels, 2e-9)


def test_staircase_chords_of_a_load_that_falls_with_the_level():
    levels = np.round(np.arange(0.4, 0.61, 0.05), 2)
    starts = 40e-9 + 20e-9 * np.arange(len(levels) - 1)
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts, levels, levels[1:]):
        points += [(start, before), (start + 1e-9, after)]
    stop = starts[-1] + 20e-9
    points.append((stop, levels[-1]))
    time, current, difference = stepped_source(points, lambda level: 1.4e-12 - 1e-12 * (level - 0.4), drift=(30e-9, 0.0))
    middles, chords = bm.staircase_capacitance(time, current, difference, np.append(starts, stop), levels, 2e-9)
    assert middles == pytest.approx([0.425, 0.475, 0.525, 0.575], abs=1e-12)
    # a linear load's chord is its value at the step's middle, less the leak over a window
    expected = 1.4e-12 - 1e-12 * (middles - 0.4) - 30e-9 * 20e-9 / 0.05
    assert chords == pytest.approx(expected, rel=5e-3, abs=0)
    assert chords[0] > chords[-1]


def test_staircase_fails_on_falling_levels_or_a_step_that_draws_nothing():
    levels = np.array([0.4, 0.45, 0.5])
    boundaries = np.array([40e-9, 60e-9, 80e-9])
    time, current, difference = stepped_source([(0, 0.4), (40e-9, 0.4), (41e-9, 0.45), (60e-9, 0.45), (61e-9, 0.5),
                                                (80e-9, 0.5)], 1e-12)
    with pytest.raises(ValueError, match="rise"):
        bm.staircase_capacitance(time, current, difference, boundaries, levels[::-1], 2e-9)
    with pytest.raises(ValueError, match="no charge"):
        bm.staircase_capacitance(time, -current, difference, boundaries, levels, 2e-9)


def test_pulse_widths_of_two_pulses():
    time = np.linspace(0, 10e-9, 10001)
    values = np.where((time > 1e-9) & (time < 1.2e-9) | (time > 5e-9) & (time < 8e-9), 1.8, 0.0)
    assert bm.pulse_widths(time, values, 0.9) == pytest.approx([0.2e-9, 3e-9], abs=2e-12)
    with pytest.raises(ValueError):
        bm.pulse_widths(time, np.zeros_like(time), 0.9)


def tank_admittance(frequency, conductance, inductance=2e-9, capacitance=1.24e-12):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_startup_margin_is_the_negative_conductance_over_the_loss():
    frequency = np.linspace(2e9, 5e9, 601)
    idle = tank_admittance(frequency, 2.3e-3)
    running = tank_admittance(frequency, 2.3e-3 - 6.9e-3)
    margin, found = bm.startup_margin(frequency, running, idle)
    assert margin == pytest.approx(3.0, rel=1e-6, abs=0)
    assert found == pytest.approx(1 / (2 * np.pi * math.sqrt(2e-9 * 1.24e-12)), rel=1e-4, abs=0)


def test_startup_margin_fails_without_a_resonance():
    frequency = np.linspace(4e9, 5e9, 101)
    with pytest.raises(ValueError):
        bm.startup_margin(frequency, tank_admittance(frequency, -1e-3), tank_admittance(frequency, 2e-3))


def raw_header(names, points):
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def test_read_raw_binary_and_ascii(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    table = np.array([[1e3, 2e-9], [1e4, 1e-9]])
    binary = tmp_path / "binary.raw"
    binary.write_bytes(raw_header(names, 2).encode() + b"Binary:\n" + struct.pack("<4d", *table.ravel()))
    ascii_file = tmp_path / "ascii.raw"
    ascii_file.write_text(raw_header(names, 2) + "Values:\n 0\t1e3\n\t2e-9\n 1\t1e4\n\t1e-9\n")
    for path in (binary, ascii_file):
        vectors = measure.read_raw(path)
        assert vectors["frequency"] == pytest.approx([1e3, 1e4], rel=1e-6, abs=0)
        assert vectors["onoise_spectrum"] == pytest.approx([2e-9, 1e-9], rel=1e-6, abs=0)


def test_read_raw_fails_on_a_short_or_missing_file(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_header(["frequency", "x"], 2).encode() + b"Binary:\n" + struct.pack("<3d", 1, 2, 3))
    with pytest.raises(ValueError):
        measure.read_raw(path)
    with pytest.raises(ValueError):
        measure.read_raw(tmp_path / "none.raw")


def test_device_noise_keeps_totals_only():
    names = ["frequency", "onoise_spectrum", "onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_01v8",
             "onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_01v8.id", "onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_r.xbias.xr1.rbody", "onoise_r.xbias.xr1.rbody_thermal", "onoise_r.xbias.xr1.rhead",
             "onoise_r.xbias.xr1.rhead_1overf", "onoise.r_p"]
    totals = bm.device_noise({name: np.ones(2) for name in names})
    assert sorted(totals) == sorted(["onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_01v8", "onoise_r.xbias.xr1.rbody",
                                     "onoise_r.xbias.xr1.rhead", "onoise.r_p"])
    with pytest.raises(ValueError):
        bm.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_values_file(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("v(vmid) = 9.0000000000e-01\nv(vvar) = 1.2e+00\n")
    assert bm.values_file(path, ["v(vmid)"]) == {"v(vmid)": 0.9}
    with pytest.raises(ValueError):
        bm.values_file(path, ["v(vdet)"])
    path.write_text("v(vmid) = oops\n")
    with pytest.raises(ValueError):
        bm.values_file(path, ["v(vmid)"])


def test_supply_current_is_what_the_source_delivers(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("i(vdd) = -9.3150000000e-06\n")
    assert bm.supply_current_ua(path) == pytest.approx(9.315, rel=1e-9, abs=0)
    path.write_text("i(vdd) = -2.5e-05\ni(vband4) = -1.0e-12\n")
    assert bm.supply_current_ua(path) == pytest.approx(25.0, rel=1e-9, abs=0)
    assert bm.supply_current_ua(path, "vband4") == pytest.approx(1e-6, rel=1e-9, abs=0)


def test_supply_current_fails_on_a_source_that_takes_current_in(tmp_path):
    path = tmp_path / "supply.txt"
    for text in ("i(vdd) = 9.3e-06\n", "i(vdd) = 0.0\n", "i(vdd) = nan\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            bm.supply_current_ua(path)


def test_supply_current_fails_on_a_missing_or_garbled_run(tmp_path):
    path = tmp_path / "supply.txt"
    with pytest.raises(ValueError):
        bm.supply_current_ua(path)
    path.write_text("")
    with pytest.raises(ValueError):
        bm.supply_current_ua(path)
    path.write_text("i(vdd) = -9.3e-06 A\n")
    with pytest.raises(ValueError):
        bm.supply_current_ua(path)
    path.write_text("i(vband0) = -9.3e-06\n")
    with pytest.raises(ValueError):
        bm.supply_current_ua(path)


def test_threshold_between_the_last_clean_and_first_slipped_pulse():
    widths = np.arange(0.4e-9, 1.0e-9 + 1e-15, 50e-12)
    assert bm.threshold_crossing(widths, widths > 0.72e-9) == pytest.approx(0.725e-9, abs=1e-15)


def test_threshold_fails_when_slip_never_changes_or_clears_again():
    widths = np.arange(0.4e-9, 1.0e-9 + 1e-15, 50e-12)
    with pytest.raises(ValueError):
        bm.threshold_crossing(widths, np.zeros(widths.size, bool))
    with pytest.raises(ValueError):
        bm.threshold_crossing(widths, np.ones(widths.size, bool))
    with pytest.raises(ValueError):
        bm.threshold_crossing(widths, (widths > 0.6e-9) & (widths < 0.8e-9))


def test_duty_keeps_white_noise_at_duty_times_its_density():
    frequency = np.logspace(3, 8, 11)
    found = bm.duty_noise(frequency, np.full(11, 4e-22), 0.04)
    assert found == pytest.approx(np.full(11, 0.04 * 4e-22), rel=1e-6, abs=0)


def test_duty_scales_slow_noise_by_its_square():
    frequency = np.logspace(3, 8, 11)
    density = 1e-22 + 1e-16 * 1e3 / frequency
    found = bm.duty_noise(frequency, density, 0.04)
    assert found[0] == pytest.approx(0.04 ** 2 * density[0] + (0.04 - 0.04 ** 2) * density[-1], rel=1e-9, abs=0)
    assert found[0] < 0.05 * 0.04 * density[0]
    with pytest.raises(ValueError):
        bm.duty_noise(frequency, density, 1.5)


def test_log_interpolation_follows_a_power_law():
    table = np.logspace(3, 8, 11)
    density = 1e-16 * (1e3 / table) ** 2
    assert bm.log_interp([2e4, 7e6], table, density) == pytest.approx(1e-16 * (1e3 / np.array([2e4, 7e6])) ** 2,
                                                                       rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        bm.log_interp([1e4], table, np.zeros(11))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 20001)
    values = 1.5 - 1.5 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.4e-6)
    # 1.5 V to within 5 mV takes ln(300) time constants
    assert bm.settle_time(time, values, 5e-3, 1e-6) == pytest.approx(0.4e-6 * math.log(300), abs=2e-9)


def test_settle_time_is_not_taken_at_an_overshoot():
    time = np.linspace(0, 10e-6, 20001)
    values = 1.0 + 0.2 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * time / 1e-6)
    settled = bm.settle_time(time, values, 1e-3, 0.0)
    assert settled > 4e-6
    assert np.all(np.abs(values[time >= settled] - values[-1]) <= 1e-3)


def test_settle_time_fails_on_a_trace_still_moving():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError):
        bm.settle_time(time, time * 1e5, 1e-3, 0.0)
    with pytest.raises(ValueError):
        bm.settle_time(time, np.where(time > 9e-6, 1.0, 0.0), 1e-3, 0.0)


def test_settle_time_fails_on_garbled_input():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        bm.settle_time(time, np.full(100, 1.0), 1e-3, 0.0)
    with pytest.raises(ValueError):
        bm.settle_time(time, np.where(time > 0.5e-6, np.nan, 1.0), 1e-3, 0.0)
    with pytest.raises(ValueError):
        bm.settle_time(time, np.ones(101), 1e-3, 2e-6)
    with pytest.raises(ValueError):
        bm.settle_time(time[::-1], np.ones(101), 1e-3, 0.0)


# amplitude loop

@pytest.mark.filterwarnings("ignore::scipy.signal.BadCoefficients")
def test_loop_transfer_step_matches_its_laplace_form():
    from scipy import signal
    time = np.linspace(0, 200e-9, 801)
    for transfer in (bm.LoopTransfer(2e9, 1.8e11, 20e-9, 4e-9), bm.LoopTransfer(-5e7, 1e7, 10e-9, 8e-9),
                     bm.LoopTransfer(3e7, 0.0, 10e-9, 2.5e-9)):
        system = signal.lti([transfer.high * transfer.tau_s, transfer.dc], transfer.denominator())
        _, expected = signal.step(system, T=time)
        assert np.max(np.abs(transfer.step(time) - expected)) < 1e-6 * np.max(np.abs(expected))


def test_loop_transfer_values_at_its_ends():
    transfer = bm.LoopTransfer(2e9, 1.8e11, 20e-9, 0.1e-9)
    assert abs(transfer.response(1.0)) == pytest.approx(2e9, rel=1e-6)
    assert abs(transfer.response(200e6)) == pytest.approx(1.8e11, rel=0.02)
    assert transfer.corner_hz == pytest.approx(1 / (2 * np.pi * 20e-9), rel=1e-12)


def loop_step_trace(transfer, size, step_at=65e-9):
    time = np.linspace(0, 215e-9, 1500)
    return time, np.where(time > step_at, size * transfer.step(time - step_at), 0.0)


@pytest.mark.parametrize("known", [bm.LoopTransfer(1.5e10, 3e11, 14e-9, 4e-9), bm.LoopTransfer(-5e7, 0.0, 12e-9, 10e-9)])
def test_loop_step_fit_recovers_the_transfer(known):
    time, change = loop_step_trace(known, 3e-6)
    found, misfit = bm.fit_loop_step(time, change, 65e-9, 3e-6)
    assert misfit < 1e-6
    for offset in (1e4, 1e6, 1e7, 5e7):
        assert abs(found.response(offset)) == pytest.approx(abs(known.response(offset)), rel=1e-4)
    assert found.dc == pytest.approx(known.dc, rel=1e-4)


def test_loop_step_fit_scales_with_the_step_and_keeps_its_sign():
    known = bm.LoopTransfer(-5e7, 1e7, 12e-9, 5e-9)
    time, change = loop_step_trace(known, 0.01)
    halved, _ = bm.fit_loop_step(time, change, 65e-9, 0.02)
    assert halved.dc == pytest.approx(-2.5e7, rel=1e-4)
    assert halved.high == pytest.approx(0.5e7, rel=1e-3)
    flipped, _ = bm.fit_loop_step(time, -change, 65e-9, 0.01)
    assert flipped.dc == pytest.approx(5e7, rel=1e-4)


def test_loop_step_fit_reports_a_shape_it_cannot_follow():
    time = np.linspace(0, 215e-9, 1500)
    change = np.where((time > 65e-9) & (time < 140e-9), 1.0, 0.0)
    _, misfit = bm.fit_loop_step(time, change, 65e-9, 1.0)
    assert misfit > 0.1


def test_loop_step_fit_fails_on_garbled_input():
    time, change = loop_step_trace(bm.LoopTransfer(1e9, 1e10, 10e-9, 3e-9), 1e-6)
    with pytest.raises(ValueError):
        bm.fit_loop_step(time, change, 65e-9, 0.0)
    with pytest.raises(ValueError):
        bm.fit_loop_step(time, change, -1e-9, 1e-6)
    with pytest.raises(ValueError):
        bm.fit_loop_step(time, np.where(time > 100e-9, np.nan, change), 65e-9, 1e-6)
    with pytest.raises(ValueError):
        bm.fit_loop_step(time, np.zeros_like(time), 65e-9, 1e-6)


def test_cycle_frequency_and_step_change_of_two_sines():
    # triangles, straight through their zero crossings, which interpolation then finds exactly
    time = np.arange(0, 100e-9, 5e-12)
    reference = np.arcsin(np.sin(2 * np.pi * 3.2e9 * time))
    stepped = np.arcsin(np.sin(2 * np.pi * (3.2e9 * time + 1e6 * np.clip(time - 50e-9, 0, None))))
    middles, frequency = bm.cycle_frequency(time, reference)
    assert np.allclose(frequency, 3.2e9, rtol=1e-9)
    middles, change = bm.step_change((time, time), reference, stepped)
    assert np.allclose(change[middles < 49e-9], 0, atol=10)
    assert np.allclose(change[middles > 51e-9], 1e6, rtol=1e-3)
    with pytest.raises(ValueError):
        bm.cycle_frequency(time[:10], reference[:10])


def test_referred_noise_divides_by_the_gain():
    vectors = {"frequency": np.array([1e4, 1e5]), "onoise_spectrum": np.array([4e-6, 2e-6]),
               "inoise_spectrum": np.array([2e-7, 1e-7]), "onoise.m.xvco.xota_a.msky130_fd_pr__nfet_01v8": np.array([2e-6, 1e-6])}
    referred = bm.referred_noise(vectors)
    assert referred["onoise.m.xvco.xota_a.msky130_fd_pr__nfet_01v8"] == pytest.approx([1e-14, 2.5e-15], rel=1e-12, abs=0)
    given = bm.referred_noise(vectors, np.array([10 + 0j, 5j]))
    assert given["onoise.m.xvco.xota_a.msky130_fd_pr__nfet_01v8"] == pytest.approx([4e-14, 4e-14], rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        bm.referred_noise({key: value for key, value in vectors.items() if key != "inoise_spectrum"})
    with pytest.raises(ValueError):
        bm.referred_noise(vectors, np.array([10.0, 0.0]))
