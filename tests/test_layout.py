import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
import vco_core  # noqa: E402

EXTRACTED = """* vco_core, extracted by Magic
.subckt vco_core tank_p bank vss band
X0 vss band bank vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.45 ps=10.29 w=10 l=0.15
X1 bank band vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X2 vss band bank vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X3 bank band vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.45 ps=10.29 w=5 l=0.15
X4 tank_p bank sky130_fd_pr__cap_mim_m3_1 l=4.43 w=4.43
X5 tank_p bank sky130_fd_pr__cap_mim_m3_1 l=4.43 w=4.43
X6 bank vss vss sky130_fd_pr__res_high_po_0p35 l=12
Cw0 bank tank_p 4.0f
Cw1 tank_p bank 1.0e-15
Cw2 bank vss 3e-15
.ends vco_core
"""


def merged_lines():
    return merge_fingers.merge(EXTRACTED).splitlines()


def test_parallel_fingers_become_one_device_with_their_junctions_by_net():
    devices = [line for line in merged_lines() if line.startswith("XM")]
    assert len(devices) == 2
    three = next(line for line in devices if "nf=3" in line)
    nets = three.split()[1:5]
    values = dict(field.split("=") for field in three.split()[6:])
    assert float(values["w"]) == pytest.approx(30)
    # vss is the source of X1 and the drain of X0 and X2: 2.9 + 1.65 + 1.45
    area = {nets[0]: float(values["ad"]), nets[2]: float(values["as"])}
    assert area["vss"] == pytest.approx(6.0)
    assert area["bank"] == pytest.approx(1.45 + 1.45 + 1.45)
    assert next(line for line in devices if "nf=1" in line).split()[1:5] == ["bank", "band", "vss", "vss"]


def test_mim_units_take_m_and_lose_the_overlap_magic_counts_twice():
    lines = merged_lines()
    assert any(re.match(r"XU\d+ tank_p bank sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 m=2$", line) for line in lines)
    overlap = 2 * (4.43 - 0.39) ** 2 * 84.03e-18
    wiring = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("CW")}
    assert wiring[("bank", "tank_p")] == pytest.approx(5e-15 - overlap, rel=1e-6, abs=0)
    assert wiring[("bank", "vss")] == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert any(line.startswith("X6 ") for line in lines)


def test_wiring_below_the_overlap_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("Cw0 bank tank_p 4.0f", "Cw0 bank tank_p 0.5f"))


@pytest.mark.parametrize("text", ["* nothing here\n", EXTRACTED.replace("Cw2 bank vss 3e-15", "Cw2 bank vss"),
                                  EXTRACTED.replace("w=5 l=0.15", "w=five l=0.15"),
                                  EXTRACTED.replace("sky130_fd_pr__res_high_po_0p35", "res")])
def test_a_netlist_that_cannot_be_read_fails(text):
    with pytest.raises((ValueError, KeyError)):
        merge_fingers.merge(text)


def magic_rules(model):
    """The rules that Magic's full deck flags on one lone varactor finger drawn by the kit's generator."""
    script = "\n".join([f"set cell [magic::gencell_makecell sky130::{model} w 2 l 0.18 nf 1 guard 0]", "load $cell",
                        "select top cell", "drc style drc(full)", "drc check", "drc catchup",
                        "puts \"RULES [join [dict keys [drc listall why]] |]\"", "quit -noprompt", ""])
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc)], input=script, capture_output=True,
                          text=True, timeout=120)
    found = [line for line in done.stdout.splitlines() if line.startswith("RULES ")]
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    return {re.search(r"\(([^()]*)\)$", rule).group(1) for rule in found[0][6:].split("|") if rule}


def test_magic_flags_every_lone_lvt_varactor_for_an_uncontacted_tap():
    # the lone cell also lacks the met1 area that the core's pads give it
    assert magic_rules("sky130_fd_pr__cap_var_lvt") == {"licon.16", "met1.6"}
    assert magic_rules("sky130_fd_pr__cap_var_hvt") == {"met1.6"}


