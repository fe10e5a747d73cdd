from types import SimpleNamespace

import numpy as np
import pytest

import loop
import measure


INPUTS = {"band": 15, "vctrl": 0.91, "gain": 65e6, "pump_up": 205e-6, "pump_dn": 195e-6, "r2": 20e3, "c1": 32e-12,
          "c2": 0.25e-12, "vco_load": 1.15e-12}


def test_loop_parameters_are_the_blocks_measurements():
    model = loop.loop_parameters(INPUTS)
    assert (model.r2_ohm, model.c1_f) == (20e3, 32e-12)
    # the oscillator's wells load vctrl beside C2
    assert model.c2_f == pytest.approx(1.4e-12, rel=1e-12)
    assert model.vco_gain_hz_per_v == 65e6
    assert (model.pump_up_a, model.pump_dn_a) == (205e-6, 195e-6)
    assert model.divide == loop.DIVIDE and model.reference_hz == loop.REFERENCE_HZ


def test_loop_parameters_without_a_measurement_or_with_a_garbled_one_fail():
    with pytest.raises(KeyError):
        loop.loop_parameters({key: value for key, value in INPUTS.items() if key != "pump_dn"})
    with pytest.raises(KeyError):
        loop.loop_parameters({key: value for key, value in INPUTS.items() if key != "vco_load"})
    with pytest.raises(ValueError):
        loop.loop_parameters(INPUTS | {"c1": -28e-12})
    with pytest.raises(ValueError):
        loop.loop_parameters(INPUTS | {"gain": float("nan")})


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
        "xbias vdd vss bias_en ibp_cp vmid bias",
        "xdetect vdd vss pump_en up dn vctrl slip lock_detect",
        ".ends"]) + "\n")
    assert loop.loop_blocks(path) == ["xpfd vdd 0 ref fb up upb dn dnb pfd", "xfilter 0 vctrl vmid hold holdb loop_filter",
                                      "xbias vdd 0 bias_en ibp_cp vmid bias",
                                      "xdetect vdd 0 pump_en up dn vctrl slip lock_detect"]
    assert loop.loop_blocks(path, stand_ins=True) == loop.loop_blocks(path)[:2]


def test_run_length_covers_the_tail_and_the_rule():
    model = loop.loop_parameters(INPUTS | {"c1": 36e-12, "gain": 70e6, "pump_up": 200e-6, "pump_dn": 200e-6})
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
    text = loop.behavioural_deck(corner(tmp_path), ((0.85, 3.19e9), 80e6, 1.2e-12), 0.85, 7e-9, 7.25e-9, 2e-6, {}, 90e-12)
    for cell in ("bias", "pfd", "charge_pump", "loop_filter", "lock_detect"):
        assert f" {cell}\n" in text
    for cell in ("vco_core", "cml_div2", "cml_to_cmos", "tspc_div8", "cml_buffer"):
        assert f" {cell}\n" not in text
    # 80 MHz/V over 32 and 10 MHz low at 0.85 V, in reference cycles a second
    assert "i = 2.5e+06*(v(vctrl)-0.85) + -312500" in text
    assert "\ncvco_load vctrl 0 1.2e-12\n" in text
    assert "(time-6.91e-09)" in text
    assert "pulse(0 1.71 7.25e-09 " in text
    assert "vbias_en bias_en_drive 0 1.71" in text and "xsink_ibn_vco ibn_vco ibn_vco 0 0" in text
    assert "vmid" not in text.split("\nxbias ")[0]


STAND_IN = {"current": 19.85e-6, "vmid": 0.898, "reference": 18.93e-6,
            "detector": {"up": 3.1e-15, "dn": 2.9e-15, "vctrl": 12.5e-15}}


