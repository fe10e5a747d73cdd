from types import SimpleNamespace

import numpy as np
import pytest

import loop
import measure


def test_band_for_target_interpolates_in_inverse_square():
    # a bank whose capacitance grows by one unit a code: f = 1 / sqrt(100 + code) in arbitrary units
    frequency = lambda code: 1 / np.sqrt(100 + code)
    band, step = loop.band_for_target((8, 24), (frequency(8), frequency(24)), frequency(17))
    assert band == 17
    assert step == pytest.approx((frequency(8) - frequency(24)) / 16)
    assert loop.band_for_target((8, 24), (frequency(8), frequency(24)), frequency(-20))[0] == 0
    assert loop.band_for_target((8, 24), (frequency(8), frequency(24)), frequency(60))[0] == 31


def test_band_for_target_needs_a_bank_that_slows_down():
    with pytest.raises(ValueError):
        loop.band_for_target((8, 24), (3.0e9, 3.3e9), 3.2e9)


def filter_log(r2, c1, c2, frequencies=loop.FILTER_FREQUENCIES):
    lines = []
    for frequency in frequencies:
        s = 2j * np.pi * frequency
        impedance = 1 / (s * c2 + s * c1 / (1 + s * r2 * c1))
        lines += [f"zr_{frequency:.0f}               =  {impedance.real:.6e}",
                  f"zi_{frequency:.0f}               =  {impedance.imag:.6e}"]
    return "\n".join(lines) + "\n"


