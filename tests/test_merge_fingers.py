import importlib.util
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

SCHEMATIC = ROOT / "circuits" / "vco_core.spice"
CASE = ROOT / "tests" / "cases" / "vco_core_fingers.spice"
GENERATOR = ROOT / "tests" / "cases" / "make_finger_case.py"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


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


def read(text):
    """Ports and devices, as (nets, model, parameters), of the one subcircuit in text."""
    ports, devices = None, []
    for line in text.splitlines():
        fields = line.split("$", 1)[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[2:]
        elif head == ".ends":
            break
        elif head.startswith("x"):
            model = next((index for index, field in enumerate(fields) if field.startswith("sky130_")), None)
            if model is None:
                raise ValueError(f"no kit model in '{line}'")
            devices.append((fields[1:model], fields[model], dict(field.split("=", 1) for field in fields[model + 1:])))
        elif head.startswith("c") and len(fields) == 4:
            continue
        else:
            raise ValueError(f"cannot read '{line}'")
    if ports is None:
        raise ValueError("no subcircuit")
    return ports, devices


def transistors(devices, rename):
    """Total width, fingers and junctions by net of each (model, gate, body, drain and source, length, finger width)."""
    found = {}
    for nets, model, values in devices:
        if "fet_" not in model:
            continue
        drain, gate, source, body = (rename.get(net, net) for net in nets)
        count = int(values.get("nf", 1))
        width = round(float(values["w"]) / count, 6)
        key = (model, gate, body, tuple(sorted((drain, source))), float(values["l"]), width)
        total = found.setdefault(key, {"w": 0.0, "nf": 0, "junction": Counter()})
        total["w"] += float(values["w"])
        total["nf"] += count
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total["junction"][net, "area"] += float(values[area])
            total["junction"][net, "perimeter"] += float(values[perimeter])
    return found


def units(devices, rename):
    """Unit count of each (model, nets, width, length) of MIM capacitors and varactors."""
    found = Counter()
    for nets, model, values in devices:
        if "cap_mim" in model or "cap_var" in model:
            found[model, tuple(rename.get(net, net) for net in nets), float(values["w"]), float(values["l"])] += int(
                values.get("m", 1))
    return found


def case_and_schematic():
    schematic_ports, schematic = read(SCHEMATIC.read_text())
    ports, merged = read(merge_fingers.merge(CASE.read_text()))
    assert len(ports) == len(schematic_ports)
    # ports by position, and the nets inside by the labels the drawing gives them
    return schematic, merged, dict(zip(ports, schematic_ports))


def test_case_is_what_its_generator_writes_from_the_schematic():
    spec = importlib.util.spec_from_file_location("make_finger_case", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert CASE.read_text().startswith(f"* generated by {GENERATOR.relative_to(ROOT)} ")
    assert CASE.read_text() == generator.case(), f"rerun {GENERATOR.relative_to(ROOT)}"


def test_merged_case_holds_each_schematic_transistor_with_its_width_fingers_and_junctions():
    schematic, merged, rename = case_and_schematic()
    expected, found = transistors(schematic, {}), transistors(merged, rename)
    assert expected
    assert not expected.keys() - found.keys(), f"missing: {sorted(expected.keys() - found.keys())}"
    assert not found.keys() - expected.keys(), f"not in the schematic: {sorted(found.keys() - expected.keys())}"
    for key, total in expected.items():
        assert found[key]["nf"] == total["nf"], key
        assert found[key]["w"] == pytest.approx(total["w"], rel=1e-6), key
        assert found[key]["junction"] == pytest.approx(total["junction"], rel=1e-5), key


def test_merged_case_holds_each_schematic_mim_array_and_varactor_with_its_unit_size_and_count():
    schematic, merged, rename = case_and_schematic()
    expected = units(schematic, {})
    assert {"cap_mim" in model for model, *_ in expected} == {True, False}
    assert units(merged, rename) == expected


def test_merged_case_keeps_every_resistor_segment():
    schematic, merged, _ = case_and_schematic()
    assert (Counter((model, values["l"]) for _, model, values in merged if "res_" in model)
            == Counter((model, values["l"]) for _, model, values in schematic if "res_" in model))
