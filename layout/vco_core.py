#!/usr/bin/env python3
import argparse
import math
import os
import re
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

# cells from the pair to the coil's terminals, which lie between the fixed capacitors and the detectors, since the
# detectors' devices differ between the halves and would unbalance the pair if drawn next to it
STACK = ["bank0", "bank1", "bank2", "bank3", "bank4", "hi", "lo", "fixed", "det"]
# half the gap at the axis, which the vss bars and the vctrl strap bridge and the tank sheets keep
AXIS = 1.0
SOURCE_BAR = 1.5
WELL_BAR = 1.9
CELL_GAP = 2.0
LINE_WIDTH = 5.0
LINE_GAP = 1.6
TIER_GAP = 3.0
ROW_LENGTH = 170.0
PAIR_BAR = 5.5
# the pair's drain strip in met2, as wide as the tail strips' met2 on either side allows
DRAIN_EXIT = 0.4
# the tail sheet between the pair and the tails, about twice what the whole tail current needs at 125 C
TAIL_WIDTH = 11.0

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


def tank_side(side):
    tank, det, cells = f"tank_{side}", f"det_{side}", {}
    for group, side_length, rows in (("hi", 23.1, 4), ("lo", 28, 6)):
        gate = f"gate_{group}_{side}"
        cells[group] = (mim(f"xcc_{group}_{side}", tank, gate, (side_length, side_length)),
                        [{"name": f"xvar_{group}_{side}", "kind": "var", "w": 2.0, "l": 0.18, "nf": 12, "rows": rows,
                          "nets": {"gate": gate, "well": "vctrl"}},
                         resistor(f"xrg_{group}_{side}", f"var_{group}", gate, 0.35, GATE_RESISTOR[group], 2)])
    for bit in range(5):
        bank, rows = f"bank{bit}_{side}", SWITCH_ROWS[bit]
        switches = [mos(f"xsw{bit}_{side}" + (f"_{row}" if rows > 1 else ""), "nfet", bank, f"band{bit}", "vss",
                        "vss", 6.67, 0.15, (6 << bit) // rows) for row in range(rows)]
        cells[f"bank{bit}"] = (mim(f"xcb{bit}_{side}", tank, bank, (4.65, 4.65), *BANK_ARRAY[bit]),
                               switches + [mos(f"xpu{bit}_{side}", "pfet_lvt", bank, f"band{bit}", "vbank", "vbank",
                                               0.42 * (1 << bit), 0.35)])
    cells["fixed"] = (mim(f"xcf_{side}", tank, "vss", (15.2, 15.2)), [])
    cells["det"] = (mim(f"xcd_{side}", det, tank, (15.6, 15.6)),
                    [resistor(f"xrd_{side}", det, "vdet", 0.35, 24, 2),
                     mos(f"xdet_{side}", "nfet_lvt", "hold", "hold", det, "vss", 4, 0.15),
                     mos(f"xsink_{side}", "nfet", det, "ibn_amp", "vss", "vss", 1, 1)])
    pair = mos(f"xpair_{side}", "nfet", tank, "tank_" + ("n" if side == "p" else "p"), "tail", "vss", 1.5, 0.15, 36)
    return pair, cells


GATE_RESISTOR = {"hi": 5.8, "lo": 2.2}
# bank units two wide, so that every bit is as narrow as bit 2, and its switch in rows of at most 24 fingers
BANK_ARRAY = {0: (1, 1), 1: (2, 1), 2: (2, 2), 3: (2, 4), 4: (2, 8)}
SWITCH_ROWS = {0: 1, 1: 1, 2: 1, 3: 2, 4: 4}
TAILS = [mos("xtail_main", "nfet", "tail", "ibn_vco", "vss", "vss", 4, 1, 30),
         mos("xtail_aux", "nfet", "tail", "aux_gate", "vss", "vss", 10, 0.5, 32)]
# support devices drawn beside a tail or the detectors, so that their gate and hold lines stay short
BESIDE_TAIL = {"xtail_main": ["xbias_main", "xoff_main"], "xtail_aux": ["xaux_diode", "xdrive", "xoff_aux"]}
BESIDE_DETECTORS = ["xch", "xreset_hold", "xpull_hold", "xota_b"]


def part(text):
    name, kind, *fields = text.split()
    nets = [field for field in fields if not field[0].isdigit()]
    numbers = [float(field) if "." in field else int(field) for field in fields if field[0].isdigit()]
    if kind == "mim":
        return mim(name, *nets, numbers[:2], *numbers[2:])
    return resistor(name, *nets, *numbers) if kind == "res" else mos(name, kind, *nets, *numbers)


# support devices as name, kind, nets and sizes, in the order that mos, mim and resistor take them
SUPPORT = [[part(text) for text in group] for group in (
    # detector hold, replica and amplifier bias
    ("xch mim hold vss 11 11", "xpull_hold pfet_lvt hold pbias vdd vdd 2 1 5",
     "xreset_hold nfet hold enb vss vss 0.42 0.15", "xpull_rep pfet_lvt replica pbias vdd vdd 2 1 5",
     "xrep nfet_lvt replica replica tap vss 1.5 0.15", "xsink_rep nfet tap ibn_amp vss vss 1 1 2",
     "xra res vdet tap 0.35 39.52 2", "xrb res tap vss 0.35 61.46 2", "xbias_amp nfet ibn_amp ibn_amp vss vss 1 1 8",
     "xoff_amp nfet ibn_amp enb vss vss 1 0.15", "xmir_pb nfet pbias ibn_amp vss vss 1 1 2",
     "xdiode_pb pfet_lvt pbias pbias vdd vdd 2 1 5"),
    # amplifier and auxiliary tail drive
    ("xota_tail nfet ota_s ibn_amp vss vss 1 1 8", "xota_a nfet ota_m replica ota_s vss 8 1",
     "xota_b nfet amp_out hold ota_s vss 8 1", "xload_a pfet_lvt ota_m ota_m vdd vdd 8 1",
     "xload_b pfet_lvt amp_out ota_m vdd vdd 8 1", "xcomp mim vdd amp_out 30 30",
     "xoff_amp_out pfet amp_out en vdd vdd 0.42 0.15", "xlimit pfet_lvt drive_s pbias vdd vdd 10 1 50",
     "xdrive pfet_lvt aux_gate amp_out drive_s vdd 5 0.5 4", "xaux_diode nfet aux_gate aux_gate vss vss 2 0.5 4",
     "xoff_aux nfet aux_gate enb vss vss 1 0.15"),
    # varactor gate bias
    ("xvb_tail nfet vb_tail ibn_amp vss vss 1 1 4", "xvb_in1 nfet_lvt vb_mir vvar vb_tail vss 8 2",
     "xvb_in2 nfet_lvt vb_gate var_fb vb_tail vss 8 2", "xvb_ld1 pfet_lvt vb_mir vb_mir vdd vdd 4 4",
     "xvb_ld2 pfet_lvt vb_gate vb_mir vdd vdd 4 4", "xvb_cc mim vb_gate vss 23.4 23.3 2",
     "xvb_rf res pbias_vb pbias_var 0.35 384 8", "xvb_cf mim pbias_var vdd 26 26 3",
     "xmir_vb nfet pbias_vb ibn_amp vss vss 1 1 2", "xdiode_vb pfet_lvt pbias_vb pbias_vb vdd vdd 2 1 5",
     "xvb_source pfet_lvt var_hi pbias_var vdd vdd 10 1 30", "xvb_follow pfet_lvt vss vb_gate var_hi var_hi 10 0.5",
     "xra_var res var_hi var_fb 1.41 12.18 2", "xrb_var res var_fb var_lo 1.41 21.6 2",
     "xrc_var res var_lo vss 1.41 29.43 2", "xcv_hi mim var_hi vss 22 22.3", "xcv_lo mim var_lo vss 22 22.3"),
    # enable, start-up timer, bank reservoir and main tail bias
    ("xinv_p pfet enb en vdd vdd 1 0.15", "xinv_n nfet enb en vss vss 0.5 0.15", "xrtimer res en en_slow 0.35 800 16",
     "xctimer mim en_slow vss 30 30 3", "xlate_p pfet late_n en_slow vdd vdd 0.42 0.15",
     "xlate_n nfet late_n en_slow vss vss 0.42 0.15", "xfastb_pa pfet fast_n en vdd vdd 0.42 0.15",
     "xfastb_pb pfet fast_n late_n vdd vdd 0.42 0.15", "xfastb_na nfet fast_n en fastb_s vss 0.42 0.15",
     "xfastb_nb nfet fastb_s late_n vss vss 0.42 0.15", "xbypass_pb pfet_lvt pbias_var fast_n pbias_vb vdd 0.42 0.35",
     "xrbank res vdet vbank 1.41 7.47 2", "xcbank mim vbank vss 30 30 5", "xbias_main nfet ibn_vco ibn_vco vss vss 2 1",
     "xoff_main nfet ibn_vco enb vss vss 1 0.15"))]


def generate(devices, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for device in devices:
        kind = device["kind"]
        if kind in MOS:
            model, parameters = MOS[kind], {"w": device["w"], "l": device["l"], "nf": device["nf"], "viagr": 100}
        elif kind == "var":
            # no guard ring: the kit's generator draws it too close for Magic's well overlap rule (varac.5)
            # one row a cell: several rows in one cell also break it
            model, parameters = VARACTOR, {"w": device["w"], "l": device["l"], "nf": device["nf"], "m": 1, "guard": 0}
        elif kind == "res":
            model, parameters = RESISTOR[device["w"]], {"l": round(device["l"] / device["segments"], 3),
                                                        "nx": device["segments"], "viagr": 100}
        else:
            model, parameters = MIM, {"w": device["w"], "l": device["l"], "nx": device["nx"], "ny": device["ny"]}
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
        # a tier above the pair is drawn as its image below and mirrored about this line, and the p side of a
        # tier as the image of its n side
        self.mirror = None
        self.flip = False

    def x(self, value):
        return -value if self.flip else value

    def y(self, value):
        return value if self.mirror is None else 2 * self.mirror - value

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = self.x(x0), self.x(x1), self.y(y0), self.y(y1)
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def squares(self, layer, centres, side):
        for x, y in centres:
            self.square(layer, x, y, side)

    def via(self, cut, x, y):
        size, below, above = VIAS[cut]
        lower, upper = METALS[int(cut[-1]) - 1], METALS[int(cut[-1])]
        self.box(lower, x - below[0] / 2, y - below[1] / 2, x + below[0] / 2, y + below[1] / 2)
        self.square(cut, x, y, size)
        self.box(upper, x - above[0] / 2, y - above[1] / 2, x + above[0] / 2, y + above[1] / 2)

    def stack(self, x, y, bottom, top):
        for level in range(METALS.index(bottom), METALS.index(top)):
            self.via(f"via{level + 1}", x, y)

    def label(self, layer, x, y, text):
        x, y, number = self.x(x), self.y(y), LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.top.shapes(self.layout.layer(number, 16)).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


class Placed:
    def __init__(self, drawing, device, cell, x, y):
        self.device, self.name, self.nets = device, device["name"], device["nets"]
        cell_bbox = cell.dbbox()
        rows = device.get("rows", 1)
        pitch = snap(cell_bbox.height() + ROW_GAP)
        self.x0, self.y0 = snap(x - cell_bbox.left), snap(y - cell_bbox.bottom)
        turn = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M0, (True, False): db.DTrans.M90,
                (True, True): db.DTrans.R180}[(drawing.flip, drawing.mirror is not None)]
        place = db.DTrans(turn, db.DVector(drawing.x(self.x0), drawing.y(self.y0)))
        step = db.DVector(0, pitch if drawing.mirror is None else -pitch)
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), place, step, db.DVector(0, 0), rows, 1))
        self.bbox = db.DBox(cell_bbox.left, cell_bbox.bottom, cell_bbox.right, cell_bbox.top + (rows - 1) * pitch)
        self.bbox = self.bbox.moved(db.DVector(self.x0, self.y0))
        self.frame = drawing.flip, drawing.mirror
        x0, x1 = drawing.x(self.bbox.left), drawing.x(self.bbox.right)
        y0, y1 = drawing.y(self.bbox.bottom), drawing.y(self.bbox.top)
        self.real = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes = {}
        for layer in ("nwell", "poly", "diff", "tap", "li", "met1", "met3", "via3", "met4", "capm"):
            index = drawing.layout.find_layer(*LAYERS[layer])
            self.shapes[layer] = [] if index is None else [shape.dbox.moved(db.DVector(self.x0, self.y0 + row * pitch))
                                                           for shape in cell.shapes(index).each() if shape.is_box()
                                                           for row in range(rows)]
        self.terminals = {}

    def add(self, net_key, layer, x, y):
        self.terminals.setdefault(net_key, []).append((layer, snap(x), snap(y)))


