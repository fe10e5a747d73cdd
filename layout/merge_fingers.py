#!/usr/bin/env python3
"""Merges the extracted core's parallel fingers and units into single devices, so that a bench
simulates the drawn core about as fast as its schematic.

Magic extracts every finger of a transistor, every unit of a MIM array and every varactor finger
as a device of its own, some 850 in all, which made the core's transient run over ten times
longer. Parallel transistors of one finger width become one device with nf fingers, their widths
and junction areas summed. Parallel MIM units and varactor fingers take m. The wiring
capacitors are kept whole, with those between the same two nets summed.

    python3 layout/merge_fingers.py EXTRACTED > MERGED
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
# the kit's generator draws the met4 top plate 0.195 um inside capm; Magic's met4 to met3 area term in F/um2
TOP_PLATE_INSET = 0.195
MET4_OVER_MET3 = 84.03e-18


def parameters(fields):
    return OrderedDict(field.split("=", 1) for field in fields)


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.strip(), re.I)
    if not match:
        raise ValueError(f"cannot read the number '{text}'")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
             "a": 1e-18}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def top_plate_overlap(width, length):
    """Magic counts the met4 top plate over the met3 bottom plate as wiring, while the capm plate between
    them, on the met4 side's net, shields it and the kit's model already holds the capacitance."""
    return (width - 2 * TOP_PLATE_INSET) * (length - 2 * TOP_PLATE_INSET) * MET4_OVER_MET3


def merge(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("expected one subcircuit")
    transistors, units, capacitors, others, overlap = OrderedDict(), OrderedDict(), OrderedDict(), [], {}
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"cannot read the capacitor '{line}'")
            a, b = sorted(fields[1:3])
            if a != b:
                capacitors[(a, b)] = capacitors.get((a, b), 0.0) + value(fields[3])
            continue
        if fields[0][0] not in "Xx":
            raise ValueError(f"cannot read the device '{line}'")
        model = next((index for index, field in enumerate(fields) if field.startswith("sky130_")), None)
        if model is None:
            raise ValueError(f"no kit model in '{line}'")
        nets, name, values = fields[1:model], fields[model], parameters(fields[model + 1:])
        if MOS.match(name):
            drain, gate, source, body = nets
            key = (name, gate, body, tuple(sorted((drain, source))), values["l"], values["w"])
            merged = transistors.setdefault(key, {"nets": nets, "w": 0.0, "fingers": 0, "area": {}, "perimeter": {}})
            merged["w"] += value(values["w"])
            merged["fingers"] += 1
            # neighbouring fingers swap drain and source, so junctions are summed by net
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                merged["area"][net] = merged["area"].get(net, 0.0) + value(values[area])
                merged["perimeter"][net] = merged["perimeter"].get(net, 0.0) + value(values[perimeter])
        elif "cap_mim" in name or "cap_var" in name:
            key = (name, tuple(nets), values.get("w"), values.get("l"))
            units[key] = units.get(key, 0) + 1
            if "cap_mim" in name:
                plates = tuple(sorted(nets))
                overlap[plates] = overlap.get(plates, 0.0) + top_plate_overlap(value(values["w"]), value(values["l"]))
        else:
            others.append(line)

    for plates, farads in overlap.items():
        if capacitors.get(plates, 0.0) < farads:
            raise ValueError(f"the wiring between {plates[0]} and {plates[1]} is less than its MIM overlap")
        capacitors[plates] -= farads

    out = [lines[starts[0]]]
    for index, ((name, gate, body, _, length, _), merged) in enumerate(transistors.items()):
        drain, source = merged["nets"][0], merged["nets"][2]
        area, perimeter = merged["area"], merged["perimeter"]
        junctions = (f"ad={area[drain]:.6g} as={area[source]:.6g} pd={perimeter[drain]:.6g} ps={perimeter[source]:.6g}"
                     if drain != source else f"ad={area[drain] / 2:.6g} as={area[drain] / 2:.6g} "
                     f"pd={perimeter[drain] / 2:.6g} ps={perimeter[drain] / 2:.6g}")
        out.append(f"XM{index} {' '.join(merged['nets'])} {name} w={merged['w']:.6g} l={length} nf={merged['fingers']} "
                   f"{junctions}")
    for index, ((name, nets, width, length), count) in enumerate(units.items()):
        out.append(f"XU{index} {' '.join(nets)} {name} w={width} l={length} m={count}")
    out += others
    out += [f"CW{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(capacitors.items())]
    out.append(lines[ends[0]])
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    with open(sys.argv[1]) as file:
        print("* vco_core, extracted by Magic, fingers and units merged by layout/merge_fingers.py")
        print(merge(file.read()), end="")
