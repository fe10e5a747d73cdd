import numpy as np
import pytest

import measure


def sine(frequency, amplitude=1.0, offset=0.0, phase=0.0, stop=100e-9, points=20001):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def clock(period, delay, stop, edge=50e-12, points=40001):
    time = np.linspace(0, stop, points)
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return time, np.where(time < delay, 0.0, 1.8 * (rising - falling))


def test_crossings_rise_and_fall_of_a_sine():
    time, values = sine(1e9, stop=5e-9)
    rises = measure.crossings(time, values, 0.0, "rise")
    falls = measure.crossings(time, values, 0.0, "fall")
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=1e-13)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], abs=1e-13)


def test_crossings_rejects_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(*sine(1e9), 0.0, "both")


def test_frequency_of_a_known_sine():
    time, values = sine(3.2e9, offset=1.8)
    assert measure.frequency(time, values, 1.8, 10e-9, 90e-9) == pytest.approx(3.2e9, rel=1e-5, abs=0)


def test_frequency_needs_edges_in_its_window():
    time, values = sine(3.2e9)
    with pytest.raises(ValueError):
        measure.frequency(time, values, 5.0, 10e-9, 90e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, values, 0.0, 90e-9, 10e-9)


def test_swing_of_a_differential_pair():
    time, positive = sine(3.2e9, amplitude=0.4, offset=1.8)
    _, negative = sine(3.2e9, amplitude=0.4, offset=1.8, phase=np.pi)
    assert measure.swing_pp(time, positive - negative, 10e-9, 90e-9) == pytest.approx(1.6, rel=1e-3, abs=0)
    assert measure.swing_pp(time, positive, 10e-9, 90e-9) == pytest.approx(0.8, rel=1e-3, abs=0)


def test_average_power_sign_and_value():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -10e-3, -20e-3)
    assert measure.average_power(time, current, 1.8, 0, 1e-6) == pytest.approx(0.027, rel=1e-3, abs=0)
    assert measure.average_power(time, current, 1.8, 0.6e-6, 1e-6) == pytest.approx(0.036, rel=1e-6, abs=0)


def test_average_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.average(time, np.ones_like(time), 0, 2e-6)