def test_behavioural_deck_with_the_stand_ins_leaves_out_the_bias_block_and_lock_detect(tmp_path):
    text = loop.behavioural_deck(corner(tmp_path), ((0.85, 3.19e9), 80e6, 1.2e-12), 0.85, 7e-9, 7.25e-9, 2e-6, {}, 90e-12, stand_in=STAND_IN)
    assert " bias\n" not in text and "bias_en" not in text and "xsink_" not in text
    assert " lock_detect\n" not in text and "slip" not in text
    for cell in ("pfd", "charge_pump", "loop_filter"):
        assert f" {cell}\n" in text
    assert "cdetect_up up 0 3.1e-15\ncdetect_dn dn 0 2.9e-15\ncdetect_vctrl vctrl 0 1.25e-14\n" in text
    assert "iref_ibp_cp vdd ibp_cp_diode 1.893e-05\n" in text
    assert f"xcopy_ibp_cp ibp_cp ibp_cp_diode 0 0 {loop.SINK_COPY} m={loop.SINK_UNITS}\n" in text
    assert "vmid vmid 0 0.898\n" in text


def test_bias_deck_senses_the_pump_reference_and_holds_a_trial_sink_at_its_level(tmp_path):
    text = loop.bias_deck(corner(tmp_path), 0.93)
    assert "\nxbias vdd 0 bias_en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf bias_ibp_cp vmid vvar vdet bias\n" in text
    assert "\nvsense_ibp_cp ibp_cp bias_ibp_cp 0\n" in text
    assert f"xcopy_trial trial_drain trial_diode 0 0 {loop.SINK_COPY} m={loop.SINK_UNITS}\n" in text
    assert "\netrial trial_drain 0 ibp_cp 0 1\n" in text and "vctrl_hold vctrl 0 0.93\n" in text
    assert "\nop\nprint i(vsense_ibp_cp) v(vmid) i(etrial) > bias.txt\n" in text
    assert ".tran" not in text
    # one copy of lock_detect a driven input, the others at the lock point's levels
    assert "vdet_up_up det_up_up 0 dc 0 ac 1\nvdet_up_dn det_up_dn 0 dc 0\nvdet_up_vctrl det_up_vctrl 0 dc 0.93\n" in text
    assert "vdet_vctrl_vctrl det_vctrl_vctrl 0 dc 0.93 ac 1\n" in text
    assert "xdet_dn vdd 0 pump_en det_dn_up det_dn_dn det_dn_vctrl det_dn_slip lock_detect\n" in text
    assert "\nac lin 1 1e+09 1e+09\n" in text
    assert "let detector_up_f = -imag(i(vdet_up_up)) / (2 * pi * 1e+09)\n" in text


def detector_file(tmp_path, up="3.1e-15", dn="2.9e-15", vctrl="1.25e-14"):
    path = tmp_path / "detector.txt"
    path.write_text(f"detector_up_f = {up}\ndetector_dn_f = {dn}\ndetector_vctrl_f = {vctrl}\n")
    return path


def test_detector_levels_read_each_input_in_its_place(tmp_path):
    assert loop.detector_levels(detector_file(tmp_path)) == {"up": pytest.approx(3.1e-15, rel=1e-6, abs=0), "dn": pytest.approx(2.9e-15, rel=1e-6, abs=0),
                                                             "vctrl": pytest.approx(12.5e-15, rel=1e-6, abs=0)}


def test_detector_levels_of_a_negative_huge_missing_or_garbled_value_fail(tmp_path):
    for values in ({"up": "-3.1e-15"}, {"vctrl": "2e-12"}, {"dn": "nan"}):
        with pytest.raises(loop.SimulationError):
            loop.detector_levels(detector_file(tmp_path, **values))
    path = tmp_path / "detector.txt"
    path.write_text("detector_up_f = 3.1e-15\ndetector_dn_f = 2.9e-15\n")
    with pytest.raises(ValueError):
        loop.detector_levels(path)
    path.write_text("detector_up_f = 3.1e-15\ndetector_dn_f = failed\ndetector_vctrl_f = 1e-14\n")
    with pytest.raises(ValueError):
        loop.detector_levels(path)


def bias_file(tmp_path, current="1.985e-05", vmid="8.98e-01", trial="-2.098e-05"):
    path = tmp_path / "bias.txt"
    path.write_text(f"i(vsense_ibp_cp) = {current}\nv(vmid) = {vmid}\ni(etrial) = {trial}\n")
    return path


