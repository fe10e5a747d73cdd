#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
GRID = 0.005

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "met1": (68, 20),
          "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
          "via4": (71, 44), "met5": (72, 20), "capm": (89, 44)}
METALS = ["met1", "met2", "met3", "met4", "met5"]

# cut size and the pads (width, height) drawn on the metals below and above it
VIAS = {"via1": (0.15, (0.26, 0.32), (0.32, 0.26)), "via2": (0.2, (0.37, 0.28), (0.5, 0.5)),
        "via3": (0.2, (0.5, 0.5), (0.5, 0.5)), "via4": (0.8, (1.2, 1.2), (1.6, 1.6))}
# varactor rows keep their wells apart
ROW_GAP = 1.8
TRACK_WIDTH = {"vss": 1.5, "vdd": 1.0}
TRUNK_WIDTH = {"vss": 3.0, "vdd": 2.0}

MOS = {"nfet": "sky130_fd_pr__nfet_01v8", "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
       "pfet": "sky130_fd_pr__pfet_01v8", "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
VARACTOR = "sky130_fd_pr__cap_var_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = {0.35: "sky130_fd_pr__res_high_po_0p35", 1.41: "sky130_fd_pr__res_high_po_1p41"}


def snap(value):
    return round(value / GRID) * GRID


# devices: name, kind, generator parameters, nets (mos: d g s b; varactor: gate well; mim: top bottom;
# resistor: ends a and b)
def mos(name, kind, d, g, s, b, w, l, nf=1):
    return {"name": name, "kind": kind, "w": w, "l": l, "nf": nf, "nets": {"d": d, "g": g, "s": s, "b": b}}


def mim(name, top, bottom, side, nx=1, ny=1):
    return {"name": name, "kind": "mim", "w": side[0], "l": side[1], "nx": nx, "ny": ny,
            "nets": {"top": top, "bottom": bottom}}


def resistor(name, a, b, width, length, segments):
    # an even count puts both ends at the bottom, clear of each other's jumpers
    assert segments % 2 == 0, name
    return {"name": name, "kind": "res", "w": width, "l": length, "segments": segments,
            "nets": {"a": a, "b": b, "body": "vss"}}


def varactor(name, gate, well, fingers, rows):
    return {"name": name, "kind": "var", "w": 2.0, "l": 0.18, "nf": fingers, "rows": rows,
            "nets": {"gate": gate, "well": well}}


def tank_side(side):
    """The tank's slots from the centre outward: a MIM over the devices that it feeds."""
    tank, det = f"tank_{side}", f"det_{side}"
    slots = []
    for group, side_length, rows in (("hi", 23.1, 4), ("lo", 28, 6)):
        gate = f"gate_{group}_{side}"
        slots.append((mim(f"xcc_{group}_{side}", tank, gate, (side_length, side_length)),
                      [varactor(f"xvar_{group}_{side}", gate, "vctrl", 12, rows),
                       resistor(f"xrg_{group}_{side}", f"var_{group}", gate, 0.35, GATE_RESISTOR[group], 2)]))
    for bit in (4, 3, 2, 1, 0):
        bank = f"bank{bit}_{side}"
        slots.append((mim(f"xcb{bit}_{side}", tank, bank, (4.43, 4.43), *BANK_ARRAY[bit]),
                      [mos(f"xsw{bit}_{side}", "nfet", bank, f"band{bit}", "vss", "vss", 6.67, 0.15, 6 << bit),
                       mos(f"xpu{bit}_{side}", "pfet_lvt", bank, f"band{bit}", "vbank", "vbank", 0.42 * (1 << bit),
                           0.35)]))
    slots.append((mim(f"xcf_{side}", tank, "vss", (20.4, 20.4)), []))
    slots.append((mim(f"xcd_{side}", det, tank, (12, 12)),
                  [resistor(f"xrd_{side}", det, "vdet", 0.35, 24, 2),
                   mos(f"xdet_{side}", "nfet_lvt", "hold", "hold", det, "vss", 4, 0.15),
                   mos(f"xsink_{side}", "nfet", det, "ibn_amp", "vss", "vss", 1, 1)]))
    pair = mos(f"xpair_{side}", "nfet", tank, "tank_" + ("n" if side == "p" else "p"), "tail", "vss", 3, 0.15, 18)
    return pair, slots


GATE_RESISTOR = {"hi": 5.8, "lo": 2.2}
BANK_ARRAY = {0: (1, 1), 1: (2, 1), 2: (2, 2), 3: (4, 2), 4: (4, 4)}
TAILS = [mos("xtail_main", "nfet", "tail", "ibn_vco", "vss", "vss", 4, 1, 30),
         mos("xtail_aux", "nfet", "tail", "aux_gate", "vss", "vss", 10, 0.5, 32)]

SUPPORT = [
    # detector hold, replica and amplifier bias
    [mim("xch", "hold", "vss", (11, 11)),
     mos("xpull_hold", "pfet_lvt", "hold", "pbias", "vdd", "vdd", 2, 1, 5),
     mos("xreset_hold", "nfet", "hold", "enb", "vss", "vss", 0.42, 0.15),
     mos("xpull_rep", "pfet_lvt", "replica", "pbias", "vdd", "vdd", 2, 1, 5),
     mos("xrep", "nfet_lvt", "replica", "replica", "tap", "vss", 1.5, 0.15),
     mos("xsink_rep", "nfet", "tap", "ibn_amp", "vss", "vss", 1, 1, 2),
     resistor("xra", "vdet", "tap", 0.35, 39.52, 2),
     resistor("xrb", "tap", "vss", 0.35, 61.46, 2),
     mos("xbias_amp", "nfet", "ibn_amp", "ibn_amp", "vss", "vss", 1, 1, 8),
     mos("xoff_amp", "nfet", "ibn_amp", "enb", "vss", "vss", 1, 0.15),
     mos("xmir_pb", "nfet", "pbias", "ibn_amp", "vss", "vss", 1, 1, 2),
     mos("xdiode_pb", "pfet_lvt", "pbias", "pbias", "vdd", "vdd", 2, 1, 5)],
    # amplifier and auxiliary tail drive
    [mos("xota_tail", "nfet", "ota_s", "ibn_amp", "vss", "vss", 1, 1, 8),
     mos("xota_a", "nfet", "ota_m", "replica", "ota_s", "vss", 8, 1),
     mos("xota_b", "nfet", "amp_out", "hold", "ota_s", "vss", 8, 1),
     mos("xload_a", "pfet_lvt", "ota_m", "ota_m", "vdd", "vdd", 8, 1),
     mos("xload_b", "pfet_lvt", "amp_out", "ota_m", "vdd", "vdd", 8, 1),
     mim("xcomp", "vdd", "amp_out", (30, 30)),
     mos("xoff_amp_out", "pfet", "amp_out", "en", "vdd", "vdd", 0.42, 0.15),
     mos("xlimit", "pfet_lvt", "drive_s", "pbias", "vdd", "vdd", 10, 1, 50),
     mos("xdrive", "pfet_lvt", "aux_gate", "amp_out", "drive_s", "vdd", 5, 0.5, 4),
     mos("xaux_diode", "nfet", "aux_gate", "aux_gate", "vss", "vss", 2, 0.5, 4),
     mos("xoff_aux", "nfet", "aux_gate", "enb", "vss", "vss", 1, 0.15)],
    # varactor gate bias
    [mos("xvb_tail", "nfet", "vb_tail", "ibn_amp", "vss", "vss", 1, 1, 4),
     mos("xvb_in1", "nfet_lvt", "vb_mir", "vvar", "vb_tail", "vss", 8, 2),
     mos("xvb_in2", "nfet_lvt", "vb_gate", "var_fb", "vb_tail", "vss", 8, 2),
     mos("xvb_ld1", "pfet_lvt", "vb_mir", "vb_mir", "vdd", "vdd", 4, 4),
     mos("xvb_ld2", "pfet_lvt", "vb_gate", "vb_mir", "vdd", "vdd", 4, 4),
     mim("xvb_cc", "vb_gate", "vss", (23.4, 23.3), 2),
     resistor("xvb_rf", "pbias_vb", "pbias_var", 0.35, 384, 8),
     mim("xvb_cf", "pbias_var", "vdd", (26, 26), 3),
     mos("xmir_vb", "nfet", "pbias_vb", "ibn_amp", "vss", "vss", 1, 1, 2),
     mos("xdiode_vb", "pfet_lvt", "pbias_vb", "pbias_vb", "vdd", "vdd", 2, 1, 5),
     mos("xvb_source", "pfet_lvt", "var_hi", "pbias_var", "vdd", "vdd", 10, 1, 30),
     mos("xvb_follow", "pfet_lvt", "vss", "vb_gate", "var_hi", "var_hi", 10, 0.5),
     resistor("xra_var", "var_hi", "var_fb", 1.41, 12.18, 2),
     resistor("xrb_var", "var_fb", "var_lo", 1.41, 21.6, 2),
     resistor("xrc_var", "var_lo", "vss", 1.41, 29.43, 2),
     mim("xcv_hi", "var_hi", "vss", (22, 22.3)),
     mim("xcv_lo", "var_lo", "vss", (22, 22.3))],
    # enable, start-up timer, bank reservoir and main tail bias
    [mos("xinv_p", "pfet", "enb", "en", "vdd", "vdd", 1, 0.15),
     mos("xinv_n", "nfet", "enb", "en", "vss", "vss", 0.5, 0.15),
     resistor("xrtimer", "en", "en_slow", 0.35, 800, 16),
     mim("xctimer", "en_slow", "vss", (30, 30), 3),
     mos("xlate_p", "pfet", "late_n", "en_slow", "vdd", "vdd", 0.42, 0.15),
     mos("xlate_n", "nfet", "late_n", "en_slow", "vss", "vss", 0.42, 0.15),
     mos("xfastb_pa", "pfet", "fast_n", "en", "vdd", "vdd", 0.42, 0.15),
     mos("xfastb_pb", "pfet", "fast_n", "late_n", "vdd", "vdd", 0.42, 0.15),
     mos("xfastb_na", "nfet", "fast_n", "en", "fastb_s", "vss", 0.42, 0.15),
     mos("xfastb_nb", "nfet", "fastb_s", "late_n", "vss", "vss", 0.42, 0.15),
     mos("xbypass_pb", "pfet_lvt", "pbias_var", "fast_n", "pbias_vb", "vdd", 0.42, 0.35),
     resistor("xrbank", "vdet", "vbank", 1.41, 7.47, 2),
     mim("xcbank", "vbank", "vss", (30, 30), 5),
     mos("xbias_main", "nfet", "ibn_vco", "ibn_vco", "vss", "vss", 2, 1),
     mos("xoff_main", "nfet", "ibn_vco", "enb", "vss", "vss", 1, 0.15)],
]


def generator_call(device):
    kind = device["kind"]
    if kind in MOS:
        return MOS[kind], {"w": device["w"], "l": device["l"], "nf": device["nf"], "viagr": 100}
    if kind == "var":
        # no guard ring: the kit's generator draws it too close for Magic's well overlap rule (varac.5)
        # one row a cell: several rows in one cell also break it
        return VARACTOR, {"w": device["w"], "l": device["l"], "nf": device["nf"], "m": 1, "guard": 0}
    if kind == "res":
        return RESISTOR[device["w"]], {"l": round(device["l"] / device["segments"], 3), "nx": device["segments"],
                                       "viagr": 100}
    return MIM, {"w": device["w"], "l": device["l"], "nx": device["nx"], "ny": device["ny"]}


def generate(devices, folder):
    """Draws every device with the kit's Magic generators, one GDS file a device, and returns the cell names."""
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for device in devices:
        model, parameters = generator_call(device)
        arguments = " ".join(f"{key} {value}" for key, value in parameters.items())
        script += [f"set cell [magic::gencell_makecell sky130::{model} {arguments}]", "load $cell",
                   f"gds write {folder}/{device['name']}.gds", f"puts \"CELL {device['name']} $cell\""]
    (folder / "devices.tcl").write_text("\n".join(script + ["quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
                             str(folder / "devices.tcl")], capture_output=True, text=True, cwd=folder)
    cells = dict(line.split()[1:3] for line in result.stdout.splitlines() if line.startswith("CELL "))
    missing = [device["name"] for device in devices if device["name"] not in cells]
    if result.returncode or missing:
        sys.exit(f"magic failed to draw {missing or 'the devices'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return cells


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, cut, x, y):
        size, below, above = VIAS[cut]
        lower, upper = METALS[int(cut[-1]) - 1], METALS[int(cut[-1])]
        self.box(lower, x - below[0] / 2, y - below[1] / 2, x + below[0] / 2, y + below[1] / 2)
        self.square(cut, x, y, size)
        self.box(upper, x - above[0] / 2, y - above[1] / 2, x + above[0] / 2, y + above[1] / 2)

    def stack(self, x, y, bottom, top):
        """Vias from one metal to another at a point, bottom and top given as metal names."""
        for level in range(METALS.index(bottom), METALS.index(top)):
            self.via(f"via{level + 1}", x, y)

    def label(self, layer, x, y, text):
        number = LAYERS[layer][0]
        self.layout.layer(number, 5)
        self.top.shapes(self.layout.layer(number, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.top.shapes(self.layout.layer(number, 16)).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


class Placed:
    """A device cell placed in the drawing, with its shapes in the drawing's coordinates."""

    def __init__(self, drawing, device, cell, x, y):
        self.device, self.name, self.nets = device, device["name"], device["nets"]
        cell_bbox = cell.dbbox()
        rows = device.get("rows", 1)
        pitch = snap(cell_bbox.height() + ROW_GAP)
        self.x0, self.y0 = snap(x - cell_bbox.left), snap(y - cell_bbox.bottom)
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(self.x0, self.y0)),
                                             db.DVector(0, pitch), db.DVector(0, 0), rows, 1))
        self.bbox = db.DBox(cell_bbox.left, cell_bbox.bottom, cell_bbox.right, cell_bbox.top + (rows - 1) * pitch)
        self.bbox = self.bbox.moved(db.DVector(self.x0, self.y0))
        self.shapes = {}
        for layer in ("nwell", "poly", "diff", "tap", "li", "met1", "met3", "via3", "met4", "capm"):
            index = drawing.layout.find_layer(*LAYERS[layer])
            boxes = [] if index is None else [shape.dbox.moved(db.DVector(self.x0, self.y0 + row * pitch))
                                              for shape in cell.shapes(index).each() if shape.is_box()
                                              for row in range(rows)]
            self.shapes[layer] = boxes
        self.terminals = {}

    def add(self, net_key, layer, x, y):
        """A point from which a jumper runs down to the channel below the row."""
        self.terminals.setdefault(net_key, []).append((layer, snap(x), snap(y)))


def ring_sides(placed, core):
    """The x centres of the guard ring's free left side (li only) and its right side (with metal)."""
    left = [box for box in placed.shapes["li"] if box.height() > 2 * box.width() and box.right < core.left]
    right = [box for box in placed.shapes["met1"] if box.height() > 2 * box.width() and box.left > core.right]
    return min(left, key=lambda box: box.left).center().x, max(right, key=lambda box: box.right)


def dress_mos(drawing, placed):
    diff = placed.shapes["diff"][0]
    metal = placed.shapes["met1"]
    strips = sorted((box for box in metal if abs(box.bottom - diff.bottom) < 0.03 and abs(box.top - diff.top) < 0.03
                     and diff.left <= box.center().x <= diff.right), key=lambda box: box.center().x)
    pads = [box for box in metal if box.height() < 0.5 and diff.left - 0.3 <= box.center().x <= diff.right + 0.3
            and (box.bottom >= diff.top or box.top <= diff.bottom)]
    ring_left, ring_metal = ring_sides(placed, diff)
    tall = diff.height() >= 0.8
    y_source = diff.bottom + 0.16 if tall else diff.center().y
    y_drain = diff.top - 0.16 if tall else diff.center().y

    # sources on the even strips, drains on the odd ones, each joined by a met2 bar
    for index, strip in enumerate(strips):
        y = y_source if index % 2 == 0 else y_drain
        drawing.box("met1", strip.center().x - 0.13, y - 0.16, strip.center().x + 0.13, y + 0.16)
        drawing.square("via1", strip.center().x, y, 0.15)
    sources, drains = strips[0::2], strips[1::2]
    x_gate, x_body = ring_left - 0.5, ring_metal.right + 0.45
    if len(strips) == 2:
        x_source, x_drain = ring_left - 1.4, ring_metal.right + 1.35
        drawing.box("met2", x_source - 0.25, y_source - 0.16, sources[0].center().x + 0.13, y_source + 0.16)
        drawing.box("met2", drains[0].center().x - 0.13, y_drain - 0.16, x_drain + 0.25, y_drain + 0.16)
    else:
        for group, y in ((sources, y_source), (drains, y_drain)):
            drawing.box("met2", group[0].center().x - 0.16, y - 0.16, group[-1].center().x + 0.16, y + 0.16)
        avoid = (x_gate, x_body)
        pairs = [(a.center().x, b.center().x) for a in sources for b in drains]
        x_source, x_drain = max(pairs, key=lambda pair: min(abs(pair[0] - pair[1]), *(abs(p - q) for p in pair
                                                                                       for q in avoid)))
        if min(abs(x_source - x_drain), *(abs(p - q) for p in (x_source, x_drain) for q in avoid)) < 0.8:
            sys.exit(f"{placed.name}: no room for its jumpers")

    # gate contacts joined along the top and bottom and up the free side of the ring
    top = [box for box in pads if box.bottom >= diff.top]
    bottom = [box for box in pads if box.top <= diff.bottom]
    left = ring_left - 0.085
    for group in (top, bottom):
        if group:
            drawing.box("met1", left, min(b.bottom for b in group), max(b.right for b in group),
                        max(b.top for b in group))
    y_gate = top[0].center().y if top else bottom[0].center().y
    if top and bottom:
        drawing.box("met1", left, bottom[0].bottom, left + 0.17, top[0].top)

    drawing.box("met1", x_gate - 0.16, y_gate - 0.115, left + 0.17, y_gate + 0.115)
    y_body = diff.bottom - 0.45
    drawing.box("met1", ring_metal.left, y_body - 0.16, x_body + 0.16, y_body + 0.16)
    placed.add("g", "met1", x_gate, y_gate)
    placed.add("s", "met2", x_source, y_source)
    placed.add("d", "met2", x_drain, y_drain)
    placed.add("b", "met1", x_body, y_body)
    return strips, y_source, y_drain


def dress_resistor(drawing, placed):
    ring = [box for box in placed.shapes["li"] if box.height() > 2 * box.width()]
    inner = db.DBox(min(b.right for b in ring), placed.bbox.bottom, max(b.left for b in ring), placed.bbox.top)
    ends = [box for box in placed.shapes["met1"] if inner.left < box.center().x < inner.right
            and box.height() > 1.0 and box.width() < 2.0]
    centre = placed.bbox.center().y
    tops = sorted((box for box in ends if box.center().y > centre), key=lambda box: box.center().x)
    bottoms = sorted((box for box in ends if box.center().y < centre), key=lambda box: box.center().x)
    for index in range(len(tops) - 1):
        pair = (tops if index % 2 == 0 else bottoms)[index:index + 2]
        edge = pair[0].top - 0.4 if index % 2 == 0 else pair[0].bottom
        drawing.box("met1", pair[0].left, edge, pair[1].right, edge + 0.4)
    last = (tops if len(tops) % 2 else bottoms)[-1]
    for key, box in (("a", bottoms[0]), ("b", last)):
        y = box.bottom + 0.3 if box.center().y < centre else box.top - 0.3
        drawing.box("met1", box.center().x - 0.16, y - 0.16, box.center().x + 0.16, y + 0.16)
        placed.add(key, "met1", box.center().x, y)
    ring_metal = max((b for b in placed.shapes["met1"] if b.height() > 2 * b.width() and b.left > inner.left),
                     key=lambda box: box.right)
    x_body = ring_metal.right + 0.45
    drawing.box("met1", ring_metal.left, ring_metal.top - 0.6, x_body + 0.16, ring_metal.top - 0.2)
    placed.add("body", "met1", x_body, ring_metal.top - 0.4)


def dress_mim(drawing, placed, extend=True):
    """Joins the units of an array, bottom plates on met3 and top plates on met4, and leads both plates below."""
    plates = sorted(placed.shapes["met3"], key=lambda box: (box.bottom, box.left))
    tops = [box for box in placed.shapes["met4"] if box.width() > 1.0]
    strips = [box for box in placed.shapes["met4"] if box.width() <= 1.0]
    for a in plates:
        for b in plates:
            if 0 < b.left - a.right < 2.0 and abs(a.bottom - b.bottom) < 0.01:
                drawing.box("met3", a.right - 0.1, a.bottom, b.left + 0.1, a.top)
            if 0 < b.bottom - a.top < 2.0 and abs(a.left - b.left) < 0.01:
                drawing.box("met3", a.left, a.top - 0.1, a.right, b.bottom + 0.1)
    low = min(box.bottom for box in plates)
    if extend:
        bar = low - 1.8
        for box in tops:
            drawing.box("met4", box.center().x - 0.5, bar, box.center().x + 0.5, box.bottom + 0.5)
        row = [box for box in tops if box.bottom - low < 5.0]
        drawing.box("met4", min(b.center().x for b in row) - 0.5, bar - 0.5, max(b.center().x for b in row) + 0.5,
                    bar + 0.5)
        x_top = min(b.center().x for b in row)
        drawing.via("via3", x_top, bar)
        placed.add("top", "met3", x_top, bar)
        first = min((b for b in plates if b.bottom - low < 1.0), key=lambda box: box.left)
        x_bottom = first.left + 0.6
        drawing.box("met3", x_bottom - 0.25, bar - 0.25, x_bottom + 0.25, first.bottom + 0.5)
        placed.add("bottom", "met3", x_bottom, bar)
    return plates, tops, strips


class Channels:
    """Horizontal met2 tracks between rows, one a net, reached by met3 jumpers and joined by met4 trunks."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = []
        self.trunks = {}

    def open(self, top, nets):
        y, tracks = top, {}
        for net in nets:
            width = TRACK_WIDTH.get(net, 0.37)
            tracks[net] = (snap(y - width / 2), width, [])
            y -= width + 0.5
        self.channels.append(tracks)
        return snap(y - 1.5)

    def connect(self, placed, key, channel):
        net, tracks = placed.nets[key], self.channels[channel]
        if net not in tracks:
            sys.exit(f"{placed.name}.{key}: net {net} has no track in channel {channel}")
        for layer, x, y in placed.terminals.get(key, []):
            self.jumper(layer, x, y, net, tracks)

    def jumper(self, layer, x, y, net, tracks):
        self.drawing.stack(x, y, layer, "met3")
        y_track = tracks[net][0]
        self.drawing.box("met3", x - 0.25, min(y, y_track) - 0.25, x + 0.25, max(y, y_track) + 0.25)
        tracks[net][2].append(x)

    def finish(self, trunk_x):
        """Draws every track from its first to its last jumper, and the trunks of nets that span channels."""
        spans = {}
        for index, tracks in enumerate(self.channels):
            for net, (y, width, xs) in tracks.items():
                if xs:
                    spans.setdefault(net, []).append(index)
        x = trunk_x
        for net in sorted(spans, key=lambda name: (name not in ("vss", "vdd"), name)):
            if len(spans[net]) > 1 or net in PORTS:
                width = TRUNK_WIDTH.get(net, 0.6)
                self.trunks[net] = (snap(x + width / 2), width)
                x += width + 0.6
        for tracks in self.channels:
            for net, (y, width, xs) in tracks.items():
                if not xs:
                    continue
                ends = xs + ([self.trunks[net][0]] if net in self.trunks else [])
                self.drawing.box("met2", min(ends) - 0.25, y - width / 2, max(ends) + 0.25, y + width / 2)
                for x_jumper in xs:
                    self.drawing.via("via2", x_jumper, y)
                if net in self.trunks:
                    self.drawing.stack(self.trunks[net][0], y, "met2", "met4")
        for net, (x, width) in self.trunks.items():
            ys = [tracks[net][0] for tracks in self.channels if net in tracks and tracks[net][2]]
            self.drawing.box("met4", x - width / 2, min(ys) - 0.5, x + width / 2, max(ys) + 0.5)
            self.drawing.label("met4", x, max(ys), net)
        for tracks in self.channels:
            for net, (y, width, xs) in tracks.items():
                if xs and net not in self.trunks:
                    self.drawing.label("met2", min(xs), y, net)
        return x


PORTS = ["vdd", "vss", "tank_p", "tank_n", "vctrl", "band0", "band1", "band2", "band3", "band4", "en", "ibn_vco",
         "ibn_amp", "vvar", "vdet"]


def load_cells(drawing, devices, folder):
    names = generate(devices, folder)
    cells = {}
    for device in devices:
        # devices of equal parameters share one generated cell, which must be read once
        if not drawing.layout.has_cell(names[device["name"]]):
            drawing.layout.read(str(folder / f"{device['name']}.gds"))
        cells[device["name"]] = drawing.layout.cell(names[device["name"]])
    return cells


def dress(drawing, placed):
    kind = placed.device["kind"]
    if kind in MOS:
        dress_mos(drawing, placed)
    elif kind == "res":
        dress_resistor(drawing, placed)
    elif kind == "mim":
        dress_mim(drawing, placed)


def margins(device):
    """How far a device's jumpers and bars reach beyond its cell on the left and the right."""
    if device["kind"] in MOS:
        return (1.6, 1.6) if device["nf"] == 1 else (0.7, 0.7)
    if device["kind"] == "var":
        return (1.2, 0.2)
    return (0.0, 0.0) if device["kind"] == "mim" else (0.0, 0.7)


def place_row(drawing, cells, devices, x_start, y_top):
    """Devices left to right with their tops level, each dressed for its jumpers."""
    placed, x, previous = [], x_start, None
    for device in devices:
        cell = cells[device["name"]]
        if previous is not None:
            # unrelated met3 keeps 1.2 um from a MIM's bottom plate
            spacing = 1.6 if "mim" in (device["kind"], previous["kind"]) else 0.5
            x += margins(previous)[1] + margins(device)[0] + spacing
        item = Placed(drawing, device, cell, x, y_top - cell.dbbox().height())
        dress(drawing, item)
        placed.append(item)
        x, previous = item.bbox.right, device
    return placed, x + margins(previous)[1]


def bottom_of(placed):
    lows = [item.bbox.bottom for item in placed]
    lows += [y for item in placed for terminals in item.terminals.values() for _, _, y in terminals]
    return min(lows) - 1.0


def dress_var(drawing, placed):
    """Every gate contact stacked to met3 for the gate sheet, the well contacts joined on met2 at the left."""
    metal = placed.shapes["met1"]
    blocks = [box for box in metal if 0.8 < box.width() < 2.0 and box.height() > 1.0]
    pads = [box for box in metal if 0.15 < box.height() < 0.3 and 0.25 < box.width() < 0.35]
    x_well = placed.bbox.left - 0.6

    # one well a row, reaching 0.2 um past the gate contacts, which the generator's own wells do not
    for y in sorted({round(box.center().y, 3) for box in placed.shapes["nwell"]}):
        wells = [box for box in placed.shapes["nwell"] if abs(box.center().y - y) < 0.01]
        polys = [box for box in placed.shapes["poly"] if wells[0].bottom - 0.5 < box.center().y < wells[0].top + 0.5]
        drawing.box("nwell", min(b.left for b in wells), min(b.bottom for b in polys) - 0.2,
                    max(b.right for b in wells), max(b.top for b in polys) + 0.2)
    for y in sorted({round(box.center().y, 3) for box in blocks}):
        row = [box for box in blocks if abs(box.center().y - y) < 0.01]
        for box in row:
            drawing.square("via1", box.center().x, y, 0.15)
        drawing.box("met2", x_well - 0.16, y - 0.16, max(b.center().x for b in row) + 0.16, y + 0.16)
    bottom, top = placed.bbox.bottom, placed.bbox.top
    drawing.box("met2", x_well - 0.16, bottom - 1.0, x_well + 0.16, placed.strap_y + 0.3)
    for pad in pads:
        drawing.box("met1", pad.center().x - 0.13, pad.center().y - 0.16, pad.center().x + 0.13, pad.center().y + 0.16)
        drawing.stack(pad.center().x, pad.center().y, "met1", "met3")
    placed.add("well", "met2", x_well, bottom - 0.8)

    # a met3 strap along every line of gate contacts, joined by a spine under the coupling capacitor
    xs = sorted({round(p.center().x, 3) for p in pads})
    for y in sorted({round(p.center().y, 3) for p in pads}):
        drawing.box("met3", xs[0] - 0.25, y - 0.25, xs[-1] + 0.25, y + 0.25)
    spine = min(xs, key=lambda x: abs(x - placed.spine_x))
    return db.DBox(spine - 0.25, min(p.center().y for p in pads) - 0.25, spine + 0.25, 0.0)


def strip_stacks(drawing, strips, y, top_metal):
    for strip in strips:
        drawing.stack(strip.center().x, y, "met2", top_metal)


def height(cells, device):
    box = cells[device["name"]].dbbox()
    rows = device.get("rows", 1)
    return rows * snap(box.height() + ROW_GAP) - ROW_GAP


def slot_width(mim_cell, cells, devices):
    width = sum(cells[d["name"]].dbbox().width() + sum(margins(d)) + 0.5 for d in devices)
    return max(mim_cell.dbbox().width(), width) + 3.2


def build_tank(drawing, cells, channels, y_top):
    """The two tank halves mirrored about x = 0, the pair and tails between them, and the tank channel."""
    half = {side: tank_side(side) for side in "pn"}
    tail_main, tail_aux = (cells[d["name"]] for d in TAILS)
    centre = max(tail_main.dbbox().width(), tail_aux.dbbox().width()) + 2.0
    mim_height = max(cells[m["name"]].dbbox().height() for side in "pn" for m, _ in half[side][1])
    device_height = max(height(cells, d) for side in "pn" for _, ds in half[side][1] for d in ds)
    t0_bottom = y_top - mim_height
    t1_top = t0_bottom - 3.0
    t1_bottom = t1_top - device_height
    strap = (t1_bottom - 1.0, t1_bottom + 1.6)
    placed_all, plane_extent, vctrl_points, t1_items = [], {}, [], []
    risers = {"p": [], "n": []}

    for side in "pn":
        sign = -1 if side == "p" else 1
        pair, slots = half[side]

        def put(device, u_inner, y):
            """Places a device whose inner edge lies u_inner from the centre on this side."""
            cell = cells[device["name"]]
            width = cell.dbbox().width()
            x_left = sign * u_inner if sign > 0 else -u_inner - width
            item = Placed(drawing, device, cell, x_left, y)
            placed_all.append(item)
            return item

        # slots outward from the centre
        u = centre + 1.6
        plane_outer = u
        for mim_device, devices in slots:
            mim_cell = cells[mim_device["name"]]
            width = slot_width(mim_cell, cells, devices)
            cap = put(mim_device, u + (width - mim_cell.dbbox().width()) / 2, t0_bottom)
            plates, tops, strips = dress_mim(drawing, cap, extend=False)
            v = u + 1.6
            items = []
            for device in devices:
                v += margins(device)[0 if sign > 0 else 1]
                item = put(device, v, t1_bottom)
                v += cells[device["name"]].dbbox().width() + margins(device)[1 if sign > 0 else 0] + 0.5
                items.append(item)
            t1_items += items
            draw_slot(drawing, side, mim_device, cap, plates, tops, strips, items, t0_bottom, t1_top, t1_bottom, strap,
                      vctrl_points, risers[side])
            u += width
            plane_outer = u
        plane_extent[side] = plane_outer

        # the pair sits at the centre with its drains under the tank plane
        pair_cell = cells[pair["name"]]
        x_left = -3.0 - pair_cell.dbbox().width() if sign < 0 else 3.0
        item = Placed(drawing, pair, pair_cell, x_left, t0_bottom)
        strips, y_source, y_drain = dress_mos(drawing, item)
        body = item.terminals["b"][0]
        item.terminals.clear()
        drawing.stack(body[1], body[2], "met1", "met2")
        drawing.box("met2", min(body[1], 0.0) - 0.2, body[2] - 0.2, max(body[1], 0.0) + 0.2, body[2] + 0.2)
        ground_drop = body[2]
        drains = strips[1::2]
        drawing.box("met3", drains[0].center().x - 0.25, y_drain - 0.25, drains[-1].center().x + 0.25, y_drain + 0.25)
        drawing.box("met4", drains[0].center().x - 0.6, y_drain - 0.6, drains[-1].center().x + 0.6, y_drain + 0.6)
        for index, strip in enumerate(drains):
            drawing.via("via2", strip.center().x, y_drain)
            drawing.via("via3", strip.center().x, y_drain)
            if index % 2 == 0:
                drawing.via("via4", strip.center().x, y_drain)
        risers[side].append(db.DBox(drains[0].center().x - 0.8, y_drain - 0.8, drains[-1].center().x + 0.8,
                                    y_drain + 0.8))
        strip_stacks(drawing, strips[0::2], y_source, "met4")
        pair_top = item.bbox.top
        x_gate, y_gate = ring_sides(item, item.shapes["diff"][0])[0] - 0.5, None
        y_gate = max(b.center().y for b in item.shapes["met1"] if b.height() < 0.5 and b.bottom >= item.shapes["diff"][0].top)
        if side == "p":
            y_line = pair_top + 2.6
            drawing.stack(x_gate, y_gate, "met1", "met4")
            drawing.box("met4", x_gate - 0.25, y_gate, x_gate + 0.25, y_line + 0.25)
            drawing.box("met4", x_gate - 0.25, y_line - 0.25, 2.0, y_line + 0.25)
            drawing.via("via4", 2.0, y_line)
            risers["n"].append(db.DBox(1.2, y_drain - 0.8, 4.0, y_line + 0.8))
        else:
            y_line = pair_top + 1.0
            drawing.stack(x_gate, y_gate, "met1", "met3")
            drawing.box("met3", x_gate - 0.25, y_gate, x_gate + 0.25, y_line + 0.25)
            drawing.box("met3", -2.0, y_line - 0.25, x_gate + 0.25, y_line + 0.25)
            drawing.stack(-2.0, y_line, "met3", "met5")
            risers["p"].append(db.DBox(-4.0, y_drain - 0.8, -1.2, y_line + 0.8))
        placed_all.append(item)
        half[side] = (item, y_source)

    # tails at the centre, drains up to the tail strap, sources down to the ground strap
    tails = []
    for device, x_left in ((TAILS[0], -1.9 - tail_main.dbbox().width()), (TAILS[1], 1.9)):
        item = Placed(drawing, device, cells[device["name"]], x_left, t1_bottom)
        strips, y_source, y_drain = dress_mos(drawing, item)
        strip_stacks(drawing, strips[1::2], y_drain, "met4")
        strip_stacks(drawing, strips[0::2], y_source, "met4")
        item.terminals.pop("s")
        item.terminals.pop("d")
        tails.append((item, strips, y_drain))
        t1_items.append(item)
    pair_source = max(half[side][1] for side in "pn")
    low = min(y for _, _, y in tails) - 0.4
    lefts = [half["p"][0].bbox.left, tails[0][1][1].center().x - 0.6]
    rights = [half["n"][0].bbox.right, tails[1][1][-2].center().x + 0.6]
    drawing.box("met4", min(lefts), low, max(rights), pair_source + 0.4)

    drawing.box("met2", -0.2, strap[0] + 0.5, 0.2, ground_drop + 0.2)
    drawing.stack(0.0, (strap[0] + strap[1]) / 2, "met2", "met4")

    # tank lines on met5 along the top, with a riser down to every top plate and to the pair
    for side, sign in (("p", -1), ("n", 1)):
        x0, x1 = sorted((sign * 0.8, sign * plane_extent[side]))
        drawing.box("met5", x0, y_top + 1.0, x1, y_top + 4.0)
        drawing.label("met5", (x0 + x1) / 2, y_top + 2.5, f"tank_{side}")
        for cover in risers[side]:
            drawing.box("met5", cover.left, cover.bottom, cover.right, cover.top)
            middle = cover.center().x
            drawing.box("met5", middle - 1.0, cover.top - 0.8, middle + 1.0, y_top + 1.5)
    drawing.label("met4", 0.0, low + 0.3, "tail")

    # the varactor wells of both halves joined on met4, across the tail strap on met3
    y_vctrl = t1_top + 0.6
    for side_points in (sorted(p for p in vctrl_points if p[0] < 0), sorted(p for p in vctrl_points if p[0] > 0)):
        xs = [x for x, _ in side_points]
        inner = -centre - 0.8 if xs[0] < 0 else centre + 0.8
        drawing.box("met4", min(xs + [inner]) - 0.4, y_vctrl - 0.4, max(xs + [inner]) + 0.4, y_vctrl + 0.4)
        drawing.via("via3", inner, y_vctrl)
    drawing.box("met3", -centre - 1.05, y_vctrl - 0.25, centre + 1.05, y_vctrl + 0.25)

    # ground strap along the bottom of the devices
    x_min = min(item.bbox.left for item in placed_all) - 2.0
    x_max = max(item.bbox.right for item in placed_all) + 2.0
    drawing.box("met4", x_min, strap[0], x_max, strap[1])
    for item in t1_items:
        for key in list(item.terminals):
            if item.nets[key] == "vss":
                for layer, x, y in item.terminals.pop(key):
                    if strap[0] + 0.3 < y < strap[1] - 0.3:
                        drawing.stack(x, y, layer, "met4")
                    else:
                        item.terminals.setdefault(key, []).append((layer, x, y))
    nets = ["vss", "vdd"] + sorted({item.nets[key] for item in t1_items for key in item.terminals} - {"vss", "vdd"})
    index = len(channels.channels)
    bottom = channels.open(strap[0] - 1.5, nets)
    for item in t1_items:
        for key in item.terminals:
            channels.connect(item, key, index)
    return bottom, x_max, strap


def draw_slot(drawing, side, mim_device, cap, plates, tops, strips, items, t0_bottom, t1_top, t1_bottom, strap,
              vctrl_points, risers):
    """The wiring under one tank MIM: its top plates up to the plane, its bottom plate down to the devices."""
    name = mim_device["name"]
    plate_low = min(p.bottom for p in plates)
    bridge = t1_top + 1.5
    if not name.startswith("xcd"):
        for top in tops:
            width = top.width() - 0.6 if top.width() > 8.0 else 2.0
            cover = db.DBox(top.center().x - width / 2, top.bottom + 0.3, top.center().x + width / 2, top.top - 0.3)
            # each via4 sits over a square of four via3, since Magic refuses one that cuts a via3 in part
            cuts = [box.center() for box in cap.shapes["via3"] if top.contains(box.center())]
            xs, ys = sorted({round(c.x, 3) for c in cuts}), sorted({round(c.y, 3) for c in cuts})
            columns = [(a + b) / 2 for a, b in zip(xs[::5], xs[1::5])]
            rows = [(a + b) / 2 for a, b in zip(ys[::5], ys[1::5])]
            inside = [x for x in columns if cover.left + 0.4 <= x <= cover.right - 0.4]
            inside = inside or [min(columns, key=lambda x: abs(x - cover.center().x))]
            cover = db.DBox(min(cover.left, min(inside) - 0.8), cover.bottom, max(cover.right, max(inside) + 0.8),
                            cover.top)
            for x in inside:
                for y in rows:
                    if cover.bottom + 0.4 <= y <= cover.top - 0.4:
                        drawing.via("via4", x, y)
            risers.append(cover)
    if name.startswith("xcc"):
        var, res = items
        var.strap_y = t1_top + 0.6
        var.spine_x = sum(p.center().x for p in plates) / len(plates)
        sheet = dress_var(drawing, var)
        drawing.box("met3", sheet.left, sheet.bottom, sheet.right, plate_low + 0.5)
        dress_resistor(drawing, res)
        rise(drawing, res, "b", sheet, bridge)
        x_well = var.terminals["well"][0][1]
        vctrl_points.append((x_well, var.strap_y))
        drawing.stack(x_well, var.strap_y, "met2", "met4")
    elif name.startswith("xcb"):
        switch, pull_up = items
        strips, y_source, y_drain = dress_mos(drawing, switch)
        dress_mos(drawing, pull_up)
        drains = strips[1::2]
        strip_stacks(drawing, drains, y_drain, "met3")
        strip_stacks(drawing, strips[0::2], y_source, "met4")
        switch.terminals.pop("d")
        switch.terminals.pop("s")
        # a strap along the drains, with risers every fourth drain under the array
        drawing.box("met3", drains[0].center().x - 0.25, y_drain - 0.25, drains[-1].center().x + 0.25, y_drain + 0.25)
        under = db.DBox(min(p.left for p in plates) + 0.6, 0, max(p.right for p in plates) - 0.6, 0)
        risers_x = [d.center().x for d in drains[::4] if under.left <= d.center().x <= under.right]
        risers_x = risers_x or [min((d.center().x for d in drains), key=lambda x: abs(x - under.center().x))]
        for x in risers_x:
            drawing.box("met3", x - 0.5, y_drain - 0.25, x + 0.5, plate_low + 0.5)
        sheet = db.DBox(min(risers_x) - 0.5, y_drain - 0.25, max(risers_x) + 0.5, y_drain + 0.25)
        rise(drawing, pull_up, "d", sheet, bridge)
    elif name.startswith("xcf"):
        centre = sum(p.center().x for p in plates) / len(plates)
        drawing.box("met3", centre - 5.0, strap[0] + 0.3, centre + 5.0, plate_low + 0.5)
        for x in frange(centre - 4.5, centre + 4.5, 1.0):
            drawing.via("via3", x, (strap[0] + strap[1]) / 2)
    else:
        resistor_item, detector, sink = items
        dress_resistor(drawing, resistor_item)
        dress_mos(drawing, detector)
        dress_mos(drawing, sink)
        top = tops[0]
        y_det = t0_bottom - 2.0
        drawing.box("met4", top.center().x - 0.5, y_det - 0.25, top.center().x + 0.5, top.bottom + 0.5)
        drawing.via("via3", top.center().x, y_det)
        xs = [top.center().x]
        for item, key in ((resistor_item, "a"), (detector, "s"), (sink, "d")):
            for layer, x, y in item.terminals.pop(key):
                drawing.stack(x, y, layer, "met3")
                drawing.box("met3", x - 0.25, y, x + 0.25, y_det)
                xs.append(x)
        drawing.box("met3", min(xs) - 0.25, y_det - 0.25, max(xs) + 0.25, y_det + 0.25)
        strip = max(strips, key=lambda box: box.right)
        y_via = strip.top + 1.5
        drawing.box("met4", strip.left, strip.top - 0.5, strip.right, y_via)
        drawing.via("via4", strip.center().x, y_via)
        risers.append(db.DBox(strip.center().x - 0.8, y_via - 0.8, strip.center().x + 0.8, y_via + 0.8))


def rise(drawing, item, key, sheet, bridge):
    """Takes a terminal up to a met3 bridge that joins the sheet of the same net."""
    for layer, x, y in item.terminals.pop(key):
        drawing.stack(x, y, layer, "met3")
        drawing.box("met3", x - 0.25, y, x + 0.25, bridge + 0.25)
        drawing.box("met3", min(x, sheet.left) - 0.25, bridge - 0.25, max(x, sheet.right) + 0.25, bridge + 0.25)


def frange(start, stop, step):
    values, value = [], start
    while value <= stop + 1e-9:
        values.append(value)
        value += step
    return values or [(start + stop) / 2]


def build(folder):
    drawing = Drawing("vco_core")
    tank_devices = [d for side in "pn" for m, ds in tank_side(side)[1] for d in [m] + ds]
    tank_devices += [tank_side(side)[0] for side in "pn"] + TAILS
    devices = tank_devices + [device for row in SUPPORT for device in row]
    cells = load_cells(drawing, devices, folder)
    channels = Channels(drawing)
    y, right, strap = build_tank(drawing, cells, channels, 0.0)
    x_left = drawing.top.dbbox().left
    # two rows under the tank, each as wide as it
    for row in (SUPPORT[0] + SUPPORT[2], SUPPORT[1] + SUPPORT[3]):
        placed, x_end = place_row(drawing, cells, row, x_left, y)
        right = max(right, x_end)
        nets = ["vss", "vdd"] + sorted({item.nets[key] for item in placed for key in item.terminals} - {"vss", "vdd"})
        index = len(channels.channels)
        y = channels.open(bottom_of(placed), nets)
        for item in placed:
            for key in item.terminals:
                channels.connect(item, key, index)
    channels.finish(right + 2.0)
    x_vss = channels.trunks["vss"][0]
    drawing.box("met4", right, strap[0], x_vss + 1.5, strap[1])
    drawing.box("met4", x_vss - 1.5, strap[0] - 4.0, x_vss + 1.5, strap[1])
    return drawing


if __name__ == "__main__":
    out = ROOT / "build"
    drawing = build(out / "layout")
    drawing.layout.write(str(out / "vco_core.gds"))
