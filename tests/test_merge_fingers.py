import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
VARACTOR = "sky130_fd_pr__cap_var_lvt"


def extracted(*devices):
    return "\n".join(["* cell", ".subckt cell a b g h vdd vss", *devices, ".ends cell", ""])


def finger(nets, model=NFET, length="0.15"):
    return f"{nets} {model} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l={length}"


def merged_transistors(text):
    lines = [line.split() for line in merge_fingers.merge(text).splitlines() if line.startswith("XM")]
    return [(fields[1:6], dict(field.split("=", 1) for field in fields[6:])) for fields in lines]


def test_fingers_that_differ_only_in_gate_stay_apart():
    devices = merged_transistors(extracted(f"X0 {finger('a g b vss')}", f"X1 {finger('b h a vss')}"))
    found = sorted((nets[1], values["nf"], values["w"]) for nets, values in devices)
    assert found == [("g", "1", "2"), ("h", "1", "2")]


def test_fingers_that_differ_only_in_body_stay_apart():
    devices = merged_transistors(extracted(f"X0 {finger('a g b vdd', PFET)}", f"X1 {finger('b g a a', PFET)}"))
    found = sorted((nets[3], values["nf"], values["w"]) for nets, values in devices)
    assert found == [("a", "1", "2"), ("vdd", "1", "2")]


def test_fingers_that_differ_only_in_length_stay_apart():
    devices = merged_transistors(extracted(f"X0 {finger('a g b vss')}", f"X1 {finger('b g a vss', length='0.5')}"))
    found = sorted((values["l"], values["nf"], values["w"]) for _, values in devices)
    assert found == [("0.15", "1", "2"), ("0.5", "1", "2")]


def test_parallel_fingers_merge_across_other_devices_with_drain_and_source_swapped():
    devices = merged_transistors(extracted(f"X0 {finger('a g b vss')}", f"X1 {finger('a h b vss')}",
                                           f"X2 {finger('b g a vss')}", "X3 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
                                           f"X4 {finger('a g b vss')}", f"X5 {finger('b g a vss')}",
                                           "Cw0 a b 2e-15"))
    assert len(devices) == 2
    nets, values = next(device for device in devices if device[0][1] == "g")
    assert nets == ["a", "g", "b", "vss", NFET]
    assert values["nf"] == "4" and float(values["w"]) == pytest.approx(8)
    assert float(values["ad"]) == pytest.approx(4 * 0.58) and float(values["as"]) == pytest.approx(4 * 0.58)


def merged_case():
    return merge_fingers.merge(CASE.read_text()).splitlines()


def case_transistors():
    """Each merged transistor of the case as (model, gate, body, drain and source, length) with its fingers,
    total width and junction area and perimeter by net."""
    found = []
    for line in merged_case():
        if not line.startswith("XM"):
            continue
        fields = line.split()
        drain, gate, source, body = fields[1:5]
        values = dict(field.split("=", 1) for field in fields[6:])
        junctions = {drain: (float(values["ad"]), float(values["pd"])),
                     source: (float(values["as"]), float(values["ps"]))}
        found.append(((fields[5], gate, body, tuple(sorted((drain, source))), values["l"]),
                      (int(values["nf"]), float(values["w"]), junctions)))
    return found


# the case's transistors, summed by hand
CASE_TRANSISTORS = {
    (NFET, "tank_n", "vss", ("tail", "tank_p"), "0.15"): (4, 12, {"tank_p": (1.86, 13.24), "tail": (1.485, 9.99)}),
    (NFET, "tank_p", "vss", ("tail", "tank_n"), "0.15"): (2, 6, {"tank_n": (0.99, 6.66), "tail": (0.99, 6.66)}),
    (NFET, "vss", "vss", ("tail", "tail"), "0.15"): (2, 6, {"tail": (1.395, 9.94)}),
    (NFET, "ibn_vco", "vss", ("tail", "vss"), "1"): (3, 12, {"tail": (1.74, 12.87), "vss": (1.7787, 13.16)}),
    (NFET, "ibn_vco", "vss", ("tail", "vss"), "0.5"): (1, 4, {"tail": (0.58, 4.29), "vss": (0.58, 4.29)}),
    (PFET, "late_n", "vdd", ("fast_n", "vdd"), "0.15"): (1, 0.42, {"fast_n": (0.1218, 1.42), "vdd": (0.1218, 1.42)}),
    (PFET, "en", "vdd", ("fast_n", "vdd"), "0.15"): (1, 0.42, {"fast_n": (0.1218, 1.42), "vdd": (0.1218, 1.42)}),
    (PFET_LVT, "vb_gate", "var_hi", ("var_hi", "vss"), "0.5"): (2, 10, {"var_hi": (2.9, 21.16), "vss": (2.9, 21.16)}),
    (PFET_LVT, "vb_gate", "vdd", ("var_hi", "vss"), "0.5"): (2, 10, {"var_hi": (2.9, 21.16), "vss": (2.9, 21.16)}),
}