def test_phase_error_sign_for_lagging_and_leading_feedback():
    period, stop = 10e-9, 100e-9
    time, ref = clock(period, 1e-9, stop)
    _, late = clock(period, 1.3e-9, stop)
    _, early = clock(period, 0.8e-9, stop)
    _, errors = measure.phase_errors(time, ref, late, 0.9)
    assert errors == pytest.approx(np.full(errors.size, 300e-12), abs=1e-12)
    _, errors = measure.phase_errors(time, ref, early, 0.9)
    assert errors == pytest.approx(np.full(errors.size, -200e-12), abs=1e-12)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n 2.0 1.0 2.0 3.0\n")
    time, first, second = measure.read_wrdata(path, 2)
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(first) == [1.0, 1.5, 1.0]
    assert list(second) == [2.0, 2.5, 3.0]


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)
    path = tmp_path / "short.txt"
    path.write_text("0.0 1.0\n1.0 oops\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 1)
    path.write_text("0.0 1.0 0.0\n1.0 2.0 1.0\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 2)


def write_raw(path, names, table, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_read_raw(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(ref)", "i(vdd)"], [[0.0, 0.1, -1.0], [1e-9, 1.7, -2.0], [2e-9, 0.2, -3.0]])
    vectors = measure.read_raw(path)
    assert list(vectors["time"]) == [0.0, 1e-9, 2e-9]
    assert list(vectors["v(ref)"]) == [0.1, 1.7, 0.2]
    assert list(vectors["i(vdd)"]) == [-1.0, -2.0, -3.0]


def test_read_raw_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        measure.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(ref)"], [[0.0, 0.1], [1e-9, 1.7], [2e-9, 0.2]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError, match="bytes"):
        measure.read_raw(path)
    write_raw(path, ["time", "v(ref)"], [[0.0, 0.1], [1e-9, 1.7]], flags="complex")
    with pytest.raises(ValueError):
        measure.read_raw(path)
    write_raw(path, ["time", "v(ref)"], [[0.0, 0.1], [1e-9, np.nan]])
    with pytest.raises(ValueError):
        measure.read_raw(path)


PERIOD = 10e-9


def two_pole_step(start, time, offset=0.0):
    return offset + (start - offset) * (1.33 * np.exp(-time / 0.14e-6) - 0.33 * np.exp(-time / 0.58e-6))


def test_settling_waits_past_the_undershoot():
    edges = np.arange(0, 4e-6, PERIOD)
    errors = two_pole_step(400e-12, edges)
    extremum = edges[errors.argmin()]
    # judged from the start, the rule is met close to the undershoot, far from the end value
    early = measure.settled_at(edges, errors, 0.0)
    assert early is not None and abs(edges[early] - 20 * PERIOD - extremum) < 0.15e-6
    assert abs(errors[early - 19:early + 1].mean()) > 20e-12
    judged = measure.settled_at(edges, errors, 3 * 0.58e-6)
    assert judged is not None and edges[judged] > extremum + 1.5e-6
    assert abs(errors[judged - 19:judged + 1].mean()) < 3e-12


def test_a_run_sized_past_the_tail_reads_its_end_value():
    edges = np.arange(0, 2.6e-6, PERIOD)
    errors = two_pole_step(400e-12, edges, offset=15e-12)
    drift, settled = measure.settling(edges, errors, 3 * 0.58e-6)
    assert settled
    assert abs(drift) <= 1e-12
    assert errors[-20:].mean() == pytest.approx(15e-12, abs=2e-12)


def test_a_drifting_run_is_not_settled():
    edges = np.arange(0, 2.6e-6, PERIOD)
    errors = 15e-12 + 2e-12 * edges / 0.2e-6
    drift, settled = measure.settling(edges, errors, 3 * 0.58e-6)
    assert drift == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert not settled
    assert measure.settled_at(edges, errors, 3 * 0.58e-6) is None


def test_a_short_run_is_not_judged():
    edges = np.arange(0, 1.5e-6, PERIOD)
    drift, settled = measure.settling(edges, np.full(edges.size, 15e-12), 3 * 0.58e-6)
    assert drift == 0 and not settled


def test_settling_of_garbled_input_fails():
    edges = np.arange(0, 1e-6, PERIOD)
    with pytest.raises(ValueError):
        measure.settling(edges, np.zeros(edges.size - 1), 0.0)
    with pytest.raises(ValueError):
        measure.settling(edges[::-1], np.zeros(edges.size), 0.0)
    errors = np.zeros(edges.size)
    errors[5] = np.nan
    with pytest.raises(ValueError):
        measure.settled_at(edges, errors, 0.0)
    with pytest.raises(ValueError):
        measure.settle_drift(np.zeros(39))


def test_step_error_of_a_known_gap():
    edges = np.arange(0, 2e-6, PERIOD)

    def response(time):
        return np.exp(-time / 0.5e-6)

    errors = 20e-12 + 300e-12 * response(edges)
    assert measure.step_error_pct(edges, errors, response, errors[0], 20e-12) == pytest.approx(0, abs=1e-9)
    errors[50] += 30e-12
    assert measure.step_error_pct(edges, errors, response, 320e-12, 20e-12) == pytest.approx(10, rel=1e-6, abs=0)
    late = 20e-12 + 300e-12 * response(edges - 0.1e-6)
    assert measure.step_error_pct(edges, late, response, 320e-12, 20e-12) > 5
    leading = -300e-12 * response(edges)
    assert measure.step_error_pct(edges, leading, response, -300e-12, 0.0) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.step_error_pct(edges, errors, response, 20e-12, 20e-12)
    with pytest.raises(ValueError):
        measure.step_error_pct(edges, errors, lambda time: time[:-1], 320e-12, 20e-12)


def test_divide_ratio_counts_tank_cycles_between_reference_edges():
    time = np.linspace(0, 120e-9, 600001)
    tank = np.sin(2 * np.pi * 3.2e9 * time + 0.3)
    ref_edges = np.arange(1e-9, 120e-9, PERIOD)
    assert measure.divide_ratio(time, tank, ref_edges, 1, 10) == pytest.approx(32, rel=1e-6, abs=0)
    fast = np.sin(2 * np.pi * 6.4e9 * time + 0.3)
    assert measure.divide_ratio(time, fast, ref_edges, 1, 10) == pytest.approx(64, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        measure.divide_ratio(time, tank, ref_edges, 5, 10)


def test_correction_sign_for_each_error_and_gain():
    assert measure.correction_sign(300e-12, 0.90, 0.93, 65e6) == 1
    assert measure.correction_sign(300e-12, 0.90, 0.87, 65e6) == 0
    assert measure.correction_sign(-300e-12, 0.90, 0.87, 65e6) == 1
    assert measure.correction_sign(-300e-12, 0.90, 0.93, 65e6) == 0
    assert measure.correction_sign(-300e-12, 0.90, 0.93, -65e6) == 1
    assert measure.correction_sign(300e-12, 0.90, 0.90, 65e6) == 0
    with pytest.raises(ValueError):
        measure.correction_sign(np.nan, 0.90, 0.93, 65e6)


def pump_cycles(current_a, settled):
    time = np.linspace(0, 200e-9, 400001)
    edges = np.arange(5e-9, 200e-9, PERIOD)[:16]
    errors = np.linspace(300e-12, -150e-12, edges.size)
    current = np.zeros_like(time)
    for edge, error in zip(edges, errors):
        # a 100 ps reset overlap carries no net charge, so only the width difference counts
        width = error - settled
        if width > 0:
            current[(time >= edge) & (time < edge + width)] = current_a
        else:
            current[(time >= edge + width) & (time < edge)] = -current_a
    return time, current, edges, errors


def test_pump_current_from_charge_against_error():
    time, current, edges, errors = pump_cycles(200e-6, 0.0)
    assert measure.pump_current(time, current, edges, errors, 12, 0.0) == pytest.approx(200e-6, rel=0.02, abs=0)
    with pytest.raises(ValueError):
        measure.pump_current(time, current, edges, errors, 20, 0.0)


def test_pump_current_about_the_settled_error():
    time, current, edges, errors = pump_cycles(200e-6, -40e-12)
    assert measure.pump_current(time, current, edges, errors, 12, -40e-12) == pytest.approx(200e-6, rel=0.02, abs=0)
    # taken about zero, the offset charge reads as another current
    assert abs(measure.pump_current(time, current, edges, errors, 12, 0.0) - 200e-6) > 20e-6
    flipped = measure.pump_current(time, -current, edges, errors, 12, -40e-12)
    assert flipped == pytest.approx(-200e-6, rel=0.02, abs=0)


def test_pump_current_without_a_settled_error_fails():
    time, current, edges, errors = pump_cycles(200e-6, 0.0)
    with pytest.raises(ValueError, match="settled"):
        measure.pump_current(time, current, edges, errors, 12, float("nan"))