def ring_sides(placed, core):
    # the free left side has li only, the right side metal too
    left = [box for box in placed.shapes["li"] if box.height() > 2 * box.width() and box.right < core.left]
    right = [box for box in placed.shapes["met1"] if box.height() > 2 * box.width() and box.left > core.right]
    return min(left, key=lambda box: box.left).center().x, max(right, key=lambda box: box.right)


def dress_mos(drawing, placed):
    diff, metal = placed.shapes["diff"][0], placed.shapes["met1"]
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
        clearance = lambda pair: min(abs(pair[0] - pair[1]), *(abs(p - q) for p in pair for q in avoid))
        x_source, x_drain = max(pairs, key=clearance)
        if clearance((x_source, x_drain)) < 0.8:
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
    for key, layer, x, y in (("g", "met1", x_gate, y_gate), ("s", "met2", x_source, y_source),
                             ("d", "met2", x_drain, y_drain), ("b", "met1", x_body, y_body)):
        placed.add(key, layer, x, y)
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


# hold and aux_gate run first in a channel, each between two vss shields, and digital lines last
QUIET = ["hold", "aux_gate"]
ENABLES = ["en", "enb", "en_slow", "late_n", "fast_n", "fastb_s"]
DIGITAL = ENABLES + [f"band{bit}" for bit in range(5)]
LEAD = re.compile(r"(gate_(hi|lo)|bank\d|det)_[pn]$")


def sensitivity(net):
    if net in QUIET:
        return 0, QUIET.index(net), net
    if net in ("vss", "vdd"):
        return 1, 0, net
    if LEAD.match(net):
        return 3, 0, net
    return (4 if net in DIGITAL else 2), 0, net


# met2 tracks under each row, reached by met3 jumpers and joined by met4 trunks at the right
class Channels:
    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = []
        self.trunks = {}
        # channels of the stack run the same length each side of the axis, so that both tank sheets see them
        self.spans = {}

    def route(self, placed, top, nets=()):
        y, tracks, mirror = top, {}, self.drawing.mirror
        for net in sorted(set([item.nets[key] for item in placed for key in item.terminals] + list(nets)),
                          key=sensitivity):
            keys = [(f"{net} shield above", "vss"), (net, net), (f"{net} shield below", "vss")] if net in QUIET \
                else [(net, net)]
            for key, owner in keys:
                width = TRACK_WIDTH.get(owner, 0.37)
                tracks[key] = (owner, snap(y - width / 2), width, [])
                y -= width + 0.5
        self.channels.append((mirror, tracks))
        for item in placed:
            for key, terminals in item.terminals.items():
                net = item.nets[key]
                self.drawing.flip, self.drawing.mirror = item.frame
                for layer, x, y_terminal in terminals:
                    self.drawing.stack(x, y_terminal, layer, "met3")
                    y_track = tracks[net][1]
                    self.drawing.box("met3", x - 0.25, min(y_terminal, y_track) - 0.25, x + 0.25,
                                     max(y_terminal, y_track) + 0.25)
                    tracks[net][3].append(self.drawing.x(x))
                self.drawing.flip = False
        self.drawing.mirror = mirror
        return snap(y - 1.5), len(self.channels) - 1

    def finish(self, trunk_x):
        spans = {}
        for index, (_, tracks) in enumerate(self.channels):
            for net, _, _, xs in filter(lambda track: track[3], tracks.values()):
                spans.setdefault(net, set()).add(index)
        x = trunk_x
        for net in sorted(spans, key=lambda name: (name not in ("vss", "vdd"), name)):
            if len(spans[net]) > 1 or net in PORTS:
                width = TRUNK_WIDTH.get(net, 0.6)
                self.trunks[net] = (snap(x + width / 2), width)
                x += width + 0.6
        ends = {net: [] for net in self.trunks}
        for index, (mirror, tracks) in enumerate(self.channels):
            self.drawing.mirror = mirror
            for key, (net, y, width, xs) in tracks.items():
                shield = key != net
                if shield:
                    xs = tracks[key.split()[0]][3]
                if not xs:
                    continue
                reach = xs + ([self.trunks[net][0]] if net in self.trunks else [])
                reach += [-self.spans[index], self.spans[index]] if index in self.spans else []
                self.drawing.box("met2", min(reach) - 0.25, y - width / 2, max(reach) + 0.25, y + width / 2)
                for x_jumper in ([] if shield else xs):
                    self.drawing.via("via2", x_jumper, y)
                if net in self.trunks:
                    self.drawing.stack(self.trunks[net][0], y, "met2", "met4")
                    ends[net].append(self.drawing.y(y))
                elif not shield:
                    self.drawing.label("met2", min(xs), y, net)
        self.drawing.mirror = None
        for net, (x, width) in self.trunks.items():
            self.drawing.box("met4", x - width / 2, min(ends[net]) - 0.5, x + width / 2, max(ends[net]) + 0.5)
            self.drawing.label("met4", x, max(ends[net]), net)