def test_filter_values_from_a_known_impedance():
    found = loop.filter_values(filter_log(22e3, 33e-12, 1.2e-12))
    assert found["r2_ohm"] == pytest.approx(22e3, rel=1e-3)
    assert found["c1_f"] == pytest.approx(33e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(1.2e-12, rel=1e-3)


def test_filter_values_of_a_missing_or_wrong_meas_fail():
    log = filter_log(20e3, 36e-12, 1e-12)
    with pytest.raises(ValueError, match="zi_1000000"):
        loop.filter_values(log.replace("zi_1000000", "zq_1000000"))
    with pytest.raises(ValueError):
        loop.filter_values(log.replace("zr_1000 ", "zr_1000 = failed\nzr_none "))
    # an inductive impedance does not fit R2 and C1 shunted by C2
    inductive = "\n".join(f"zr_{f:.0f} = 10\nzi_{f:.0f} = {2 * np.pi * f * 1e-6:.6e}" for f in loop.FILTER_FREQUENCIES)
    with pytest.raises(ValueError, match="does not fit"):
        loop.filter_values(inductive)


def test_instance_follows_the_port_list():
    ports = ["vdd", "vss", "ref", "fb", "slip"]
    lines = loop.instance(ports)
    assert lines[0] == "xpll vdd 0 ref fb slip slake_pll"
    assert lines[1].startswith("xload_slip slip 0 sky130_fd_pr__cap_mim_m3_1")
    assert loop.instance(["vdd", "vss", "ref"]) == ["xpll vdd 0 ref slake_pll"]


def test_pll_ports_of_the_top_level():
    ports = loop.pll_ports()
    assert ports[:3] == ["vdd", "vss", "ref"]
    assert {"fb", "up", "dn", "div_rst_n", "hold", "holdb"} <= set(ports)


def test_pll_ports_of_a_file_without_the_top_level(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(loop.SimulationError):
        loop.pll_ports(path)


def test_loop_blocks_leave_out_the_oscillator_and_dividers(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("\n".join([
        ".subckt slake_pll vdd vss ref fb",
        "xpfd vdd vss ref fb up upb dn dnb pfd",
        "xcoil tank_p tank_n vdd coil",
        "xvco vdd vss tank_p tank_n vctrl vco_core",
        "xdiv1 vdd vss tank_p tank_n div1_p div1_n ibn_div1 cml_div2",
        "xtspc vdd vss div_clk div_rst_n fb tap tspc_div8",
        "xfilter vss vctrl vmid hold holdb loop_filter",
        ".ends"]) + "\n")
    assert loop.loop_blocks(path) == ["xpfd vdd 0 ref fb up upb dn dnb pfd", "xfilter 0 vctrl vmid hold holdb loop_filter"]


def test_run_length_covers_the_tail_and_the_rule():
    model = loop.loop_parameters({"r2_ohm": 20e3, "c1_f": 36e-12, "c2_f": 1e-12}, 70e6)
    length, tau = loop.run_length(model, 300e-12)
    assert tau == pytest.approx(0.58e-6, rel=0.05)
    assert length >= 3 * tau + 40 * loop.PERIOD
    edges = np.arange(0, length, loop.PERIOD)
    errors = 300e-12 * loop.transfer.phase_step_response(model, edges)
    drift, settled = measure.settling(edges, errors, 3 * tau)
    assert settled and abs(drift) < 1e-12
    longer, _ = loop.run_length(model, 600e-12)
    assert longer > length


def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    return loop.Corner("ss", "ss", 1.71, 125.0, header, netlist, tmp_path)


def test_behavioural_deck_keeps_every_block_but_the_oscillator(tmp_path):
    text = loop.behavioural_deck(corner(tmp_path), ((0.85, 3.19e9), 80e6), 0.85, 7e-9, 7.25e-9, 2e-6, {})
    for cell in ("bias", "pfd", "charge_pump", "loop_filter"):
        assert f" {cell}\n" in text
    for cell in ("vco_core", "cml_div2", "cml_to_cmos", "tspc_div8", "cml_buffer"):
        assert f" {cell}\n" not in text
    # 80 MHz/V over 32 and 10 MHz low at 0.85 V, in reference cycles a second
    assert "i = 2.5e+06*(v(vctrl)-0.85) + -312500" in text
    assert "(time-6.91e-09)" in text
    assert "pulse(0 1.71 7.25e-09 " in text


def test_transistor_deck_holds_the_whole_top_level(tmp_path):
    text = loop.deck(corner(tmp_path), 6, 0.93, 7.25e-9, True, 2e-6, ["v(ref)"], {})
    assert "xpll vdd 0 ref band0" in text and text.count("slake_pll") >= 2
    assert "vband1 band1_drive 0 1.71" in text and "vband0 band0_drive 0 0" in text
    assert "v(xpll.vctrl)=0.93" in text
    assert f".tran {loop.STEP:.4g} 2e-06 0 {loop.STEP:.4g}" in text


def test_pump_output_adds_the_source_and_takes_the_sink():
    up, dn = np.array([200e-6, 0.0, 200e-6]), np.array([0.0, 190e-6, 190e-6])
    names = {side: f"i(@m.{loop.PUMP_SWITCHES[side]}[id])" for side in ("up", "dn")}
    net = loop.pump_output({names["up"]: up, names["dn"]: dn}, "")
    assert net == pytest.approx([200e-6, -190e-6, 10e-6])
    paused = {name[2:-1]: values for name, values in ((names["up"], up), (names["dn"], dn))}
    assert loop.pump_output(paused, "") == pytest.approx([200e-6, -190e-6, 10e-6])
    with pytest.raises(loop.SimulationError, match="xsw_dn"):
        loop.pump_output({names["up"]: up}, "")


def probe_vectors(frequency, first_edge, stop=40e-9, step=2e-12):
    time = np.arange(0, stop, step)
    fb = np.where((time > first_edge) & ((time - first_edge) % loop.PERIOD < loop.PERIOD / 2), 1.8, 0.0)
    tank = 0.8 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(fb)": fb, "v(xpll.tank_p)": tank / 2, "v(xpll.tank_n)": -tank / 2}


def test_probe_figures_of_a_known_tank_and_divider():
    frequency, edge = loop.probe_figures(probe_vectors(3.21e9, 3.4e-9), 1.8, 40e-9)
    assert frequency == pytest.approx(3.21e9, rel=1e-4)
    assert edge == pytest.approx(3.4e-9, abs=3e-12)
    assert loop.probe_figures(probe_vectors(1.6e9, 3.4e-9), 1.8, 40e-9)[0] == pytest.approx(1.6e9, rel=1e-4)


def test_probe_figures_without_a_divider_edge_or_tank_fail():
    vectors = probe_vectors(3.2e9, 3.4e-9)
    with pytest.raises(loop.SimulationError, match="no edge"):
        loop.probe_figures(vectors | {"v(fb)": np.zeros_like(vectors["time"])}, 1.8, 40e-9)
    with pytest.raises(ValueError):
        loop.probe_figures(vectors | {"v(xpll.tank_n)": vectors["v(xpll.tank_p)"]}, 1.8, 40e-9)


def test_edge_probe_reaches_one_fb_cycle_past_the_reset_release():
    assert loop.RELEASE + loop.PERIOD < loop.EDGE_PROBE_STOP < loop.PROBE_STOP / 2
    assert loop.SEARCH_STOP < loop.PROBE_STOP


def test_count_run_ends_just_past_its_counted_cycles(tmp_path):
    ref_delay = 3.7e-9
    stop = loop.count_stop(ref_delay)
    last = ref_delay + loop.COUNTED * loop.PERIOD + loop.EDGE_DELAY
    assert last + 1e-9 < stop < last + loop.PERIOD / 2
    text = loop.count_deck(corner(tmp_path), 13, 0.9, ref_delay, {})
    assert f".tran {loop.STEP:.4g} {stop:g} 0 {loop.STEP:.4g}" in text
    assert ".save " + " ".join(loop.COUNT_SAVED) + "\n" in text


def test_count_trace_reads_ratio_sign_and_power_and_no_pump(tmp_path):
    step = 5e-12
    time = np.arange(0, 12 * loop.PERIOD, step)
    ref_delay, lag = 1e-9, 300e-12
    ref = np.where((time > ref_delay) & ((time - ref_delay) % loop.PERIOD < loop.PERIOD / 2), 1.8, 0.0)
    fb = np.where((time > ref_delay + lag) & ((time - ref_delay - lag) % loop.PERIOD < loop.PERIOD / 2), 1.8, 0.0)
    vectors = {"time": time, "v(ref)": ref, "v(fb)": fb, "v(xpll.vctrl)": 0.9 + 1e6 * time, "i(vdd)": np.full_like(time, -13e-3),
               "v(xpll.tank_p)": 0.4 * np.sin(2 * np.pi * loop.TARGET_HZ * time + 0.3), "v(xpll.tank_n)": np.zeros_like(time)}
    trace = loop.count_trace(corner(tmp_path), vectors)
    assert trace.start_error() == pytest.approx(lag, abs=step)
    assert trace.divide_ratio(0) == pytest.approx(32)
    assert trace.correction_sign(70e6) == 1
    assert trace.power(loop.POWER_CYCLES) == pytest.approx(1.71 * 13e-3)
    with pytest.raises(loop.SimulationError, match="pump"):
        trace.pump_current(0.0)


FIRST_EDGE = 3.4e-9
TAU = 0.4e-6
WINDOW_TIME = loop.WINDOW * loop.PERIOD


class SteppedRun:
    """Phase errors errors(t) at every reference edge up to each stop, at a CPU cost a simulated second."""

    def __init__(self, errors, rate=300e6, overhead=250.0):
        self.errors, self.rate, self.overhead, self.stops = errors, rate, overhead, []

    def advance(self, stop):
        self.stops.append(stop)
        edges = np.arange(FIRST_EDGE, stop, loop.PERIOD)
        return SimpleNamespace(edges=edges, errors=self.errors(edges - FIRST_EDGE)), self.rate * stop

    def spent(self):
        return self.overhead + self.rate * self.stops[-1]


def tail_drift(errors, stop):
    edges = np.arange(FIRST_EDGE, stop, loop.PERIOD)
    return measure.settle_drift(errors(edges - FIRST_EDGE))


def test_a_settled_run_ends_at_its_first_stop():
    errors = lambda time: 12e-12 + 290e-12 * (1.33 * np.exp(-time / 0.1e-6) - 0.33 * np.exp(-time / TAU))
    run = SteppedRun(errors)
    rule, added = loop.settle(run.advance, 2.3e-6, 6e-6, TAU, run.spent)
    assert run.stops == [2.3e-6] and added == 0
    assert rule.settled and rule.final_error() == pytest.approx(12e-12, rel=0.05)


def test_a_run_that_settles_only_on_its_second_longer_run():
    # a slow tail sized so that the first stop drifts by 1.2 ps and one window later by 0.8 ps
    stop, slow = 2.0e-6, 0.5e-6
    unit = lambda time: np.exp(-time / slow)
    amplitude = 1.2e-12 / abs(tail_drift(unit, stop))
    errors = lambda time: 15e-12 - amplitude * unit(time)
    assert abs(tail_drift(errors, stop + WINDOW_TIME)) == pytest.approx(1.2e-12 * np.exp(-WINDOW_TIME / slow), rel=1e-3)
    run = SteppedRun(errors)
    rule, added = loop.settle(run.advance, stop, 6e-6, TAU, run.spent)
    assert run.stops == pytest.approx([stop, stop + WINDOW_TIME], rel=1e-9)
    assert added == 1 and rule.settled
    assert abs(rule.drift) == pytest.approx(0.804e-12, rel=1e-2)
    assert rule.trace.edges[-1] > stop
    last = rule.trace.edges[-loop.WINDOW:] - FIRST_EDGE
    assert rule.final_error() == pytest.approx(errors(last).mean(), rel=1e-9)
    assert 12e-12 < rule.final_error() < 15e-12


def test_a_run_that_never_settles_fails_at_the_end_of_its_transient():
    # 0.1 ps a cycle, so 2 ps between windows however long it runs
    run = SteppedRun(lambda time: 15e-12 + 0.1e-12 * time / loop.PERIOD)
    stop = 2.0e-6
    with pytest.raises(loop.SimulationError, match=r"not settled at .*drift 2.00 ps.*past the end of its transient"):
        loop.settle(run.advance, stop, stop + 3.5 * WINDOW_TIME, TAU, run.spent, budget=1e9)
    assert run.stops == pytest.approx([stop + index * WINDOW_TIME for index in range(4)], rel=1e-9)


def test_the_budget_ends_a_run_that_has_not_settled():
    # 500 CPU-s a microsecond after 200 CPU-s of probes: 1,200 at 2 us, and 100 more for each window
    run = SteppedRun(lambda time: 15e-12 + 0.1e-12 * time / loop.PERIOD, rate=500e6, overhead=200.0)
    with pytest.raises(loop.SimulationError, match="about 1500 CPU-s, over its budget of 1400"):
        loop.settle(run.advance, 2.0e-6, 10e-6, TAU, run.spent, budget=1400)
    assert run.stops == pytest.approx([2.0e-6, 2.2e-6, 2.4e-6], rel=1e-9)


def test_a_bench_whose_run_never_settles_exits_non_zero_without_a_figure(capsys):
    run = SteppedRun(lambda time: -20e-12 - 0.1e-12 * time / loop.PERIOD)

    def main():
        rule, _ = loop.settle(run.advance, 2.0e-6, 10e-6, TAU, run.spent)
        print(f"phase_error_ps = {rule.phase_error() * 1e12:.2f}")

    with pytest.raises(SystemExit) as stopped:
        loop.run_bench("loop", main)
    assert isinstance(stopped.value.code, str) and stopped.value.code.startswith("loop: the settling run is not settled")
    assert capsys.readouterr().out == ""


def test_a_run_too_short_for_the_rule_fails():
    run = SteppedRun(lambda time: np.full(time.shape, 15e-12))
    with pytest.raises(loop.SimulationError, match="reference edges"):
        loop.settle(run.advance, 0.4e-6, 10e-6, TAU, run.spent)


def test_the_divider_edge_rises_in_the_time_asked():
    width = loop.edge_width(70e-12)
    time = np.linspace(-1e-9, 1e-9, 200001)
    edge = 0.5 * (1 + np.tanh(np.sin(2 * np.pi * loop.REFERENCE_HZ * time) / width))
    rise = time[np.argmax(edge > 0.9)] - time[np.argmax(edge > 0.1)]
    assert rise == pytest.approx(70e-12, rel=1e-3)
    assert loop.EDGE_RISE >= 5 * loop.BEHAVIOURAL_STEP and loop.BEHAVIOURAL_STEP <= 10e-12


def test_behavioural_deck_runs_at_its_step_and_leaves_the_run_to_the_session(tmp_path):
    text = loop.behavioural_deck(corner(tmp_path), ((0.85, 3.19e9), 80e6), 0.85, 7e-9, 7.25e-9, 6e-6, {}, step=5e-12)
    assert ".tran 5e-12 6e-06 0 5e-12\n" in text
    assert f"/{loop.edge_width(loop.EDGE_RISE):.4g}))" in text
    control = text[text.index(".control"):text.index(".endc")]
    assert "set num_threads=1" in control and "run" not in control.split() and "write" not in control