def test_extracted_case_merges_into_exactly_the_drawn_transistors():
    found = case_transistors()
    assert Counter(key for key, _ in found) == Counter(CASE_TRANSISTORS.keys())
    for key, (fingers, width, junctions) in found:
        expected_fingers, expected_width, expected_junctions = CASE_TRANSISTORS[key]
        assert fingers == expected_fingers, key
        assert width == pytest.approx(expected_width, rel=1e-9, abs=0), key
        assert junctions.keys() == expected_junctions.keys(), key
        for net, pair in expected_junctions.items():
            assert junctions[net] == pytest.approx(pair, rel=1e-5, abs=0), (key, net)


def test_extracted_case_keeps_apart_fingers_that_differ_only_in_gate():
    found = sorted((key[1], fingers) for key, (fingers, _, _) in case_transistors() if key[3] == ("fast_n", "vdd"))
    assert found == [("en", 1), ("late_n", 1)]


def test_extracted_case_keeps_apart_fingers_that_differ_only_in_body():
    found = sorted((key[2], fingers) for key, (fingers, _, _) in case_transistors() if key[1] == "vb_gate")
    assert found == [("var_hi", 2), ("vdd", 2)]


def test_extracted_case_keeps_apart_fingers_that_differ_only_in_length():
    found = sorted((key[4], fingers) for key, (fingers, _, _) in case_transistors() if key[1] == "ibn_vco")
    assert found == [("0.5", 1), ("1", 3)]


def test_extracted_case_units_take_m_and_keep_their_plates_and_size():
    found = sorted(line.split()[1:] for line in merged_case() if line.startswith("XU"))
    assert found == sorted([["tank_p", "bank4_p", MIM, "w=4.65", "l=4.65", "m=4"],
                            ["tank_p", "bank3_p", MIM, "w=4.65", "l=4.65", "m=2"],
                            ["vb_gate", "vss", MIM, "w=23.4", "l=23.3", "m=2"],
                            ["gate_hi_p", "vctrl", "vss", VARACTOR, "w=2", "l=0.18", "m=3"],
                            ["gate_lo_p", "vctrl", "vss", VARACTOR, "w=2", "l=0.18", "m=2"]])


def test_extracted_case_keeps_the_wiring_less_each_mim_overlap_and_every_resistor():
    lines = merged_case()
    wiring = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("CW")}
    # a 4.65 um unit loses 1.525 fF of Magic's met4 over met3 term, a 23.4 by 23.3 um unit 44.3 fF
    expected = {("bank3_p", "tank_p"): 5.50114e-16, ("bank4_p", "tank_p"): 1.10023e-15, ("fast_n", "vdd"): 1.68311e-14,
                ("gate_hi_p", "vctrl"): 3.00362e-14, ("tail", "vss"): 1.7602e-13, ("tank_n", "tank_p"): 9.48307e-15,
                ("vb_gate", "vss"): 4.18256e-14}
    assert wiring.keys() == expected.keys()
    for plates, farads in expected.items():
        assert wiring[plates] == pytest.approx(farads, rel=1e-5, abs=0), plates
    assert [line for line in lines if "res_high_po" in line] == [
        "X14 var_hi net_110_58_n139_155 vss sky130_fd_pr__res_high_po_1p41 l=6.09",
        "X28 net_110_58_n139_155 var_fb vss sky130_fd_pr__res_high_po_1p41 l=6.09"]
    assert lines[0] == ".subckt finger_case vdd vss tank_p tank_n vctrl en ibn_vco" and lines[-1] == ".ends finger_case"