PORTS = ["vdd", "vss", "tank_p", "tank_n", "vctrl", "band0", "band1", "band2", "band3", "band4", "en", "ibn_vco",
         "ibn_amp", "vvar", "vdet"]


def dress(drawing, placed):
    {"res": dress_resistor, "mim": dress_mim}.get(placed.device["kind"], dress_mos)(drawing, placed)


def margins(device):
    if device["kind"] in MOS:
        return (1.6, 1.6) if device["nf"] == 1 else (0.7, 0.7)
    return {"var": (1.2, 0.2), "mim": (0.0, 0.0)}.get(device["kind"], (0.0, 0.7))


def bottom_of(placed):
    lows = [item.bbox.bottom for item in placed]
    lows += [y for item in placed for terminals in item.terminals.values() for _, _, y in terminals]
    return min(lows) - 1.0


def height(cells, device):
    return device.get("rows", 1) * snap(cells[device["name"]].dbbox().height() + ROW_GAP) - ROW_GAP


def along(low, high, pitch):
    count = max(1, int((high - low) / pitch + 1e-9) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)]


def on_grid(centres):
    # centres moved together onto the grid, so that snapping each cut keeps their pitch
    shift = snap(centres[0]) - centres[0]
    return [centre + shift for centre in centres]


def strip_arrays(drawing, x, low, high, top_metal):
    drawing.box("met1", x - 0.13, low, x + 0.13, high)
    metals = METALS[:METALS.index(top_metal) + 1]
    for level, upper in enumerate(metals[1:]):
        cut = f"via{level + 1}"
        size, below, above = VIAS[cut]
        pitch = size + (0.17 if cut == "via1" else 0.2)
        width = 0.28 if upper == "met2" else 0.4
        end = max(below[1], above[1]) / 2
        drawing.box(upper, x - width / 2, low, x + width / 2, high)
        drawing.squares(cut, [(x, y) for y in along(low + end, high - end, pitch)], size)
    return len(along(low + 0.16, high - 0.16, 0.32))


def dress_tail(drawing, tail):
    strips, y_source, y_drain = dress_mos(drawing, tail)
    tail.terminals.pop("s")
    tail.terminals.pop("d")
    sources, drains = strips[0::2], strips[1::2]
    per_strip = []
    # the arrays stop short of the contacts that dress_mos put on each strip
    for box in drains:
        per_strip.append(strip_arrays(drawing, box.center().x, y_source + 0.45, y_drain - 0.16, "met4") + 1)
        drawing.box("met4", box.center().x - 0.2, y_source + 0.45, box.center().x + 0.2, tail.bbox.top + 1.0)
    for box in sources:
        per_strip.append(strip_arrays(drawing, box.center().x, y_source + 0.16, y_drain - 0.45, "met3") + 1)
        drawing.box("met3", box.center().x - 0.2, tail.bbox.bottom - 2.6, box.center().x + 0.2, y_drain - 0.45)
    left, right = strips[0].center().x - 0.2, strips[-1].center().x + 0.2
    bar = db.DBox(left, tail.bbox.top + 0.6, right, tail.bbox.top + 2.6)
    drawing.box("met4", bar.left, bar.bottom, bar.right, bar.top)
    ground = db.DBox(left, tail.bbox.bottom - 2.6, right, tail.bbox.bottom - 0.6)
    drawing.box("met3", ground.left, ground.bottom, ground.right, ground.top)
    drawing.box("met4", ground.left, ground.bottom, ground.right, ground.top)
    # via3 only between the via4, which would cut them in part
    cuts4 = along(ground.left + 0.6, ground.right - 0.6, 1.6)
    cuts3 = [(x, y) for x in along(ground.left + 0.2, ground.right - 0.2, 0.4)
             for y in along(ground.bottom + 0.2, ground.top - 0.2, 0.4)
             if min(abs(x - x4) for x4 in cuts4) > 0.6]
    drawing.squares("via3", cuts3, 0.2)
    drawing.squares("via4", [(x, ground.center().y) for x in cuts4], 0.8)
    tail.vias = {"via1": min(per_strip), "via3": len(cuts3), "via4": len(cuts4)}
    tail.bar, tail.ground, tail.drains = bar, ground, len(drains)
    return tail


def row_width(cells, row):
    return sum(cells[d["name"]].dbbox().width() + sum(margins(d)) for d in row) + 0.5 * (len(row) - 1)


def build_tails(drawing, cells, channels, y_top):
    support = {device["name"]: device for row in SUPPORT for device in row}
    groups = [(tail, [support[name] for name in BESIDE_TAIL[tail["name"]]]) for tail in TAILS]
    widths = [max(cells[tail["name"]].dbbox().width() + 2 * 1.6, row_width(cells, group)) for tail, group in groups]
    x = -(sum(widths) + 2.0 * (len(widths) - 1)) / 2
    items, tails = [], []
    for (tail, group), width in zip(groups, widths):
        centre = x + width / 2
        cell = cells[tail["name"]]
        item = Placed(drawing, tail, cell, centre - cell.dbbox().width() / 2, y_top - cell.dbbox().height())
        tails.append(dress_tail(drawing, item))
        y = item.bbox.bottom - 4.0
        u = centre - row_width(cells, group) / 2
        for device in group:
            u += margins(device)[0]
            member = Placed(drawing, device, cells[device["name"]], u, y - cells[device["name"]].dbbox().height())
            u = member.bbox.right + margins(device)[1] + 0.5
            dress(drawing, member)
            for layer, u_source, y_source in member.terminals.pop("s") if device["nets"]["s"] == "vss" else []:
                low, high = min(y_source, item.ground.bottom), max(y_source, item.ground.bottom)
                drawing.stack(u_source, y_source, layer, "met3")
                drawing.box("met3", u_source - 0.3, low - 0.3, u_source + 0.3, high + 0.3)
            items.append(member)
        items.append(item)
        x += width + 2.0
    bus = db.DBox(min(tail.bar.left for tail in tails), tails[0].bar.bottom, max(tail.bar.right for tail in tails),
                  tails[0].bar.top)
    drawing.box("met4", bus.left, bus.bottom, bus.right, bus.top)
    bottom, index = channels.route(items, bottom_of(items) - 0.5, ["vss"])
    return {"bottom": bottom, "tails": tails, "channel": index, "right": max(item.bbox.right for item in items),
            "bus": bus, "left": min(item.bbox.left for item in items)}


