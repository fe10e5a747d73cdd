import subprocess

import numpy as np
import pytest

import measure
import supplies
from simulate import SimulationError

TOP = """* two loads and a divider without a supply pin
.subckt load vdd vss value=1k
r1 vdd vss {value}
.ends

.subckt top vdd vss out
xheavy vdd vss load value=1k
xlight vss
+ vdd load value=4k
xtap out vss load value=2k
.ends
"""


def test_split_supply_feeds_each_block_on_the_supply_through_its_own_source():
    text, sources = supplies.split_supply(TOP, "top")
    assert sources == {"xheavy": "vsupply_xheavy", "xlight": "vsupply_xlight"}
    lines = text.splitlines()
    assert lines[0] == ".subckt top vdd vss out" and lines[-1] == ".ends"
    assert "xheavy vdd_xheavy vss load value=1k" in lines
    assert "vsupply_xheavy vdd vdd_xheavy 0" in lines
    assert "xlight vss vdd_xlight load value=4k" in lines
    assert "xtap out vss load value=2k" in lines
    assert "r1 vdd vss {value}" not in lines


def test_each_block_draws_its_own_power_in_ngspice(tmp_path):
    top, sources = supplies.split_supply(TOP, "top")
    saved = ["i(vdd)"] + [supplies.source_vector(instance, sources, "xtop") for instance in sources]
    deck = "\n".join(["* split supply", TOP.split(".subckt top")[0], top, "vdd vdd 0 1.8", "xtop vdd 0 0 top",
                      ".tran 1n 10n", ".control", "set num_threads=1", "run", "set filetype=binary",
                      "write run.raw " + " ".join(saved), ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = measure.read_raw(tmp_path / "run.raw")

    powers = supplies.block_powers(vectors, sources, "xtop", 1.8, 2e-9, 8e-9)
    assert powers == pytest.approx({"heavy": 1.8 ** 2 / 1e3, "light": 1.8 ** 2 / 4e3}, rel=1e-6, abs=0)
    total = measure.average_power(vectors["time"], vectors["i(vdd)"], 1.8, 2e-9, 8e-9)
    assert supplies.checked_sum(powers, total) == pytest.approx(1.8 ** 2 * 1.25e-3, rel=1e-6, abs=0)


def test_a_top_level_without_its_supply_pin_fails():
    with pytest.raises(SimulationError, match="no vdd pin"):
        supplies.split_supply(TOP.replace(".subckt top vdd vss out", ".subckt top vss out"), "top")


def test_a_top_level_whose_supply_pin_is_renamed_fails():
    renamed = TOP.replace(".subckt top vdd vss out", ".subckt top vccd vss out").replace("xheavy vdd", "xheavy vccd")
    with pytest.raises(SimulationError, match="no vdd pin"):
        supplies.split_supply(renamed, "top")


def test_a_missing_top_level_a_device_on_the_supply_or_no_block_on_it_fails():
    with pytest.raises(SimulationError, match="no .subckt slake_pll"):
        supplies.split_supply(TOP)
    with pytest.raises(SimulationError, match="outside any block"):
        supplies.split_supply(TOP.replace("xtap out", "cdecouple vdd vss 1p\nxtap out"), "top")
    with pytest.raises(SimulationError, match="no instance on vdd"):
        supplies.split_supply(".subckt top vdd vss\nxtap a vss load\n.ends\n", "top")
    with pytest.raises(SimulationError, match="no .ends"):
        supplies.split_supply(".subckt top vdd vss\nxa vdd vss load\n", "top")


def test_the_project_top_level_gives_every_supplied_instance_a_source():
    _, sources = supplies.top_level(supplies.Path(__file__).resolve().parent.parent / "circuits" / "slake_pll.spice")
    assert {"xbias", "xpump", "xvco", "xcoil", "xtspc"} <= set(sources) and "xfilter" not in sources


def test_block_powers_without_a_source_current_and_a_sum_off_the_total_fail():
    time = np.linspace(0, 1e-8, 11)
    vectors = {"time": time, "i(v.xtop.vsupply_xheavy)": np.full(11, 1e-3)}
    sources = {"xheavy": "vsupply_xheavy", "xlight": "vsupply_xlight"}
    with pytest.raises(SimulationError, match="vsupply_xlight"):
        supplies.block_powers(vectors, sources, "xtop", 1.8, 0, 1e-8)
    powers = {"heavy": 1.8e-3, "light": 0.9e-3}
    assert supplies.checked_sum(powers, 2.7e-3 * (1 + 0.5 * supplies.SUM_TOLERANCE)) == pytest.approx(2.7e-3)
    with pytest.raises(SimulationError, match="apart"):
        supplies.checked_sum(powers, 2.7e-3 * (1 + 2 * supplies.SUM_TOLERANCE))
    with pytest.raises(SimulationError, match="apart"):
        supplies.checked_sum(powers, 5.4e-3)
