import numpy as np
import pytest

import blocks
import test_blocks_measure


def write_columns(path, time, *columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table)


def pump_waves(up_current=200e-6, dn_current=190e-6, reset=0.21e-9, step=2e-12):
    reference, feedback = blocks.pump_schedule()
    time = np.arange(0, reference[-1] + 5e-9, step)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    current = np.zeros_like(time)
    for ref, fb in zip(reference, feedback):
        first = min(ref, fb)
        end = max(ref, fb) + reset
        up[(time >= ref) & (time < end)] = 1.8
        dn[(time >= fb) & (time < end)] = 1.8
        current[(time >= ref) & (time < fb)] = up_current
        current[(time >= fb) & (time < ref)] = -dn_current
        assert first < end
    return time, up, dn, current


def test_pump_figures_of_known_pulses(tmp_path):
    time, up, dn, current = pump_waves()
    write_columns(tmp_path / "pump.txt", time, up, dn, current)
    found = blocks.pump_figures(tmp_path, 1.8)
    assert found["reset_up"] == pytest.approx(0.21e-9, abs=5e-12)
    assert found["reset_dn"] == pytest.approx(0.21e-9, abs=5e-12)
    assert found["pump_up"] == pytest.approx(200e-6, rel=1e-6)
    assert found["pump_dn"] == pytest.approx(190e-6, rel=1e-6)


def test_pump_figures_fail_when_the_pump_runs_backwards(tmp_path):
    time, up, dn, current = pump_waves()
    write_columns(tmp_path / "pump.txt", time, up, dn, -current)
    with pytest.raises(ValueError):
        blocks.pump_figures(tmp_path, 1.8)


def test_pump_figures_fail_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        blocks.pump_figures(tmp_path, 1.8)


def test_tank_frequency_of_a_sine(tmp_path):
    time = np.arange(0, blocks.TUNING_STOP, 2e-12)
    wave = 0.4 * np.sin(2 * np.pi * 3.21e9 * time)
    write_columns(tmp_path / "tank.txt", time, 1.8 + wave, 1.8 - wave)
    assert blocks.tank_frequency(tmp_path / "tank.txt", blocks.TUNING_STOP) == pytest.approx(3.21e9, rel=2e-4)


def test_tank_frequency_fails_when_the_oscillator_stops(tmp_path):
    time = np.arange(0, blocks.TUNING_STOP, 2e-12)
    wave = np.where(time < blocks.TUNING_STOP - 3e-9, 0.4 * np.sin(2 * np.pi * 3.21e9 * time), 0.0)
    write_columns(tmp_path / "tank.txt", time, 1.8 + wave, 1.8 - wave)
    with pytest.raises(ValueError):
        blocks.tank_frequency(tmp_path / "tank.txt", blocks.TUNING_STOP)


def test_kicks_cover_the_cycle():
    period = 1 / 3.2e9
    times = blocks.kick_times(period)
    assert np.all(np.diff(times) > (blocks.KICK_SPACING - 1) * period)
    fractions = np.sort(np.mod(times - blocks.KICK_START, period) / period)
    assert np.max(np.diff(fractions)) < 2.0 / blocks.KICKS


@pytest.mark.parametrize("error", [-0.004, 0.004])
def test_kicks_cover_the_cycle_with_a_period_error(error):
    actual = 1 / 3.2e9 * (1 + error)
    fractions = np.sort(np.mod(blocks.kick_times(1 / 3.2e9) - blocks.KICK_START, actual) / actual)
    gaps = np.diff(np.concatenate((fractions, [fractions[0] + 1])))
    assert np.max(gaps) < 1 / (2 * blocks.HARMONICS)


def test_kick_phases_step_out_both_ways():
    assert [blocks.kick_fraction(index) * blocks.KICKS for index in range(5)] == pytest.approx([0, 1, 19, 2, 18])


def test_vco_groups_and_signs():
    assert blocks.vco_group("onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_01v8", -1.0) == ("pair", -1.0)
    assert blocks.vco_group("onoise.m.xvco.xpair_n.msky130_fd_pr__nfet_01v8", -1.0) == ("pair", 1.0)
    assert blocks.vco_group("onoise.m.xvco.xtail_main.msky130_fd_pr__nfet_01v8", -1.0) == ("tail", -1.0)
    assert blocks.vco_group("onoise_q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", 1.0) == ("tail_reference", 1.0)
    assert blocks.vco_group("onoise_r.xvco.xrb_hi_p.rbody", 1.0) == ("other", 1.0)


def test_phase_noise_file(tmp_path):
    path = tmp_path / "phase_noise.csv"
    blocks.write_phase_noise(path, np.array([1e4, 1e6]), {"vco_pair": np.array([-80.0, -120.0]),
                                                         "total": np.array([-79.5, -119.0])})
    rows = np.genfromtxt(path, delimiter=",", names=True)
    assert rows.dtype.names == ("offset_hz", "vco_pair_dbc_per_hz", "total_dbc_per_hz")
    assert list(rows["vco_pair_dbc_per_hz"]) == [-80.0, -120.0]