def build_pair(drawing, cells, half, spine):
    # halves interdigitated two fingers at a time, a dummy at each end
    device = dict(pair_device(half), nets={})
    cell = cells[device["name"]]
    item = Placed(drawing, device, cell, -cell.dbbox().width() / 2, -cell.dbbox().height() / 2)
    diff, metal = item.shapes["diff"][0], item.shapes["met1"]
    strips = sorted((b for b in metal if abs(b.bottom - diff.bottom) < 0.03 and abs(b.top - diff.top) < 0.03
                     and diff.left <= b.center().x <= diff.right), key=lambda b: b.center().x)
    pads = [b for b in metal if b.height() < 0.5 and (b.bottom >= diff.top or b.top <= diff.bottom)]
    xs = [snap(b.center().x) for b in strips]
    fingers = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    pad_of = [min(pads, key=lambda b: abs(b.center().x - x)) for x in fingers]
    units = half["p"][0]["nf"]
    owner = {2 * u + 2: "pn"[u % 2] for u in range(units)}

    # every strip in via arrays, tail strips on to the met4 sheet
    low, high = diff.bottom, diff.top
    tail_vias = []
    for index, x in enumerate(xs):
        drawing.box("met1", x - 0.13, low, x + 0.13, high)
        drawing.squares("via1", [(x, y) for y in along(low + 0.16, high - 0.16, 0.32)], 0.15)
        if index in owner:
            continue
        drawing.box("met2", x - 0.14, low, x + 0.14, high)
        if 0 < index < len(xs) - 1:
            drawing.box("met3", x - 0.2, low + 0.1, x + 0.2, high - 0.1)
            cuts = along(low + 0.3, high - 0.3, 0.4)
            for name in ("via2", "via3"):
                drawing.squares(name, [(x, y) for y in cuts], 0.2)
            tail_vias.append(len(cuts))
    for a, b in ((0, 1), (len(xs) - 2, len(xs) - 1)):
        drawing.box("met2", xs[a] - 0.14, low, xs[b] + 0.14, high)
    vias = {"via1": len(along(low + 0.16, high - 0.16, 0.32)), "tail via2": min(tail_vias)}

    # each side's wiring in its own frame, the bottom one turned half a circle
    reach = 3.3 + PAIR_BAR
    for sign, side in ((1, "p"), (-1, "n")):
        def box(layer, x0, y0, x1, y1):
            drawing.box(layer, sign * x0, sign * y0, sign * x1, sign * y1)

        def cuts(name, centres, size):
            drawing.squares(name, [(sign * x, sign * y) for x, y in centres], size)

        bar = (3.3, 3.3 + PAIR_BAR)
        # the gate pads and their wiring follow the diffusion's edge, drawn for 3 um fingers
        shift = high - 1.5
        own, other = [], []
        for finger, pad in enumerate(pad_of):
            if sign * pad.center().y < 0:
                continue
            x = sign * pad.center().x
            if finger in (0, len(fingers) - 1):
                # the dummy's gate to the guard ring, its lone pad grown to met1's least area
                box("li", x - 0.085, 1.69 + shift, x + 0.085, 2.25 + shift)
                box("met1", x - 0.145, 1.66 + shift, x + 0.145, 2.05 + shift)
            elif owner[2 * ((finger - 1) // 2) + 2] == side:
                own.append(x)
            else:
                other.append(x)
        for x in own:
            box("met1", x - 0.13, 1.66 + shift, x + 0.13, 2.95)
        box("met1", min(own) - 0.13, 2.55, spine, 2.95)
        for x in other:
            box("met1", x - 0.13, 1.66 + shift, x + 0.13, 2.3 + shift)
            cuts("via1", [(x, 2.14 + shift)], 0.15)
            box("met2", x - 0.14, 1.97 + shift, x + 0.14, bar[1] - 0.1)
            cuts("via2", [(x, y) for y in along(bar[0] + 0.2, bar[1] - 0.3, 0.4)], 0.2)
        # each drain grown between the tail strips and widened over the diffusion's edge up to the gate risers,
        # its met3 kept at the tail strips' met3 spacing
        drains = [sign * x for index, x in enumerate(xs) if owner.get(index) == side]
        riser = (-0.92, 0.44)
        for x in drains:
            box("met2", x - DRAIN_EXIT / 2, -high, x + DRAIN_EXIT / 2, bar[1] - 0.1)
            box("met2", x + riser[0], high + 0.14, x + riser[1], bar[1] - 0.1)
            box("met3", x + riser[0], high + 0.2, x + riser[1], bar[0] + 0.3)
            columns = on_grid(along(x + riser[0] + 0.165, x + riser[1] - 0.165, 0.4))
            rows = on_grid(along(high + 0.365, bar[1] - 0.3, 0.4))
            cuts("via2", [(column, y) for column in columns for y in rows], 0.2)
        vias["drain via2"] = len(columns) * len(rows)
        box("met3", -spine, bar[0], max(drains + other) + 0.3, bar[1])
        cuts("via3", [(x, y) for x in along(-spine + 0.3, -spine + LINE_WIDTH - 0.3, 0.4)
                      for y in along(bar[0] + 0.3, bar[1] - 0.3, 0.4)], 0.2)
        for x in (spine - 1.0, spine - 2.5, spine - 4.0):
            drawing.stack(sign * x, sign * 2.75, "met1", "met4")

    # guard ring to the vss sheet, tail sheet over the pair
    ring = max((b for b in metal if b.height() > 2 * b.width()), key=lambda b: b.right)
    drawing.box("met1", ring.left, -0.2, ring.right + 1.6, 0.2)
    drawing.stack(ring.right + 1.2, 0.0, "met1", "met3")
    drawing.box("met4", xs[0] - 0.3, -reach, xs[-1] + 0.3, reach)

    # a drop to the vss strips each side, clear of the tail sheet and the tank lines, its met3 between the pair's
    # tank bars and its met4 pad the height of the pair
    strip, sheet_right = spine - LINE_WIDTH - LINE_GAP, xs[-1] + 0.3
    pad = db.DBox(sheet_right + 0.45, -8.5, spine - LINE_WIDTH - 0.6, 8.5)
    cuts4 = [(x, y) for x in along(pad.left + 0.6, strip - 0.71, 1.6) for y in along(-7.9, 7.9, 1.6)]
    right = max(x for x, _ in cuts4) + 0.4
    cuts3 = [(x, y) for x in along(right + 0.3, pad.right - 0.17, 0.4) for y in along(-1.8, 1.8, 0.4)]
    for drawing.flip in (False, True):
        drawing.box("met3", sheet_right + 0.6, -2.0, pad.right, 2.0)
        drawing.box("met4", pad.left, pad.bottom, pad.right, pad.top)
        drawing.squares("via4", cuts4, 0.8)
        drawing.squares("via3", cuts3, 0.2)
    drawing.flip = False
    return {"vias": vias, "sheet": db.DBox(xs[0] - 0.3, -reach, xs[-1] + 0.3, reach), "drains": units // 2,
            "riser": riser[1] - riser[0]}


def pair_device(half):
    p, n = half["p"][0], half["n"][0]
    assert (p["w"], p["l"], p["nf"]) == (n["w"], n["l"], n["nf"]), "the pair's halves differ"
    return {"name": "xpair", "kind": p["kind"], "w": p["w"], "l": p["l"], "nf": 2 * p["nf"] + 2}


def tank_covers(drawing, cap):
    plates, tops, strips = dress_mim(drawing, cap, extend=False)
    count = 0
    for top in tops:
        width = top.width() - 0.6 if top.width() > 8.0 else 2.0
        cover = db.DBox(top.center().x - width / 2, top.bottom + 0.3, top.center().x + width / 2, top.top - 0.3)
        # each via4 sits over a square of four via3, since Magic refuses one that cuts a via3 in part
        cuts = [box.center() for box in cap.shapes["via3"] if top.contains(box.center())]
        middles = lambda values: [(a + b) / 2 for a, b in zip(values[::5], values[1::5])]
        columns, rows = middles(sorted({round(c.x, 3) for c in cuts})), middles(sorted({round(c.y, 3) for c in cuts}))
        inside = [x for x in columns if cover.left + 0.4 <= x <= cover.right - 0.4]
        inside = inside or [min(columns, key=lambda x: abs(x - cover.center().x))]
        for x in inside:
            for y in rows:
                if cover.bottom + 0.4 <= y <= cover.top - 0.4:
                    drawing.via("via4", x, y)
                    count += 1
    return plates, count


def draw_bank(drawing, cells, record, side, cap_device, devices, y_top):
    *switches, pull_up = devices
    height_of = lambda device: cells[device["name"]].dbbox().height()
    x_left, y, rows = AXIS + 1.8, y_top, []
    # switch rows, drains up to the met3 sheet, sources down to a met2 bar that runs to the axis
    for device in switches:
        item = Placed(drawing, device, cells[device["name"]], x_left, y - height_of(device))
        strips, y_source, y_drain = dress_mos(drawing, item)
        for key in ("s", "d", "b"):
            item.terminals.pop(key)
        diff = item.shapes["diff"][0]
        sources, drains = strips[0::2], strips[1::2]
        for box in drains:
            strip_arrays(drawing, box.center().x, y_source + 0.45, y_drain - 0.16, "met3")
        for box in sources:
            strip_arrays(drawing, box.center().x, y_source + 0.16, y_drain - 0.45, "met2")
        ring_metal = ring_sides(item, diff)[1]
        x_body = ring_metal.right + 0.45
        drawing.via("via1", x_body, diff.bottom - 0.45)
        item.bar = db.DBox(0.0, item.bbox.bottom - SOURCE_BAR, x_body + 0.25, y_source + 0.16)
        drawing.box("met2", item.bar.left, item.bar.bottom, item.bar.right, item.bar.top)
        item.diff, item.drains, item.sources = diff, [box.center().x for box in drains], len(sources)
        item.cuts = len(along(y_source + 0.45 + 0.16, y_drain - 0.16 - 0.16, 0.32))
        rows.append(item)
        y = item.bar.bottom - 0.8

    up = Placed(drawing, pull_up, cells[pull_up["name"]], x_left + 2.4, y - height_of(pull_up))
    dress_mos(drawing, up)
    _, x_drain, y_drain = up.terminals.pop("d")[0]
    drawing.stack(x_drain, y_drain, "met2", "met3")
    low, high = rows[-1].diff.bottom, rows[0].diff.top
    drawing.box("met3", x_drain - 0.25, y_drain - 0.25, x_drain + 0.25, low + 0.5)
    x_cap = max(rows[0].bbox.right + 0.7, x_drain + 0.25) + 1.6
    cap = Placed(drawing, cap_device, cells[cap_device["name"]], x_cap, y_top - height_of(cap_device))
    plates, via4 = tank_covers(drawing, cap)
    sheet = db.DBox(min(rows[0].drains) - 0.2, low, min(plate.left for plate in plates) + 1.0, high)
    drawing.box("met3", sheet.left, sheet.bottom, sheet.right, sheet.top)
    drawing.box("met2", 0.0, rows[-1].bar.bottom, 0.6, rows[0].bar.top)
    if side == "n":
        rows[-1].add("s", "met2", 0.0, rows[-1].bar.center().y)
    x_switch = sum(row.diff.center().x for row in rows) / len(rows)
    strips, sources = sum(len(row.drains) for row in rows) * rows[0].cuts, sum(row.sources for row in rows)
    pieces = [("top plate", "via4", 0, via4), ("bottom plate sheet", "met3", cap.bbox.center().x - x_switch,
                                               sheet.height()),
              ("drain strips", "via1", 0, strips), ("drain strips", "via2", 0, strips),
              ("source strips", "via1", 0, sources * rows[0].cuts),
              ("source strips 0.28 um", "met2", rows[0].diff.height() / 2, sources * 0.28),
              ("vss bar", "met2", x_switch, sum(row.bar.height() for row in rows))]
    return {"cap": cap, "lead": (sheet.height(), pieces), "items": rows + [up]}


def draw_varactor(drawing, cells, record, side, cap_device, devices, y_top):
    var, gate_resistor = devices
    var_item = Placed(drawing, var, cells[var["name"]], AXIS + 0.8, y_top - height(cells, var))
    metal = var_item.shapes["met1"]
    blocks = [box for box in metal if 0.8 < box.width() < 2.0 and box.height() > 1.0]
    pads = [box for box in metal if 0.15 < box.height() < 0.3 and 0.25 < box.width() < 0.35]

    # the generator's own wells stop at the gate contacts, these reach 0.2 um past them
    for y in sorted({round(box.center().y, 3) for box in var_item.shapes["nwell"]}):
        wells = [box for box in var_item.shapes["nwell"] if abs(box.center().y - y) < 0.01]
        polys = [box for box in var_item.shapes["poly"] if wells[0].bottom - 0.5 < box.center().y < wells[0].top + 0.5]
        drawing.box("nwell", min(b.left for b in wells), min(b.bottom for b in polys) - 0.2,
                    max(b.right for b in wells), max(b.top for b in polys) + 0.2)
    cuts = 0
    for y in sorted({round(box.center().y, 3) for box in blocks}):
        row = [box for box in blocks if abs(box.center().y - y) < 0.01]
        for box in row:
            for y_cut in along(y - 0.6, y + 0.6, 0.4):
                drawing.square("via1", box.center().x, y_cut, 0.15)
                cuts += 1
        drawing.box("met2", 0.0, y - WELL_BAR / 2, max(b.right for b in row), y + WELL_BAR / 2)
    drawing.box("met2", 0.0, var_item.bbox.bottom, var_item.bbox.left - 0.2, var_item.bbox.top)
    for pad in pads:
        drawing.box("met1", pad.center().x - 0.13, pad.center().y - 0.16, pad.center().x + 0.13, pad.center().y + 0.16)
        drawing.stack(pad.center().x, pad.center().y, "met1", "met3")
    sheet = db.DBox(min(p.center().x for p in pads) - 0.25, min(p.center().y for p in pads) - 0.25,
                    max(p.center().x for p in pads) + 0.25, max(p.center().y for p in pads) + 0.25)

    # gate resistor below, capacitor beside
    cell = cells[gate_resistor["name"]]
    resistor_item = Placed(drawing, gate_resistor, cell, AXIS + 4.0, var_item.bbox.bottom - 1.5 - cell.dbbox().height())
    dress_resistor(drawing, resistor_item)
    _, x, y = resistor_item.terminals.pop("b")[0]
    drawing.stack(x, y, "met1", "met3")
    drawing.box("met3", x - 0.25, y - 0.25, x + 0.25, sheet.bottom + 0.5)
    cell = cells[cap_device["name"]]
    cap = Placed(drawing, cap_device, cell, var_item.bbox.right + 1.6, y_top - cell.dbbox().height())
    plates, via4 = tank_covers(drawing, cap)
    sheet = db.DBox(sheet.left, sheet.bottom, min(plate.left for plate in plates) + 1.0, sheet.top)
    drawing.box("met3", sheet.left, sheet.bottom, sheet.right, sheet.top)
    if side == "n":
        var_item.add("well", "met2", 0.0, var_item.bbox.bottom + 1.46)
    box = var_item.bbox
    pieces = [("top plate", "via4", 0, via4), ("gate sheet", "met3", cap.bbox.center().x - box.center().x,
                                               sheet.height()),
              ("gate contacts", "via1", 0, len(pads)), ("gate contacts", "via2", 0, len(pads)),
              ("well contacts", "via1", 0, cuts),
              # a well bar gathers its current along its length, a third of its resistance on average
              ("well bars", "met2", box.width() / 3, var["rows"] * WELL_BAR),
              ("vctrl strap", "met2", box.left, box.height())]
    return {"cap": cap, "lead": (sheet.height(), pieces), "items": [var_item, resistor_item],
            "fingers": var["nf"] * var["rows"]}


def draw_fixed(drawing, cells, record, side, cap_device, devices, y_top):
    cell = cells[cap_device["name"]]
    cap = Placed(drawing, cap_device, cell, 1.2, y_top - cell.dbbox().height())
    plates, via4 = tank_covers(drawing, cap)
    sheet = db.DBox(0.0, min(p.bottom for p in plates), min(p.left for p in plates) + 1.0, max(p.top for p in plates))
    drawing.box("met3", sheet.left, sheet.bottom, sheet.right, sheet.top)
    if side == "n":
        cap.add("bottom", "met3", 0.0, sheet.bottom + 0.3)
    pieces = [("top plate", "via4", 0, via4), ("vss bar", "met3", cap.bbox.center().x, sheet.height())]
    return {"cap": cap, "lead": (sheet.height(), pieces), "items": []}


def draw_detector(drawing, cells, record, side, cap_device, devices, y_top):
    deepest = max(height(cells, device) for device in devices)
    items, u = [], AXIS + 1.0
    for device in devices:
        edge = margins(device)
        # unrelated met3 keeps 1.2 um from a MIM's bottom plate on either side
        u += edge[0] + (1.1 if device["kind"] == "mim" else 0.0)
        items.append(Placed(drawing, device, cells[device["name"]], u, y_top - deepest))
        u += cells[device["name"]].dbbox().width() + edge[1] + (1.6 if device["kind"] == "mim" else 0.5)
        dress(drawing, items[-1])
    cell = cells[cap_device["name"]]
    cap = Placed(drawing, cap_device, cell, record["detector"], y_top - cell.dbbox().height())

    # bottom plate on the tank, so its via4 sits outside the capacitor at the top of the contact strip
    plates, tops, strips = dress_mim(drawing, cap, extend=False)
    strip = max(strips, key=lambda box: box.right)
    x_via, y_via = strip.right + 1.0, strip.top - 1.1
    drawing.box("met4", strip.left, y_via - 0.6, x_via + 0.6, y_via + 0.6)
    drawing.via("via4", x_via, y_via)
    top = tops[0]
    # unrelated met3 keeps 1.34 um from the capacitor
    y_lead = min(plate.bottom for plate in plates) - 1.6
    drawing.box("met4", top.center().x - 0.5, y_lead - 0.25, top.center().x + 0.5, top.bottom + 0.5)
    drawing.via("via3", top.center().x, y_lead)
    cap.add("top", "met3", top.center().x, y_lead)
    return {"cap": cap, "lead": (cap.bbox.height(), [("top plate", "via4", 0, 1)]), "items": items}


DRAW = {"det": draw_detector, "fixed": draw_fixed, "hi": draw_varactor, "lo": draw_varactor}


def build_stack(drawing, cells, channels, half, y_top):
    support = {device["name"]: device for row in SUPPORT for device in row}
    hold = [support[name] for name in BESIDE_DETECTORS]
    extra = {"p": hold[:len(hold) // 2], "n": hold[len(hold) // 2:]}
    # both detectors' capacitors beyond the wider half's devices
    advance = lambda device: cells[device["name"]].dbbox().width() + sum(margins(device)) + (
        2.7 if device["kind"] == "mim" else 0.5)
    detector = AXIS + 2.1 + max(sum(map(advance, half[side][1]["det"][1] + extra[side])) for side in "pn")
    stack = []
    drawing.mirror = 0.0
    for key in STACK:
        record = {"key": key, "parts": {}, "top": y_top, "detector": detector}
        for side in "pn":
            drawing.flip = side == "p"
            cap_device, devices = half[side][1][key]
            record["parts"][side] = DRAW.get(key, draw_bank)(drawing, cells, record, side, cap_device,
                                                             devices + (extra[side] if key == "det" else []), y_top)
        drawing.flip = False
        placed = [item for side in "pn" for item in record["parts"][side]["items"]]
        placed += [record["parts"][side]["cap"] for side in "pn"]
        record["bottom"], record["channel"] = channels.route(placed, bottom_of(placed) - 0.5, ["vss"])
        stack.append(record)
        y_top = record["bottom"] - CELL_GAP
    drawing.mirror = None
    return stack


def build_tank(drawing, cells, channels, half):
    reach = 3.3 + PAIR_BAR
    start = reach + TIER_GAP + 10.0
    stack = build_stack(drawing, cells, channels, half, -start)
    edge = snap(drawing.top.dbbox().right + 1.0)
    spine = (cells["xpair"].dbbox().width() + 5.0) / 2 + LINE_GAP + LINE_WIDTH
    pair = build_pair(drawing, cells, half, spine)
    sheet = pair["sheet"]
    tails = build_tails(drawing, cells, channels, -(reach + TIER_GAP + 3.0))
    terminals = snap(-stack[-2]["bottom"])
    detector = stack[-1]["parts"]["n"]["cap"].real
    below = snap(-stack[-1]["top"])

    # the sheets reach over the detectors' capacitors but not their devices, which differ between the halves
    for side, sign in (("p", -1), ("n", 1)):
        x0, x1 = sorted((sign * (spine - LINE_WIDTH), sign * spine))
        drawing.box("met4", x0, -reach - 1.0, x1, start - 1.0)
        drawing.box("met5", x0, -reach - 1.0, x1, start)
        for x in along(x0 + 0.8, x1 - 0.8, 1.6):
            drawing.squares("via4", [(x, y) for y in along(-reach - 0.2, start - 1.8, 1.6)], 0.8)
        drawing.box("met5", sign * AXIS, start - 1.0, sign * edge, below)
        drawing.box("met5", sign * (detector.left - 0.5), below - 0.5, sign * edge, detector.top + 0.5)
        drawing.label("met5", sign * (edge + AXIS) / 2, terminals, f"tank_{side}")

    # the tail sheet down to the tails' bus, with a piece above the pair too so that both halves see the same
    # tail around them, and a vss strip beside each tank line that leaves the tail sheet uncovered
    descent = TAIL_WIDTH / 2
    drawing.box("met4", -descent, tails["bus"].bottom, descent, sheet.bottom + 0.5)
    drawing.box("met4", -descent, sheet.top - 0.5, descent, sheet.top + TIER_GAP + 3.0)
    width = spine - LINE_WIDTH - LINE_GAP
    for sign in (-1, 1):
        drawing.box("met5", sign * (descent + LINE_GAP), tails["bottom"] + 1.0, sign * width, start - 2.8)
    drawing.box("met5", tails["left"], tails["bottom"] + 1.0, tails["right"], tails["bus"].bottom - LINE_GAP)
    tracks = channels.channels[tails["channel"]][1]
    taken = [x for _, _, _, xs in tracks.values() for x in xs]
    room = [x for x in (snap(-width + 0.8 + 0.05 * step) for step in range(int((2 * width - 1.6) / 0.05) + 1))
            if abs(x) >= sheet.right + 0.9]
    x = max(room, key=lambda x: min(abs(x - t) for t in taken))
    drawing.stack(x, tracks["vss"][1], "met3", "met5")
    tracks["vss"][3].append(x)

    # a vss strip on met4 each side of the stack, joining every cell's vss track
    strip = edge + LINE_GAP + 1.0
    ends = []
    drawing.mirror = 0.0
    for record in stack:
        channels.spans[record["channel"]] = edge + 0.5
        tracks = channels.channels[record["channel"]][1]
        for sign in (-1, 1):
            drawing.stack(sign * strip, tracks["vss"][1], "met2", "met4")
            tracks["vss"][3].append(sign * strip)
        ends.append(-tracks["vss"][1])
    drawing.mirror = None
    for sign in (-1, 1):
        drawing.box("met4", sign * strip - 1.0, min(ends) - 0.5, sign * strip + 1.0, max(ends) + 0.5)
    return {"pair": pair, "stack": stack, "tails": tails, "half": half, "edge": edge, "top": terminals,
            "bottom_stack": start, "bottom": tails["bottom"], "right": max(strip + 1.0, tails["right"])}


def build(folder):
    drawing = Drawing("vco_core")
    half = {side: tank_side(side) for side in "pn"}
    tank_devices = [d for side in "pn" for m, ds in half[side][1].values() for d in [m] + ds]
    devices = tank_devices + TAILS + [device for row in SUPPORT for device in row] + [pair_device(half)]
    names = generate(devices, folder)
    for device in devices:
        # devices of equal parameters share one generated cell, which must be read once
        if not drawing.layout.has_cell(names[device["name"]]):
            drawing.layout.read(str(folder / f"{device['name']}.gds"))
    cells = {device["name"]: drawing.layout.cell(names[device["name"]]) for device in devices}
    channels = Channels(drawing)
    tank = build_tank(drawing, cells, channels, half)
    y, right = tank["bottom"] - TIER_GAP, tank["right"]
    x_left = drawing.top.dbbox().left
    moved = set(BESIDE_DETECTORS + sum(BESIDE_TAIL.values(), []))

    # the support rows under the tank, each group in rows about as wide as the stack
    rows = [[]]
    for group in SUPPORT:
        for device in (d for d in group if d["name"] not in moved):
            if row_width(cells, rows[-1] + [device]) > ROW_LENGTH:
                rows.append([])
            rows[-1].append(device)
        rows.append([])
    for row in filter(None, rows):
        placed, x, previous = [], x_left, None
        for device in row:
            cell = cells[device["name"]]
            if previous is not None:
                # unrelated met3 keeps 1.2 um from a MIM's bottom plate
                spacing = 1.6 if "mim" in (device["kind"], previous["kind"]) else 0.5
                x += margins(previous)[1] + margins(device)[0] + spacing
            placed.append(Placed(drawing, device, cell, x, y - cell.dbbox().height()))
            dress(drawing, placed[-1])
            x, previous = placed[-1].bbox.right, device
        right = max(right, x + margins(previous)[1])
        y = channels.route(placed, bottom_of(placed), ["vss", "vdd"])[0]
    channels.finish(right + 2.0)

    # a via4 that cuts a via3 in part is dropped, since Magic refuses it
    layout = drawing.layout
    cuts3 = db.Region(drawing.top.begin_shapes_rec(layout.layer(*LAYERS["via3"])))
    shapes = drawing.top.shapes(layout.layer(*LAYERS["via4"]))
    for shape in list(shapes.each()):
        cut = db.Region(shape.polygon)
        if not (cuts3.interacting(cut) - cuts3.inside(cut)).is_empty():
            shapes.erase(shape)
    return drawing, tank


MU0 = 4e-7 * math.pi
# the kit's nominal MIM capacitance per um2 and per um of edge
MIM_AREA, MIM_PERIMETER = 2.0e-15, 0.19e-15
RC = PDK / "libs.tech/ngspice"
LEF = PDK / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
SWING = 1.7
FREQUENCY = 3.2e9
OMEGA = 2 * math.pi * FREQUENCY
TAIL_CURRENT = 11.2e-3
# the kit's LEF gives its limits at Tj 90 C only, so they are derated to 125 C by Black's equation with
# n = 2 and Ea = 0.8 eV, a factor of 0.33
DERATE = math.exp(-0.8 / (2 * 8.617e-5) * (1 / 363.15 - 1 / 398.15))
# the bias at which the devices' own figures are read: gate levels near 1.5 and 0.69 V, vctrl at mid-range,
# an open bit's drain at vdet, and the largest varactor capacitance with vctrl at its low end
GATE_LEVEL = {"hi": 1.5, "lo": 0.69}
VCTRL, VCTRL_LOW, VDET = 0.9, 0.4, 1.0
BANDS = (0, 15, 31)


def kit_metal(layer):
    """Sheet resistance, or a via's resistance, at tt and its temperature coefficients about tnom (30 C)."""
    typical = (RC / "r+c/res_typical__cap_typical.spice").read_text()
    model = (RC / "sky130_fd_pr__model__r+c.model.spice").read_text()
    number = layer[-1]
    name = f"rm{number}" if layer.startswith("met") else "rcvia" + ("" if number == "1" else number)
    value = lambda text, key: float(re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text).group(1))
    suffix = name[1:] if layer.startswith("met") else name[2:]
    return value(typical, name), value(model, f"tc1r{suffix}"), value(model, f"tc2r{suffix}")


def sheet(layer, temp):
    rsh, tc1, tc2 = kit_metal(layer)
    return rsh * (1 + tc1 * (temp - 30) + tc2 * (temp - 30) ** 2)


def lef_limits():
    """Average current limits per via (mA) and per um of metal (mA/um) at 90 C, and rms per um of metal."""
    limits, layer = {}, None
    for line in LEF.read_text().splitlines():
        found = re.match(r"\s*LAYER\s+(\S+)", line)
        if found:
            layer = found.group(1)
        found = re.match(r"\s*(DC|AC)CURRENTDENSITY\s+(AVERAGE|RMS)\s+([0-9.]+)", line)
        if found and layer:
            limits[(layer, found.group(1))] = float(found.group(3))
    return limits


def elliptic(k):
    a, b = 1.0, math.sqrt(1 - k * k)
    for _ in range(40):
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def sheet_loop(width, gap):
    """Per metre, the loop of two coplanar sheets of one width across a gap, L' = mu0 K(k) / K(k'), with
    k = s / (s + 2 w)."""
    k = gap / (gap + 2 * width)
    return MU0 * elliptic(k) / elliptic(math.sqrt(1 - k * k))


def crossing(width, depth):
    """Per metre, a lead under the tank sheet, whose eddy current returns it at the depth between them:
    L' = mu0 h / (w + 2 h), a parallel-plate line with its fringe."""
    return MU0 * depth / (width + 2 * depth)


def device_figures(folder, switch):
    """Bit 0's on-resistance and open drain capacitance, and a varactor finger's series R and C, at tt, 27 C."""
    fet = f"sky130_fd_pr__nfet_01v8 w={switch['w'] * switch['nf']:g} l=0.15 nf={switch['nf']}"
    var = "sky130_fd_pr__cap_var_lvt w=2 l=0.18"
    points = {"on": ("d", f"xon d g 0 0 {fet}\nvg g 0 1.8", 0), "off": ("e", f"xoff e 0 0 0 {fet}", VDET),
              "hi": ("h", f"xhi h hw 0 {var}\nvhw hw 0 {VCTRL}", GATE_LEVEL["hi"]),
              "lo": ("k", f"xlo k kw 0 {var}\nvkw kw 0 {VCTRL}", GATE_LEVEL["lo"]),
              "top": ("t", f"xtop t tw 0 {var}\nvtw tw 0 {VCTRL_LOW}", GATE_LEVEL["hi"])}
    deck = [f'* the tank devices at {FREQUENCY:g} Hz', f'.lib "{RC / "sky130.lib.spice"}" tt']
    for name, (node, lines, bias) in points.items():
        deck += [lines, f"v{name} {node} 0 dc {bias} ac 1"]
    deck += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for name in points:
        deck += [f"let {name}_r = real(-1/i(v{name}))", f"let {name}_c = -1/({OMEGA}*imag(-1/i(v{name})))",
                 f'echo "FIGURE {name} $&{name}_r $&{name}_c"']
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.sp").write_text("\n".join(deck + [".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, capture_output=True, text=True)
    found = {line.split()[1]: line.split()[2:] for line in done.stdout.splitlines() if line.startswith("FIGURE ")}
    if done.returncode or sorted(found) != sorted(points):
        sys.exit(f"ngspice gave no device figures:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {f"{name}_{part}": float(value) for name, values in found.items() for part, value in zip("rc", values)}


def series(*capacitances):
    return 1 / sum(1 / c for c in capacitances)


BRANCH = {"fixed": "fixed", "det": "det", "hi": "gate_hi", "lo": "gate_lo",
          **{f"bank{bit}": f"bank{bit}" for bit in range(5)}}
# det_p's own load: 37 fF of wiring to nets other than the tank in the merged extraction and about 10 fF of
# its devices' junctions
DETECTOR_NODE = 47e-15
COIL_SIDE = re.compile(r"^l_p \S+ \S+ (\S+)\s*$.*^r_p \S+ \S+ (\S+) ", re.M | re.S)


def capacitance(record, figures, band, largest=False):
    """A branch's capacitance a side as the coil sees it in a band, or at its largest."""
    key, device = record["key"], record["parts"]["n"]["cap"].device
    value = device["nx"] * device["ny"] * (MIM_AREA * device["w"] * device["l"] +
                                           MIM_PERIMETER * 2 * (device["w"] + device["l"]))
    if key.startswith("bank") and not (largest or band >> int(key[-1]) & 1):
        return series(value, figures["off_c"] * (1 << int(key[-1])))
    if key in ("hi", "lo"):
        return series(value, record["parts"]["n"]["fingers"] * figures["top_c" if largest else f"{key}_c"])
    return series(value, DETECTOR_NODE) if key == "det" else value


def device_resistance(record, figures, band):
    """The device's own series resistance: the MIM model's, rm3 l / w and rcvia3 over its contacts a unit, with
    the switch's on-resistance scaled from bit 0 by width, or the varactor fingers' from the model."""
    key, device = record["key"], record["parts"]["n"]["cap"].device
    contacts = device["w"] * device["l"] / (0.17 + 0.25 + 0.14) ** 2
    unit = sheet("met3", 27) * device["l"] / device["w"] + sheet("via3", 27) / contacts
    value = unit / (device["nx"] * device["ny"])
    if key.startswith("bank") and band >> int(key[-1]) & 1:
        value += figures["on_r"] / (1 << int(key[-1]))
    if key in ("hi", "lo"):
        value += figures[f"{key}_r"] / record["parts"]["n"]["fingers"]
    return value


def branches(tank, figures, band, temp=27):
    """Each branch's series R and L a side, and the tank line's. The sheets carry each cell's current from the
    coil's terminals along the axis, and a segment carrying the current of the cells beyond it is shared among
    them: branch k takes L_s C_s / C_k of segment s, with C_s the capacitance beyond s in the band, which keeps
    every branch's drop and the sum of L I^2.

    A cell's own lead runs from the tank sheet down its via4, along its bottom plate or gate sheet, through the
    switch's or the wells' contacts and along the source bar or well bars to the axis, where the other half takes
    the current back. A piece of metal gives r l / w, a via array r / n. A lead's inductance is its run to the axis
    under the sheet."""
    # each cell's own lead
    text = (PDK / "libs.tech/magic/sky130A.tech").read_text()
    metal = {f"met{name[1]}": (float(z), float(t)) for name, z, t in re.findall(r"height\s+all(m\d)\s+(\S+)\s+(\S+)",
                                                                                 text)}
    depth = metal["met5"][0] - metal["met3"][0] - metal["met3"][1] / 2
    own = {}
    for record in tank["stack"]:
        part = record["parts"]["n"]
        width, pieces = part["lead"]
        resistance = sum(sheet(layer, temp) * (1 if layer.startswith("via") else length) / extent
                         for _, layer, length, extent in pieces)
        box = part["cap"].real
        own[record["key"]] = (resistance, crossing(width, depth) * box.center().x * 1e-6, box.center().y)

    *order, detector = tank["stack"]
    order.reverse()
    caps = [capacitance(record, figures, band) for record in order]
    per_length = sheet_loop(tank["edge"] - AXIS, 2 * AXIS) / 2 * 1e-6
    per_ohm = sheet("met5", temp) / (tank["edge"] - AXIS)
    ys = [tank["top"]] + [own[record["key"]][2] for record in order]
    line = (per_ohm * (ys[0] - ys[1]), per_length * (ys[0] - ys[1]))
    result = {}
    for index, record in enumerate(order):
        resistance, inductance, _ = own[record["key"]]
        for segment in range(1, index + 1):
            share = sum(caps[segment:]) / caps[index] * (ys[segment] - ys[segment + 1])
            resistance, inductance = resistance + per_ohm * share, inductance + per_length * share
        result[record["key"]] = (resistance, inductance, caps[index])
    resistance, inductance, y = own["det"]
    result["det"] = (resistance + per_ohm * (y - ys[0]), inductance + per_length * (y - ys[0]),
                     capacitance(detector, figures, band))
    return result, line


def fit(values):
    above, below = values[1] / values[0] - 1, values[2] / values[0] - 1
    return (above - below) / 100, (above + below) / (2 * 50 ** 2)


def tank_q(tank, figures, band, counted=True):
    """The tank's Q at 3.2 GHz: the coil a side against the branches in parallel behind the tank line."""
    found, line = branches(tank, figures, band)
    admittance = 0
    for record in tank["stack"]:
        resistance, inductance, value = found[record["key"]]
        if not counted:
            resistance, inductance = 0.0, 0.0
        resistance += device_resistance(record, figures, band)
        admittance += 1 / (resistance + 1j * OMEGA * inductance + 1 / (1j * OMEGA * value))
    impedance = 1 / admittance + ((line[0] + 1j * OMEGA * line[1]) if counted else 0)
    coil_l, coil_r = (float(value) for value in COIL_SIDE.search((ROOT / "circuits/coil.spice").read_text()).groups())
    capacitive = -impedance.imag / impedance.real
    return capacitive, 1 / (coil_r / (OMEGA * coil_l) + 1 / capacitive)


def report(drawing, tank, out):
    figures = device_figures(out / "devices", tank["half"]["n"][1]["bank0"][1][0])
    found, line = branches(tank, figures, 31)
    print("branch a side, band 31 at 27 C: series R and L of the wiring, Q at 3.2 GHz with it and the device's own")
    for record in reversed(tank["stack"]):
        resistance, inductance, value = found[record["key"]]
        own = device_resistance(record, figures, 31)
        reactance = 1 / (OMEGA * value) - OMEGA * inductance
        print(f"  {BRANCH[record['key']]:8s} {value * 1e15:6.1f} fF  {resistance * 1e3:7.1f} mohm  "
              f"{inductance * 1e12:6.1f} pH  Q {reactance / (resistance + own):6.1f}  device Q "
              f"{1 / (OMEGA * value * own):6.1f}")
    print(f"tank line a side: {line[1] * 1e12:.2f} pH, {line[0] * 1e3:.2f} mohm at 27 C")
    for band in BANDS:
        counted, tank_with = tank_q(tank, figures, band)
        bare, tank_bare = tank_q(tank, figures, band, counted=False)
        print(f"band {band:2d}: capacitance Q {counted:.1f} with every branch counted ({bare:.1f} devices alone), "
              f"tank Q with the coil {tank_with:.2f} ({tank_bare:.2f})")
    temps = [branches(tank, figures, 31, temp) for temp in (27, 77, -23)]
    (out / "vco_core_wiring.spice").write_text(wiring_text(temps))
    print(f"stack: {2 * tank['edge']:.1f} um wide, {tank['top'] - tank['bottom_stack']:.1f} um from the pair's side "
          f"to the coil's, outline {drawing.top.dbbox().width():.1f} by {drawing.top.dbbox().height():.1f} um")

    # each half of the pair carries the tail current for half of each cycle, so its strips are held to the DC limits
    # at half the tail current, their average, and each tail to the whole tail current. A branch carries 2 pi f C
    # Vrms at its largest C, Vrms a quarter of the differential 1.7 V peak to peak over root 2. Via rows hold the
    # rms current to the via's DC limit, metal rows to the layer's rms limit.
    limits = lef_limits()
    via = lambda name: limits[("via" if name == "via1" else name, "DC")]
    pair, tail_strip = tank["pair"], TAIL_CURRENT / tank["half"]["p"][0]["nf"]
    per_drain = TAIL_CURRENT / 2 / pair["drains"]
    # a tail strip lies between a finger of each half, so it carries two fingers' share at all times
    rows = [("pair drain strip, via1", per_drain / pair["vias"]["via1"], via("via1")),
            ("pair drain riser, via2", per_drain / pair["vias"]["drain via2"], via("via2")),
            (f"pair drain exit, met2 {DRAIN_EXIT:.2f} um", per_drain / DRAIN_EXIT, limits[("met2", "DC")]),
            (f"pair drain riser, met2 {pair['riser']:.2f} um", per_drain / pair["riser"], limits[("met2", "DC")]),
            (f"pair drain riser, met3 {pair['riser']:.2f} um", per_drain / pair["riser"], limits[("met3", "DC")]),
            ("pair tail strip, via1", tail_strip / pair["vias"]["via1"], via("via1")),
            ("pair tail strip, via2 and via3", tail_strip / pair["vias"]["tail via2"], via("via2")),
            ("pair tank bar, met3", TAIL_CURRENT / 2 / PAIR_BAR, limits[("met3", "DC")])]
    for tail in tank["tails"]["tails"]:
        per_strip = TAIL_CURRENT / tail.drains
        rows += [(f"{tail.name} strip, via1", per_strip / tail.vias["via1"], via("via1")),
                 (f"{tail.name} strip, met4 0.4 um", per_strip / 0.4, limits[("met4", "DC")]),
                 (f"{tail.name} vss bar, via3", TAIL_CURRENT / tail.vias["via3"], via("via3")),
                 (f"{tail.name} vss bar, via4", TAIL_CURRENT / tail.vias["via4"], via("via4"))]
    rows.append(("tail sheet to the tails, met4", TAIL_CURRENT / TAIL_WIDTH, limits[("met4", "DC")]))
    total = 0.0
    for record in tank["stack"]:
        part = record["parts"]["n"]
        current = OMEGA * capacitance(record, figures, 31, largest=True) * SWING / 4 / math.sqrt(2)
        total += current
        rows += [(f"{part['cap'].name[:-2]} {what}, {layer} (rms)", current / extent,
                  via(layer) if layer.startswith("via") else limits[(layer, "AC")])
                 for what, layer, _, extent in part["lead"][1]]
    rows.append(("tank sheet, met5 (rms)", total / (tank["edge"] - AXIS), limits[("met5", "AC")]))
    print(f"current at 125 C against the LEF's 90 C limits times {DERATE:.2f} (mA per via or per um)")
    for name, current, limit in rows:
        print(f"  {name:44s} {current * 1e3:7.3f}  limit {limit * DERATE:6.3f}  "
              f"{'ok' if current * 1e3 <= limit * DERATE else 'over'}")


def wiring_text(temps):
    """The tank lines and branches at 27 C with tc1 and tc2 fitted at 77 and -23 C. The shares are band 31's,
    with every bit on, where each bit's wiring matters most, so in lower bands they overstate the lines."""
    (found, line), *others = temps
    line_tc = fit([line[0]] + [other[1][0] for other in others])
    branch_tc = fit([sum(value[0] for value in found.values())] +
                    [sum(value[0] for value in other[0].values()) for other in others])
    sides = " ".join(f"tank_line_l_{side}={line[1]:.4g} tank_line_r_{side}={line[0]:.4g}" for side in "pn")
    text = ("* written by layout/vco_core.py from the drawn tank lines and branches\n"
            f".param {sides} tank_line_tc1={line_tc[0]:.4g} tank_line_tc2={line_tc[1]:.4g}\n.param")
    for key, name in BRANCH.items():
        text += f" branch_l_{name}={found[key][1]:.4g} branch_r_{name}={found[key][0]:.4g}"
    return text + f" branch_tc1={branch_tc[0]:.4g} branch_tc2={branch_tc[1]:.4g}\n"


def coupling(path):
    wiring = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("CW"):
            wiring[frozenset(fields[1:3])] = wiring.get(frozenset(fields[1:3]), 0.0) + float(fields[3])
    between = lambda a, b: wiring.get(frozenset((a, b)), 0.0) * 1e15
    total = lambda net: sum(value for nets, value in wiring.items() if net in nets) * 1e15
    worst = 0.0
    for quiet in QUIET:
        for net in DIGITAL:
            worst = max(worst, between(quiet, net))
            print(f"{quiet} to {net}: {between(quiet, net):.3f} fF")
    print(f"largest: {worst:.3f} fF")
    for title, a, b in (("wiring on tank_p and tank_n", total("tank_p"), total("tank_n")),
                        ("gate to tail, xpair_p (tank_n) and xpair_n (tank_p)", between("tank_n", "tail"),
                         between("tank_p", "tail")),
                        ("gate to vss, xpair_p (tank_n) and xpair_n (tank_p)", between("tank_n", "vss"),
                         between("tank_p", "vss"))):
        print(f"{title}: {a:.2f} and {b:.2f} fF, {abs(a - b) / max(a, b, 1e-9) * 100:.2f} % apart")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--coupling", metavar="MERGED", help="read couplings from a merged extraction instead")
    arguments = parser.parse_args()
    if arguments.coupling:
        coupling(arguments.coupling)
        sys.exit()
    out = ROOT / "build"
    drawing, tank = build(out / "layout")
    drawing.layout.write(str(out / "vco_core.gds"))
    report(drawing, tank, out)