def test_bias_levels_scale_the_reference_by_what_the_trial_copy_sank(tmp_path):
    found = loop.bias_levels(bias_file(tmp_path))
    assert found["current"] == pytest.approx(19.85e-6, rel=1e-6, abs=0) and found["vmid"] == pytest.approx(0.898)
    assert found["reference"] == pytest.approx(19.85e-6 * 20 / 20.98, rel=1e-9)


def test_bias_levels_of_a_missing_swapped_or_garbled_line_fail(tmp_path):
    with pytest.raises(loop.SimulationError, match="trial copy"):
        loop.bias_levels(bias_file(tmp_path, trial="2.098e-05"))
    with pytest.raises(loop.SimulationError, match="pump's reference"):
        loop.bias_levels(bias_file(tmp_path, current="-1.985e-05"))
    with pytest.raises(loop.SimulationError, match="vmid"):
        loop.bias_levels(bias_file(tmp_path, vmid="1.8"))
    with pytest.raises(ValueError, match="not a number"):
        loop.bias_levels(bias_file(tmp_path, vmid="failed"))
    path = bias_file(tmp_path)
    path.write_text(path.read_text().replace("i(etrial)", "i(etrail)"))
    with pytest.raises(ValueError, match="etrial"):
        loop.bias_levels(path)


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
    assert net == pytest.approx([200e-6, -190e-6, 10e-6], rel=1e-6, abs=0)
    paused = {name[2:-1]: values for name, values in ((names["up"], up), (names["dn"], dn))}
    assert loop.pump_output(paused, "") == pytest.approx([200e-6, -190e-6, 10e-6], rel=1e-6, abs=0)
    with pytest.raises(loop.SimulationError, match="xsw_dn"):
        loop.pump_output({names["up"]: up}, "")


def probe_vectors(first_edge, stop=40e-9, step=2e-12):
    time = np.arange(0, stop, step)
    fb = np.where((time > first_edge) & ((time - first_edge) % loop.PERIOD < loop.PERIOD / 2), 1.8, 0.0)
    return {"time": time, "v(fb)": fb}


def test_probe_edge_of_a_known_divider():
    assert loop.probe_edge(probe_vectors(3.4e-9), 1.8, 40e-9) == pytest.approx(3.4e-9, abs=3e-12)
    assert loop.probe_edge(probe_vectors(7.9e-9), 1.8, 40e-9) == pytest.approx(7.9e-9, abs=3e-12)


def test_probe_edge_without_a_divider_edge_or_its_vector_fails():
    vectors = probe_vectors(3.4e-9)
    with pytest.raises(loop.SimulationError, match="no edge"):
        loop.probe_edge(vectors | {"v(fb)": np.zeros_like(vectors["time"])}, 1.8, 40e-9)
    with pytest.raises(KeyError):
        loop.probe_edge({"time": vectors["time"]}, 1.8, 40e-9)


def test_edge_probe_reaches_one_fb_cycle_past_the_reset_release():
    assert loop.RELEASE + loop.PERIOD < loop.EDGE_PROBE_STOP < loop.RELEASE + 2 * loop.PERIOD


def test_count_run_ends_just_past_its_counted_cycles(tmp_path):
    ref_delay = 3.7e-9
    stop = loop.count_stop(ref_delay)
    last = ref_delay + loop.COUNTED * loop.PERIOD + loop.EDGE_DELAY
    assert last + 1e-9 < stop < last + loop.PERIOD / 2
    text, sources = loop.count_deck(corner(tmp_path), 13, 0.9, ref_delay, {})
    assert f".tran {loop.STEP:.4g} {stop:g} 0 {loop.STEP:.4g}" in text
    assert ".save " + " ".join(loop.count_saved(sources)) + "\n" in text
    assert "i(v.xpll.vsupply_xbias)" in loop.count_saved(sources)