def test_current_limits_come_from_the_kit_lef_at_90_c():
    limits = vco_core.lef_limits()
    assert limits[("via", "DC")] == pytest.approx(0.29)
    assert limits[("via2", "DC")] == pytest.approx(0.48)
    assert limits[("met1", "DC")] == pytest.approx(2.8)
    assert 0.2 < vco_core.DERATE < 0.5


def test_wiring_file_has_a_line_of_tank_lines_and_one_of_branches_in_si_units():
    keys = ["fixed", "det", "hi", "lo", "bank0", "bank1", "bank2", "bank3", "bank4"]
    rise = lambda temp: 1 + 3.5e-3 * (temp - 27) - 7.6e-7 * (temp - 27) ** 2
    temps = [({key: (0.1 * (index + 1) * rise(temp), 1e-11 * (index + 1), 1e-13) for index, key in enumerate(keys)},
              (0.07 * rise(temp), 1.2e-11)) for temp in (27, 77, -23)]
    first, second, third = vco_core.wiring_text(temps).splitlines()
    assert first == "* written by layout/vco_core.py from the drawn tank lines and branches"
    assert re.fullmatch(r"\.param tank_line_l_p=\S+ tank_line_r_p=\S+ tank_line_l_n=\S+ tank_line_r_n=\S+ "
                        r"tank_line_tc1=\S+ tank_line_tc2=\S+", second)
    branches = " ".join(f"branch_l_{key}=\\S+ branch_r_{key}=\\S+" for key in
                        ["fixed", "det", "gate_hi", "gate_lo", "bank0", "bank1", "bank2", "bank3", "bank4"])
    assert re.fullmatch(rf"\.param {branches} branch_tc1=\S+ branch_tc2=\S+", third)
    values = dict(field.split("=") for field in (second + third).replace(".param", "").split())
    assert float(values["tank_line_l_n"]) == pytest.approx(1.2e-11, rel=1e-3, abs=0)
    assert float(values["tank_line_tc2"]) == pytest.approx(-7.6e-7, rel=1e-3, abs=0)
    assert float(values["branch_l_gate_lo"]) == pytest.approx(4e-11, rel=1e-3, abs=0)
    assert float(values["branch_r_bank4"]) == pytest.approx(0.9, rel=1e-3, abs=0)
    assert float(values["branch_tc1"]) == pytest.approx(3.5e-3, rel=1e-3, abs=0)


def test_coplanar_sheets_take_less_inductance_the_wider_they_are():
    assert vco_core.elliptic(0.0) == pytest.approx(math.pi / 2)
    # equal strips and gaps give k = 1/3, with K(1/3) = 1.61739 and K(0.94281) = 2.52863
    assert vco_core.sheet_loop(1.0, 1.0) == pytest.approx(vco_core.MU0 * 1.61739 / 2.52863, rel=1e-4)
    assert vco_core.sheet_loop(60.0, 2.0) < vco_core.sheet_loop(20.0, 2.0) < vco_core.sheet_loop(5.0, 2.0)
    assert vco_core.crossing(30.0, 2.0) == pytest.approx(vco_core.MU0 * 2.0 / 34.0)


def test_kit_resistances_come_with_their_temperature_coefficients():
    assert vco_core.kit_metal("met3") == pytest.approx((0.047, 3.424e-3, vco_core.kit_metal("met3")[2]))
    assert vco_core.kit_metal("via1")[0] == pytest.approx(4.5)
    assert vco_core.kit_metal("via4")[:2] == pytest.approx((0.38, 1.77e-3))
    assert vco_core.sheet("met5", 125) > vco_core.sheet("met5", 27)


def test_coupling_sums_the_merged_wiring_between_two_nets(tmp_path, capsys):
    merged = tmp_path / "merged.spice"
    merged.write_text(".subckt vco_core hold band0 tank_p tank_n tail\nCW0 hold band0 4e-16\nCW1 band0 hold 1e-16\n"
                      "CW2 tank_p tail 3e-15\nCW3 tank_n tail 3e-15\n.ends vco_core\n")
    vco_core.coupling(merged)
    out = capsys.readouterr().out
    assert "hold to band0: 0.500 fF" in out
    assert "gate to tail, xpair_p (tank_n) and xpair_n (tank_p): 3.00 and 3.00 fF, 0.00 % apart" in out