def detector_waves(limit, step=5e-12):
    stop = blocks.DETECT_FIRST + len(blocks.DETECT_WIDTHS) * blocks.DETECT_PERIOD
    time = np.arange(0, stop, step)
    up = np.zeros_like(time)
    slip = np.zeros_like(time)
    for index, width in enumerate(blocks.DETECT_WIDTHS):
        start = blocks.DETECT_FIRST + index * blocks.DETECT_PERIOD
        up[(time >= start) & (time < start + width)] = 1.8
        after = (time >= start + 1.5e-9) & (time < start + blocks.DETECT_PERIOD + 1.5e-9)
        slip[after] = 1.8 if width > limit else 0.0
    return time, up, slip


def test_detector_threshold_of_known_pulses(tmp_path):
    time, up, slip = detector_waves(0.73e-9)
    write_columns(tmp_path / "detect.txt", time, up, slip)
    assert blocks.detector_threshold(tmp_path, 1.8) == pytest.approx(0.725e-9, abs=6e-12)


def test_detector_threshold_fails_when_slip_stays_high(tmp_path):
    time, up, slip = detector_waves(0.0)
    write_columns(tmp_path / "detect.txt", time, up, slip)
    with pytest.raises(ValueError):
        blocks.detector_threshold(tmp_path, 1.8)


def write_raw(path, names, table):
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {table.shape[0]}", "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def write_admittance(path, frequency, admittance):
    names = ["frequency", "yr", "yi"]
    header = ["Title: * test", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(names)}",
              f"No. Points: {frequency.size}", "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.zeros((frequency.size, len(names), 2))
    table[:, 0, 0] = frequency
    table[:, 1, 0] = admittance.real
    table[:, 2, 0] = admittance.imag
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def tank(frequency, capacitance, inductance=2e-9):
    omega = 2 * np.pi * frequency
    return 2e-3 + 1j * (omega * capacitance - 1 / (omega * inductance))


def gate_levels(upper, lower):
    return (f"v(xvco.gate_hi_p) = {upper}\nv(xvco.gate_hi_n) = {upper}\n"
            f"v(xvco.gate_lo_p) = {lower}\nv(xvco.gate_lo_n) = {lower}\n")


def resonance(capacitance):
    return 1 / (2 * np.pi * np.sqrt(2e-9 * capacitance))


def varactor_runs(folder, gate_moved=0.03, supply_capacitance=1e-15):
    frequency = np.linspace(2.5e9, 4.2e9, 701)
    base = 1.24e-12
    # vctrl up by 20 mV takes 2 fF, the upper gates up by gate_moved add 3 fF, the supply step adds its own share
    for name, capacitance in (("base", base), ("vctrl", base - 2e-15), ("gate", base + 3e-15),
                              ("supply", base + supply_capacitance)):
        write_admittance(folder / f"{name}.raw", frequency, tank(frequency, capacitance))
    (folder / "base.txt").write_text(gate_levels(1.50, 0.69))
    (folder / "gate.txt").write_text(gate_levels(1.50 + gate_moved, 0.69))
    (folder / "supply.txt").write_text(gate_levels(1.50, 0.69))
    return base


def test_varactor_split_of_known_resonances(tmp_path):
    base = varactor_runs(tmp_path)
    small_gain = (resonance(base - 2e-15) - resonance(base)) / 0.02
    upper, lower, direct = blocks.varactor_split(tmp_path, 2 * small_gain)
    expected = (resonance(base + 3e-15) - resonance(base)) / 0.03 * 2
    assert upper == pytest.approx(expected, rel=2e-3)
    assert lower == pytest.approx(-2 * small_gain - expected, abs=4e-3 * small_gain)
    assert direct == pytest.approx((resonance(base + 1e-15) - resonance(base)) / blocks.SUPPLY_STEP, rel=1e-2)
    assert upper < 0 < small_gain


def test_varactor_split_fails_when_the_gates_do_not_move(tmp_path):
    varactor_runs(tmp_path, gate_moved=0.0)
    with pytest.raises(ValueError):
        blocks.varactor_split(tmp_path, 80e6)


def test_levels_ready_of_known_traces(tmp_path):
    time = np.linspace(0, blocks.ENABLE_STOP, 8001)
    after = np.clip(time - blocks.BIAS_ON - 0.5e-6, 0, None)
    # the upper level settles last, the lower one first
    upper = 1.5 * (1 - np.exp(-after / 0.4e-6))
    lower = 0.69 * (1 - np.exp(-after / 0.1e-6))
    write_columns(tmp_path / "enable.txt", time, upper, lower)
    ready = blocks.levels_ready(tmp_path / "enable.txt")
    assert ready == pytest.approx(0.5e-6 + 0.4e-6 * np.log(1.5 / blocks.LEVEL_TOLERANCE), abs=3e-9)
    write_columns(tmp_path / "swapped.txt", time, lower, upper)
    assert blocks.levels_ready(tmp_path / "swapped.txt") == pytest.approx(ready, abs=3e-9)