def test_count_deck_feeds_each_block_from_its_own_source(tmp_path):
    text, sources = loop.count_deck(corner(tmp_path), 13, 0.9, 3.7e-9, {})
    assert "slake_pll.spice" not in text
    assert "xpfd vdd_xpfd vss ref fb up upb dn dnb pfd\nvsupply_xpfd vdd vdd_xpfd 0\n" in text
    assert "xfilter vss vctrl vmid hold holdb loop_filter\n" in text and "xfilter" not in sources
    assert sources["xcoil"] == "vsupply_xcoil" and len(sources) == 11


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
    assert trace.divide_ratio() == pytest.approx(32)
    assert trace.correction_sign(70e6) == 1
    assert trace.power(loop.POWER_CYCLES) == pytest.approx(1.71 * 13e-3, rel=1e-6, abs=0)
    with pytest.raises(loop.SimulationError, match="pump"):
        trace.pump_current(0.0)
    with pytest.raises(loop.SimulationError, match="supply source"):
        trace.block_powers(loop.POWER_CYCLES)

    sources = {"xpfd": "vsupply_xpfd", "xvco": "vsupply_xvco"}
    blocks = vectors | {"i(v.xpll.vsupply_xpfd)": np.full_like(time, 4e-3), "i(v.xpll.vsupply_xvco)": np.full_like(time, 9e-3)}
    powers, total = loop.count_trace(corner(tmp_path), blocks, sources).block_powers(loop.POWER_CYCLES)
    assert powers == pytest.approx({"pfd": 1.71 * 4e-3, "vco": 1.71 * 9e-3}, rel=1e-9, abs=0)
    assert total == pytest.approx(1.71 * 13e-3, rel=1e-9, abs=0)
    short = blocks | {"i(v.xpll.vsupply_xvco)": np.full_like(time, 8e-3)}
    with pytest.raises(loop.SimulationError, match="apart"):
        loop.count_trace(corner(tmp_path), short, sources).block_powers(loop.POWER_CYCLES)


def divided(ratio, tank_hz, step=5e-12, cycles=12):
    """A tank difference at tank_hz and an fb edge every ratio tank cycles, half a tank cycle off its crossings."""
    time = np.arange(0, cycles * ratio / tank_hz, step)
    phase = tank_hz * time
    fb = np.where(np.mod(phase - 0.5, ratio) < ratio / 2, 1.8, 0.0)
    return time, 0.4 * np.sin(2 * np.pi * phase), fb


def test_divide_ratio_counts_tank_edges_between_fb_edges():
    # a tank 1 % fast of 3.2 GHz read 32.3 against the reference, and reads 32 between its own fb edges
    time, tank, fb = divided(32, 1.01 * loop.TARGET_HZ)
    assert loop.divide_ratio(time, tank, fb, 0.9) == 32
    time, tank, fb = divided(31, loop.TARGET_HZ)
    assert loop.divide_ratio(time, tank, fb, 0.9) == 31
    time, tank, fb = divided(64, loop.TARGET_HZ)
    assert loop.divide_ratio(time, tank, fb, 0.9) == 64


def test_divide_ratio_without_enough_fb_edges_or_with_a_garbled_input_fails():
    time, tank, fb = divided(32, loop.TARGET_HZ, cycles=10)
    with pytest.raises(loop.SimulationError, match="fb edges"):
        loop.divide_ratio(time, tank, fb, 0.9)
    time, tank, fb = divided(32, loop.TARGET_HZ)
    with pytest.raises(loop.SimulationError):
        loop.divide_ratio(time, None, fb, 0.9)
    with pytest.raises(ValueError):
        loop.divide_ratio(time, np.where(time > 20e-9, np.nan, tank), fb, 0.9)
    with pytest.raises(ValueError):
        loop.divide_ratio(time, tank[:-1], fb, 0.9)


FIRST_EDGE = 3.4e-9
TAU = 0.4e-6
WINDOW_TIME = loop.WINDOW * loop.PERIOD


class SteppedRun:
    """Phase errors errors(t) at every reference edge up to each stop."""

    def __init__(self, errors):
        self.errors, self.stops = errors, []

    def advance(self, stop):
        self.stops.append(stop)
        edges = np.arange(FIRST_EDGE, stop, loop.PERIOD)
        return SimpleNamespace(edges=edges, errors=self.errors(edges - FIRST_EDGE))


def tail_drift(errors, stop):
    edges = np.arange(FIRST_EDGE, stop, loop.PERIOD)
    return measure.settle_drift(errors(edges - FIRST_EDGE))


def test_a_settled_run_ends_at_its_first_stop():
    errors = lambda time: 12e-12 + 290e-12 * (1.33 * np.exp(-time / 0.1e-6) - 0.33 * np.exp(-time / TAU))
    run = SteppedRun(errors)
    rule, added = loop.settle(run.advance, 2.3e-6, TAU)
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
    rule, added = loop.settle(run.advance, stop, TAU)
    assert run.stops == pytest.approx([stop, stop + WINDOW_TIME], rel=1e-9)
    assert added == 1 and rule.settled
    assert abs(rule.drift) == pytest.approx(0.804e-12, rel=1e-2)
    assert rule.trace.edges[-1] > stop
    last = rule.trace.edges[-loop.WINDOW:] - FIRST_EDGE
    assert rule.final_error() == pytest.approx(errors(last).mean(), rel=1e-9)
    assert 12e-12 < rule.final_error() < 15e-12


def test_a_run_that_never_settles_stops_at_the_count_of_added_windows():
    # 0.1 ps a cycle, so 2 ps between windows however long it runs
    run = SteppedRun(lambda time: 15e-12 + 0.1e-12 * time / loop.PERIOD)
    stop = 2.0e-6
    with pytest.raises(loop.SimulationError, match=r"not settled at 2.600 us .*drift 2.00 ps.*all 3 windows added"):
        loop.settle(run.advance, stop, TAU, windows=3)
    assert run.stops == pytest.approx([stop + index * WINDOW_TIME for index in range(4)], rel=1e-9)


def test_the_deck_runs_to_the_last_window_that_settle_may_ask_for():
    run = SteppedRun(lambda time: 15e-12 + 0.1e-12 * time / loop.PERIOD)
    with pytest.raises(loop.SimulationError, match=f"all {loop.ADDED_WINDOWS} windows added"):
        loop.settle(run.advance, 2.0e-6, TAU)
    assert len(run.stops) == loop.ADDED_WINDOWS + 1
    assert run.stops[-1] == pytest.approx(loop.last_stop(2.0e-6), rel=1e-12)
    assert loop.last_stop(2.0e-6) == pytest.approx(2.0e-6 + loop.ADDED_WINDOWS * WINDOW_TIME, rel=1e-12)


def test_a_slow_run_that_settles_on_its_last_window_is_taken():
    # drift 1.6 ps at the first stop, falling by e^-0.2 a window, so 1 ps or less after three windows
    stop, slow = 2.0e-6, 1.0e-6
    unit = lambda time: np.exp(-time / slow)
    errors = lambda time: 15e-12 - 1.6e-12 / abs(tail_drift(unit, stop)) * unit(time)
    run = SteppedRun(errors)
    rule, added = loop.settle(run.advance, stop, TAU, windows=3)
    assert added == 3 and rule.settled and abs(rule.drift) <= 1e-12
    with pytest.raises(loop.SimulationError, match="all 2 windows added"):
        loop.settle(SteppedRun(errors).advance, stop, TAU, windows=2)


def test_a_bench_whose_run_never_settles_exits_non_zero_without_a_figure(capsys):
    run = SteppedRun(lambda time: -20e-12 - 0.1e-12 * time / loop.PERIOD)

    def main():
        rule, _ = loop.settle(run.advance, 2.0e-6, TAU)
        print(f"phase_error_ps = {rule.phase_error() * 1e12:.2f}")

    with pytest.raises(SystemExit) as stopped:
        loop.run_bench("loop", main)
    assert isinstance(stopped.value.code, str) and stopped.value.code.startswith("loop: the settling run is not settled")
    assert capsys.readouterr().out == ""


def test_a_run_too_short_for_the_rule_fails():
    run = SteppedRun(lambda time: np.full(time.shape, 15e-12))
    with pytest.raises(loop.SimulationError, match="reference edges"):
        loop.settle(run.advance, 0.4e-6, TAU)