def test_levels_ready_fails_on_a_level_still_moving_or_a_missing_trace(tmp_path):
    time = np.linspace(0, blocks.ENABLE_STOP, 801)
    write_columns(tmp_path / "enable.txt", time, 1e5 * time, np.full_like(time, 0.69))
    with pytest.raises(ValueError):
        blocks.levels_ready(tmp_path / "enable.txt")
    write_columns(tmp_path / "short.txt", time, np.full_like(time, 1.5))
    with pytest.raises(ValueError):
        blocks.levels_ready(tmp_path / "short.txt")


def test_enable_deck_raises_the_vco_after_the_bias_wait(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    corner = blocks.Corner("tt", "tt", 1.8, 27.0, header, netlist, tmp_path)
    text = blocks.enable_deck(corner, 13, 0.9)
    assert "ikick" not in text and ".ic " not in text
    assert "xcoil" not in text and "xdiv " not in text and "vtank_p tank_p 0 1.8" in text
    assert "pwl(0 0 1e-08 0 1.01e-08 1.8)" in text
    assert "pwl(0 0 5.1e-07 0 5.101e-07 1.8)" in text
    assert " vco_en ibn_vco " in text and "xbias vdd 0 en " in text


PORTS = ({"ibn_vco": 20e-6, "ibn_amp": 20e-6, "ibn_div1": 25e-6, "ibn_buf": 20e-6}, 1.2, 1.0)


def test_load_deck_steps_vctrl_both_ways_about_the_lock_point(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    corner = blocks.Corner("tt", "tt", 1.8, 27.0, header, netlist, tmp_path)
    text = blocks.load_deck(corner, 13, 0.9, PORTS)
    assert ("vctrl vctrl 0 pwl(0 0.9 3.5e-08 0.9 3.6e-08 0.92 5.5e-08 0.92 5.6e-08 0.9 7.5e-08 0.9 7.6e-08 0.88 "
            "9.5e-08 0.88 9.6e-08 0.9)\n") in text
    assert ".save v(tank_p) v(tank_n) i(vctrl)\n" in text and "write load.raw v(tank_p) v(tank_n) i(vctrl)\n" in text
    assert " 1.15e-07 0 " in text and "xbias" not in text


def test_oscillator_load_reads_the_run_and_fails_on_a_short_one(tmp_path):
    points, boundaries, levels = test_blocks_measure.pattern(0.9, blocks.LOAD_STEP, blocks.LOAD_STEPS)
    assert boundaries == pytest.approx(np.append(*blocks.load_times()), abs=1e-18)
    time, current, difference = test_blocks_measure.stepped_source(points, 1.25e-12)
    write_raw(tmp_path / "load.raw", ["time", "v(tank_p)", "v(tank_n)", "i(vctrl)"],
              np.column_stack([time, difference / 2, -difference / 2, current]))
    assert blocks.oscillator_load(tmp_path, 0.9) == pytest.approx(1.25e-12, rel=5e-3, abs=0)
    short = time < 100e-9
    write_raw(tmp_path / "load.raw", ["time", "v(tank_p)", "v(tank_n)", "i(vctrl)"],
              np.column_stack([time[short], difference[short] / 2, -difference[short] / 2, current[short]]))
    with pytest.raises(ValueError, match="before"):
        blocks.oscillator_load(tmp_path, 0.9)
    (tmp_path / "load.raw").unlink()
    with pytest.raises(ValueError):
        blocks.oscillator_load(tmp_path, 0.9)


def test_disabled_deck_holds_the_top_level_as_after_reset(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    corner = blocks.Corner("tt", "tt", 1.8, 27.0, header, netlist, tmp_path)
    text = blocks.disabled_deck(corner)
    assert "slake_pll.spice" in text and "xpll vdd 0 ref band0 band1 band2 band3 band4 bias_en" in text
    low = ("band0", "band1", "band2", "band3", "bias_en", "vco_en", "pump_en", "holdb", "ref", "div_rst_n")
    for name in low:
        assert f"v{name} {name}_drive 0 0\n" in text and f"r{name} {name}_drive {name} 1k\n" in text
    for name in ("band4", "hold"):
        assert f"v{name} {name}_drive 0 1.8\n" in text and f"r{name} {name}_drive {name} 1k\n" in text
    assert ".nodeset v(xpll.tank_p)=1.8 v(xpll.tank_n)=1.8 v(xpll.vctrl)=0 v(xpll.xvco.gate_hi_p)=0" in text
    assert "v(xpll.xvco.var_hi)=0 v(xpll.xvco.var_fb)=0 v(xpll.xvco.var_lo)=0 v(xpll.xvco.vb_gate)=0\n" in text
    assert "\nop\nprint i(vdd) > supply.txt\n" in text and ".tran" not in text


def test_disabled_deck_takes_each_solver_setting(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    corner = blocks.Corner("ff", "ff", 1.89, -40.0, header, netlist, tmp_path)
    assert ".option gminsteps=0\n" in blocks.disabled_deck(corner)
    assert ".option rshunt=1e12\n" in blocks.disabled_deck(corner, "rshunt=1e12")
    assert ".option" not in blocks.disabled_deck(corner, "")


EXTRACTED_CORE = """* other cells come first
.subckt bias vdd vss ibn_vco
XM0 ibn_vco ibn_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
.subckt vco_core vdd vss tank_p tank_n vctrl
XM0 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=18
XM1 tail tank_n tank_p vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=18
XM2 vss ibn_vco tail vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=30
XM3 ibn_vco ibn_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XM4 vdd pbias drive_s vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=1 nf=50
XM5 hold pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5
XM6 ibn_vco enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XU0 tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=1
CW0 tank_p vss 1e-15
.ends vco_core
"""


def test_core_roles_from_nets():
    roles = blocks.core_roles(EXTRACTED_CORE)
    assert roles == {"xm0": ("pair", 1.0), "xm1": ("pair", -1.0), "xm2": ("tail", None),
                     "xm3": ("tail_reference", None), "xm4": ("tail_reference", None)}


def test_extracted_devices_group_by_role():
    roles = blocks.core_roles(EXTRACTED_CORE)
    assert blocks.vco_group("onoise.m.xvco.xm1.msky130_fd_pr__nfet_01v8", 1.0, roles) == ("pair", -1.0)
    assert blocks.vco_group("onoise.m.xvco.xm0.msky130_fd_pr__nfet_01v8", 1.0, roles) == ("pair", 1.0)
    assert blocks.vco_group("onoise.m.xvco.xm2.msky130_fd_pr__nfet_01v8", -1.0, roles) == ("tail", -1.0)
    assert blocks.vco_group("onoise.m.xvco.xm4.msky130_fd_pr__pfet_01v8_lvt", 1.0, roles) == ("tail_reference", 1.0)
    assert blocks.vco_group("onoise.m.xvco.xm5.msky130_fd_pr__pfet_01v8_lvt", 1.0, roles) == ("other", 1.0)
    assert blocks.vco_group("onoise.m.xbias.xm0.msky130_fd_pr__nfet_01v8", 1.0, roles) == ("tail_reference", 1.0)


def test_core_roles_need_the_core():
    with pytest.raises(ValueError):
        blocks.core_roles(".subckt bias vdd vss\n.ends\n")


def test_core_roles_match_the_schematic_names():
    text = (blocks.ROOT / "circuits" / "vco_core.spice").read_text()
    roles = blocks.core_roles(text)
    # the pair's held-off dummy fingers sit on the tail node
    named = {"xpair_p": ("pair", -1.0), "xpair_n": ("pair", 1.0), "xtail_main": ("tail", None),
             "xtail_aux": ("tail", None), "xpair_dummy": ("tail", None)}
    named |= {name: ("tail_reference", None) for name in ("xbias_main", "xaux_diode", "xdrive", "xlimit", "xmir_pb",
                                                           "xdiode_pb", "xbias_amp")}
    assert roles == named


def test_settled_lock_reads_the_neighbour_towards_vmid_and_keeps_the_nearer(monkeypatch, tmp_path):
    # the fit puts band 13 nearest the target, but its lock point lies 0.26 V below vmid and band 14's near it
    bank = {0: 3.60e9, 16: 3.18e9, 31: 2.90e9}
    at_vmid = blocks.bank_at_vmid(bank)
    fitted = int(np.argmin(np.abs(at_vmid - blocks.TARGET_HZ)))
    lock = {fitted: 0.64, fitted + 1: 0.93}
    seen = []

    def fake_band(corner, band, centre, ports, target, folder, name, settings):
        seen.append((band, name))
        return f"reading{band}", lock[band], 56e6

    monkeypatch.setattr(blocks.settled_gain, "measure_band", fake_band)
    monkeypatch.setattr(blocks.vco, "bias_ports", lambda corner, folder: None)
    band, _, reading, vctrl, gain = blocks.settled_lock(None, tmp_path, bank, 0.9)
    assert (band, reading, vctrl) == (fitted + 1, f"reading{fitted + 1}", 0.93)
    assert seen == [(fitted, "lock_gain"), (fitted + 1, f"lock_gain_band{fitted + 1:02d}")]