def step_trace(model, start=300e-12, final=12e-12, cycles=600):
    edges = FIRST_EDGE + loop.PERIOD * np.arange(cycles)
    errors = final + (start - final) * loop.transfer.phase_step_response(model, edges - edges[0])
    return SimpleNamespace(edges=edges, errors=errors, start_error=lambda: float(errors[0]))


def test_step_error_of_a_run_that_follows_the_model_and_of_one_that_does_not():
    model = loop.loop_parameters(INPUTS)
    rule = loop.Settling(step_trace(model), TAU)
    assert rule.step_error(model) < 0.01
    doubled = loop.dataclasses.replace(model, pump_up_a=2 * model.pump_up_a, pump_dn_a=2 * model.pump_dn_a)
    assert rule.step_error(doubled) > 5
    assert loop.Settling(step_trace(doubled), TAU).step_error(model) > 5
    # fb leading instead of lagging: the same response about the settled error, mirrored
    assert loop.Settling(step_trace(model, start=-300e-12), TAU).step_error(model) < 0.01


def test_step_error_of_a_garbled_trace_or_the_pump_current_without_a_pump_trace_fails(tmp_path):
    model = loop.loop_parameters(INPUTS)
    trace = step_trace(model)
    trace.errors[30] = np.nan
    with pytest.raises(ValueError, match="finite"):
        loop.Settling(trace, TAU).step_error(model)
    vectors = {"time": np.arange(0, 60 * loop.PERIOD, 50e-12)}
    ref = np.where((vectors["time"] % loop.PERIOD) < loop.PERIOD / 2, 1.8, 0.0)
    trace = loop.Trace(corner(tmp_path), vectors["time"], ref, ref, np.full_like(ref, 0.9))
    with pytest.raises(loop.SimulationError, match="no pump current"):
        loop.Settling(trace, TAU).pump_current()


def test_the_divider_edge_rises_in_the_time_asked():
    width = loop.edge_width(70e-12)
    time = np.linspace(-1e-9, 1e-9, 200001)
    edge = 0.5 * (1 + np.tanh(np.sin(2 * np.pi * loop.REFERENCE_HZ * time) / width))
    rise = time[np.argmax(edge > 0.9)] - time[np.argmax(edge > 0.1)]
    assert rise == pytest.approx(70e-12, rel=1e-3)
    assert loop.EDGE_RISE >= 5 * loop.BEHAVIOURAL_STEP and loop.BEHAVIOURAL_STEP <= 10e-12


def test_behavioural_deck_runs_at_its_step_and_leaves_the_run_to_the_session(tmp_path):
    text = loop.behavioural_deck(corner(tmp_path), ((0.85, 3.19e9), 80e6, 1.2e-12), 0.85, 7e-9, 7.25e-9, 6e-6, {}, 90e-12, step=5e-12)
    assert ".tran 5e-12 6e-06 0 5e-12\n" in text
    assert f"/{loop.edge_width(loop.EDGE_RISE):.4g}))" in text
    control = text[text.index(".control"):text.index(".endc")]
    assert "set num_threads=1" in control and "run" not in control.split() and "write" not in control


def test_behavioural_deck_drives_fb_through_the_dividers_output_stage(tmp_path):
    text = loop.behavioural_deck(corner(tmp_path), ((0.85, 3.19e9), 80e6, 1.2e-12), 0.85, 7e-9, 7.25e-9, 2e-6, {}, 150e-12)
    assert "(time-6.85e-09)" in text
    assert "xfb_edge fb_slow 0 0 vdd vdd div8 sky130_fd_sc_hd__buf_1" in text
    assert "xfb_out div8 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2" in text


def test_stage_deck_times_fb_from_the_source_crossing(tmp_path):
    text = loop.stage_deck(corner(tmp_path))
    assert "(time-1e-09)" in text and "xpfd vdd 0 ref fb up upb dn dnb pfd" in text
    assert "meas tran stage_fb when v(fb)=0.855 rise=1" in text
    assert "let stage_delay = stage_fb - 1e-09" in text
