"""Writes doc/datasheet.rst from one sign-off run of slake and of vco_core."""
import argparse
import csv
import dataclasses
import fnmatch
import itertools
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import parameters, sequencer  # noqa: E402
import supplies  # noqa: E402

PLOTS = {
    "tuning_tt.png": "Tuning curves of every band at tt, from the vco bench of the {run}.",
    "lock_tt.png": "Phase error and vctrl of the loop_tt settling run at tt with the reference leading, from the {run}.",
    "phase_noise_ss.png": "Phase noise by source at ss, from the model on the blocks bench's measurements of the {run}.",
    "layout.png": "Drawing of vco_core, as extracted for the {run}.",
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
# figures of the loop benches and the line of their log that names the run that gave each
FIGURE_RUNS = {"start_error_ps": "run_settling", "phase_error_ps": "run_settling", "mean_error_ps": "run_settling",
               "divide_ratio": "run_count", "correction_sign": "run_sign", "power_mw": "run_power",
               "step_error_pct": "run_model_agreement"}
RUN_WORDS = {"behavioural": "stand-in", "transistors": "whole loop", "measured_ports": "measured ports"}
POWER_BENCHES = ("loop_tt", "loop")

PLL_PORTS = {
    "vdd": ("supply", "1.8 V supply (1.71 to 1.89 V)"),
    "vss": ("supply", "ground"),
    "ref": ("input", "100 MHz reference clock, CMOS levels"),
    "band0": ("input", "bank code bit 0, from slake_ctrl band[0]"),
    "band1": ("input", "bank code bit 1"),
    "band2": ("input", "bank code bit 2"),
    "band3": ("input", "bank code bit 3"),
    "band4": ("input", "bank code bit 4, the largest capacitor"),
    "bias_en": ("input", "enables the bias block; low turns off every reference current, vmid, vvar and vdet, "
                         "and with them every divider and output"),
    "vco_en": ("input", "enables the VCO core and cml_to_cmos"),
    "pump_en": ("input", "enables the charge pump; low holds slip high"),
    "hold": ("input", "closes the loop filter's switch that holds vctrl at vmid"),
    "holdb": ("input", "complement of hold"),
    "div_rst_n": ("input", "resets the TSPC divider while low"),
    "out_p": ("output", "3.2 GHz CML output, positive side, up to 100 fF"),
    "out_n": ("output", "3.2 GHz CML output, negative side, up to 100 fF"),
    "fb": ("output", "divided clock at 100 MHz, as the PFD sees it"),
    "tap": ("output", "200 MHz clock from the first TSPC stage, counted by the band search"),
    "up": ("output", "PFD up pulse"),
    "dn": ("output", "PFD down pulse"),
    "slip": ("output", "high for a cycle whose up or dn pulse outlasts the reset pulse, or while vctrl lies "
                       "outside its window"),
}
CTRL_PORTS = {
    "clk": "reference clock (ref), on which every register runs",
    "rst_n": "reset, asserted low asynchronously and released on clk",
    "reg_addr": "register address",
    "reg_wdata": "register write data",
    "reg_write": "write strobe, taken at the rising edge of clk that ends the cycle",
    "reg_rdata": "register read data, combinational from reg_addr",
    "tap": "tap of slake_pll, counted in its own clock domain",
    "slip": "slip of slake_pll, synchronised to clk",
    "band": "bank code to band4 to band0",
    "hold": "to hold of slake_pll",
    "holdb": "to holdb of slake_pll",
    "bias_en": "to bias_en of slake_pll",
    "vco_en": "to vco_en of slake_pll",
    "pump_en": "to pump_en of slake_pll",
    "div_rst_n": "to div_rst_n of slake_pll",
    "locked": "lock declared, as STATUS.locked",
}
CTRL_PORT = re.compile(r"(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*,?")


class DatasheetError(Exception):
    pass


# inputs

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float
    high: float
    corners: list
    at: dict
    samples: int
    stretch: bool
    origin: str

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    def margin(self, value):
        return min([value - bar for bar in [self.low] if bar is not None]
                   + [bar - value for bar in [self.high] if bar is not None], default=0.0)

    def limit(self):
        if self.low is not None and self.high is not None:
            text = f"{number(self.low)} to {number(self.high)}"
        elif self.low is not None:
            text = f"at least {number(self.low)}"
        elif self.high is not None:
            text = f"at most {number(self.high)}"
        else:
            text = "reported"
        return text + " (stretch)" * self.stretch

    def points(self):
        """Each combination of the row's conditions as the run names it (temp=-40)."""
        names = sorted(self.at)
        values = [self.at[name] if isinstance(self.at[name], list) else [self.at[name]] for name in names]
        return [" ".join(f"{name.lower()}={value}" for name, value in zip(names, chosen))
                for chosen in itertools.product(*values)]


@dataclasses.dataclass
class Config:
    name: str
    path: Path
    corners: dict
    rows: list


def spec_rows(entries, corners, origin, path):
    rows = []
    for entry in entries:
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as missing:
            raise DatasheetError(f"{path}: a [[spec]] row without {missing}") from None
        for key in ("min", "max"):
            if key in entry and not isinstance(entry[key], (int, float)):
                raise DatasheetError(f"{path}: row {name} has {key} = {entry[key]!r}, not a number")
        unknown = [corner for corner in entry.get("corners", []) if corner not in corners]
        if unknown:
            raise DatasheetError(f"{path}: row {name} names corners {', '.join(unknown)} that the file does not hold")
        rows.append(Row(name, figure, entry.get("about", name), entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        list(entry.get("corners", corners)), entry.get("at", {}), entry.get("samples", 0),
                        bool(entry.get("stretch", False)), origin))
    return rows


def read_config(path):
    """The configuration's own rows and those of the limits file that it includes, with the corners."""
    own = read_toml(path)
    included = own.get("include", [])
    included = [included] if isinstance(included, str) else included
    if len(included) != 1:
        raise DatasheetError(f"{path}: expected one included limits file, found {len(included)}")
    limits_path = ROOT / included[0]
    limits = read_toml(limits_path)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not corners:
        raise DatasheetError(f"{limits_path}: no [[corner]]")
    rows = spec_rows(limits.get("spec", []), corners, "specification", limits_path)
    rows += spec_rows(own.get("spec", []), corners, "design", path)
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    return Config(own.get("name", Path(path).stem), Path(path), corners, rows)


def number(value):
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e15:
        value = int(value)
    if isinstance(value, int):
        return f"{value:,}" if abs(value) >= 10000 else str(value)
    if abs(value) >= 1e5:
        return f"{value:,.0f}"
    return f"{value:.5g}"


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


@dataclasses.dataclass
class Value:
    value: float
    where: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def condition(self):
        return " ".join(word for word in self.where.split()[1:] if "=" in word)

    @property
    def sample(self):
        found = re.search(r"\bsample (\d+)$", self.where)
        return int(found[1]) if found else None


def read_values(run, config):
    """{row name: [Value]} from the run's values.csv, every line checked against the rows."""
    path = Path(run) / "spec" / "values.csv"
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    rows = {row.name: row for row in config.rows}
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path}, line {index}"
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(line)} fields where {len(VALUES_HEADER)} were expected")
        name, point, text_value, unit, netlist = line
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"{where}: row {name!r} is in neither {config.path} nor its limits file")
        if unit != row.unit:
            raise DatasheetError(f"{where}: row {name} in {unit!r} where its limits give {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        if not re.fullmatch(r"\w+( [\w.]+=[-+\w.]+)*( sample \d+)?", point):
            raise DatasheetError(f"{where}: where {point!r} is not 'CORNER [NAME=VALUE ...] [sample N]'")
        found = Value(parse_number(text_value, where), point, netlist)
        if found.corner not in row.corners:
            raise DatasheetError(f"{where}: row {name} at {found.corner}, where it is not judged")
        values.setdefault(name, []).append(found)
    return values


def judged(row, values, run):
    """{corner: [Value]} of a row, with every corner, condition and sample that the row asks for."""
    found = values.get(row.name)
    if not found:
        raise DatasheetError(f"{run}: no figure of row {row.name} ({row.figure}) in values.csv")
    by_corner = {}
    for corner in row.corners:
        here = [value for value in found if value.corner == corner]
        for point in row.points():
            chosen = [value for value in here if value.condition == point]
            label = f"{row.name} at {corner}" + f" {point}" * bool(point)
            if not chosen:
                raise DatasheetError(f"{run}: no figure of row {label} in values.csv")
            samples = {value.sample for value in chosen}
            if row.samples and (None in samples or len(samples) != row.samples):
                raise DatasheetError(f"{run}: row {label} has {len(samples - {None})} samples in values.csv, "
                                     f"where it asks for {row.samples}")
        by_corner[corner] = here
    return by_corner


def worst(row, values):
    return min(values, key=lambda value: row.margin(value.value))


def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def log_figure(path, name, numeric=True):
    """The value of the last 'name = value' line of a bench's command.log."""
    lines = [line.strip() for line in read_text(path).splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise DatasheetError(f"{path}: no line '{name} = ...'")
    for line in lines:
        if not re.fullmatch(rf"{re.escape(name)} = \S+", line):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
    text = lines[-1].split(" = ")[1]
    return parse_number(text, f"{path}, {name}") if numeric else text


def kind(row, value, run):
    """Where a figure comes from, by the cells that its run simulated and the row's own words."""
    folder = Path(run) / "spec" / row.bench / folder_name(value.where)
    cells = read_text(folder / "cells.spice")
    extracted = re.findall(r"(?m)^\* (\w+), extracted", cells)
    if value.netlist == "layout" and not extracted:
        raise DatasheetError(f"{folder}: values.csv says layout, and cells.spice holds no extracted cell")
    if not re.search(r"(?mi)^\s*\.subckt\b", cells):
        text = "logic and flow"
    elif extracted:
        text = " and ".join("extracted core" if cell == "vco_core" else f"extracted {cell}" for cell in extracted)
    else:
        text = "schematic"
    if "(model)" in row.about:
        text = "model" if text == "logic and flow" else f"model on the {text}"
    if row.quantity in FIGURE_RUNS and row.bench in POWER_BENCHES:
        ran = log_figure(folder / "command.log", FIGURE_RUNS[row.quantity], numeric=False)
        text += f", {RUN_WORDS.get(ran, ran)}"
    return text


def read_pending(path):
    entries = []
    for line in read_text(path).splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries.append((key, reason.strip()))
    return entries


def pending_for(entries, config, row):
    found = []
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config.name, parts[0]) \
                and fnmatch.fnmatchcase(row.name, parts[2].split("/")[0]):
            found.append((key, reason))
    return found


def pll_ports(path):
    for line in supplies.logical_lines(read_text(path)):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "slake_pll":
            return fields[2:]
    raise DatasheetError(f"{path}: no .subckt slake_pll line")


def pll_blocks(path):
    """{instance: cell} of the top level, in its order."""
    blocks, inside = {}, False
    for line in supplies.logical_lines(read_text(path)):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "slake_pll"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            _, cell_at = supplies.instance_nodes(fields)
            blocks[fields[0]] = fields[cell_at]
    return blocks


def ctrl_ports(path):
    """[(name, direction, width)] of module slake_ctrl, in order."""
    text = read_text(path)
    header = re.search(r"(?s)\bmodule\s+slake_ctrl\s*\((.*?)\);", text)
    if header is None:
        raise DatasheetError(f"{path}: no module slake_ctrl header")
    ports = []
    for line in header[1].splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        found = CTRL_PORT.fullmatch(line)
        if found is None:
            raise DatasheetError(f"{path}: unreadable port line {line!r}")
        width = abs(int(found[3]) - int(found[4])) + 1 if found[2] else 1
        ports.append((found[5], found[1], width, found[2] and found[2].replace(" ", "")))
    return ports


def described(names, descriptions, what):
    missing = [name for name in names if name not in descriptions]
    stale = [name for name in descriptions if name not in names]
    if missing or stale:
        raise DatasheetError(f"{what}: no description of {', '.join(missing) or 'none'}; "
                             f"described but absent: {', '.join(stale) or 'none'}")


def area(run):
    path = Path(run) / "report.json"
    try:
        figures = json.loads(read_text(path))["figures"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no figures") from None
    if "vco_core.area_um2" not in figures:
        raise DatasheetError(f"{path}: no figure vco_core.area_um2")
    value = figures["vco_core.area_um2"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: vco_core.area_um2 is {value!r}, not a number")
    return float(value)


# reStructuredText

def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", str(text))


def literal(text):
    return f"``{text}``"


def heading(text, mark):
    return [text, mark * len(text), ""]


def table(title, header, rows, widths=None):
    lines = [f".. list-table:: {escape(title)}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for cells in [header] + rows:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def words(items):
    return ", ".join(items[:-1]) + " and " * (len(items) > 1) + items[-1]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


# sections

def overview():
    diagram = r"""
 ref 100 MHz                                                     out_p/out_n 3.2 GHz
   |                                                                   ^
   v        up/dn           vctrl               tank_p/tank_n          |
 [pfd] --> [charge_pump] --> [loop_filter] --> [vco_core + coil] --+--> [cml_buffer]
   ^   |                       ^ hold, vmid       ^ band[4:0]      |
   |   +--> [lock_detect] <-- vctrl               |                v
   |             | slip                           |
   +-- fb 100 MHz <-- [tspc_div8] <-- [cml_to_cmos] <-- [cml_div2] <-- [cml_div2]
                        tap 200 MHz     800 MHz          1.6 GHz        3.2 GHz
 [bias]       reference currents, vmid, vvar, vdet for every block
 [slake_ctrl] sequencer, band search on tap, lock from slip, registers (on ref)"""
    lines = heading("SLAKE 3.2 GHz integer-N PLL", "=")
    lines += paragraph(
        "SLAKE is a 3.2 GHz integer-N charge-pump PLL for the SKY130 process, intended as the sampling clock of a",
        "data converter. It runs from one 1.8 V supply over -40 to 125 C. A 100 MHz reference and a fixed divide",
        "ratio of 32 give the output frequency. The oscillator is an NMOS cross-coupled LC VCO with a 5-bit",
        "capacitor bank and an amplitude loop that holds its swing at a set point.")
    lines += paragraph(
        "The IP consists of two parts. slake_pll is the analog top level, built from transistor-level blocks on the",
        "kit's devices, with vco_core also drawn. slake_ctrl is the synthesisable control logic that sequences the",
        "start-up, searches the band and declares lock. It runs on the reference clock and drives the enables,",
        "the bank code and the loop filter's hold switch of slake_pll.")
    lines += heading("Block diagram", "-")
    lines += ["::", "", *("   " + line for line in diagram.strip("\n").splitlines()), ""]
    return lines


def ports_section(pll_path, ctrl_path):
    names = pll_ports(pll_path)
    described(names, PLL_PORTS, f"{pll_path}, slake_pll")
    ports = ctrl_ports(ctrl_path)
    described([port[0] for port in ports], CTRL_PORTS, f"{ctrl_path}, slake_ctrl")
    lines = heading("Ports", "-")
    lines += paragraph("The analog top level slake_pll has the following ports, in the order of its subcircuit.")
    lines += table("Ports of slake_pll", ["Port", "Direction", "Description"],
                   [[literal(name), PLL_PORTS[name][0], escape(PLL_PORTS[name][1])] for name in names], [15, 10, 75])
    lines += paragraph("slake_ctrl connects to slake_pll and to the chip's register bus as follows.")
    rows = [[literal(name + (bits or "")), direction, str(width), escape(CTRL_PORTS[name])]
            for name, direction, width, bits in ports]
    lines += table("Ports of slake_ctrl", ["Port", "Direction", "Width", "Description"], rows, [18, 10, 8, 64])
    return lines


def registers_section(path):
    registers = read_toml(path)
    lines = heading("Register map", "-")
    lines += paragraph("The register port has a 3-bit address and 8-bit data. Bits and addresses that are not listed read as 0.")
    rows = []
    for register in registers.get("register", []):
        try:
            name, address, fields = register["name"], register["address"], register["field"]
        except KeyError as missing:
            raise DatasheetError(f"{path}: a register without {missing}") from None
        for field in fields:
            try:
                bits = f"{field['bits'][0]}:{field['bits'][1]}" if "bits" in field else str(field["bit"])
                about = field["about"]
                if "legal" in field:
                    about += f" (legal values {field['legal'][0]} to {field['legal'][1]})"
                rows.append([f"0x{address:X}", name.upper(), bits, literal(field["name"]), field["access"],
                             str(field["reset"]), escape(about)])
            except (KeyError, IndexError, TypeError):
                raise DatasheetError(f"{path}: field {field.get('name', '?')} of {name} is incomplete") from None
    if not rows:
        raise DatasheetError(f"{path}: no register")
    lines += table("Registers", ["Address", "Register", "Bits", "Field", "Access", "Reset", "Description"], rows,
                   [8, 10, 6, 10, 14, 6, 46])
    notes = registers.get("notes", [])
    if notes:
        lines += [*(f"- {escape(note)}" for note in notes), ""]
    return lines


def sequence_section(register_path):
    period = 1 / parameters.NOMINAL["reference_hz"]
    window = next(field["reset"] for register in read_toml(register_path)["register"] if register["name"] == "window"
                  for field in register["field"])

    def microseconds(cycles):
        return f"{cycles * period * 1e6:.3g} us"

    lines = heading("Operating modes", "-")
    lines += paragraph(
        "After reset CTRL.enable is set and the band is searched automatically. With CTRL.manual set, the search is",
        "skipped and the code written to BAND is used. With CTRL.retry set, a loss of lock restarts the whole",
        "sequence from the bias; without it STATUS.lost is set and the loop keeps running, so lock can be declared",
        "again. Writing CTRL with enable and start restarts the sequence, and clearing enable returns every output",
        "to its reset value (bias, VCO and pump off, hold closed, dividers in reset).")
    lines += paragraph(
        f"The tap is counted over {sequencer.COARSE_WINDOW} reference cycles for the three upper bank bits and over",
        f"the fine window of 2^WINDOW cycles for the two lower ones ({1 << window} at reset, WINDOW legal from",
        f"{sequencer.WINDOW_RANGE[0]} to {sequencer.WINDOW_RANGE[1]}). The target count is twice the window, since",
        "the tap runs at twice the reference. A bit is kept while the VCO is still fast, and a closing walk at the",
        "fine window then moves to a neighbouring code while that one lies nearer the target.")
    lines += paragraph(
        "The search fails, STATUS.failed is set and the pump is left off where a count of the chosen band or a",
        "neighbour is zero, or where the chosen code lies further from the target than a band step and one count.",
        "At codes 0 and 31 a target up to a sixteenth of the count beyond the band is tried in closed loop, and the",
        f"search fails there once slip has held for {sequencer.REACH_CYCLES} consecutive cycles. A later",
        "closed-loop window without a tap edge also fails the search.")
    lines += heading("Start-up sequence", "-")
    lines += paragraph(
        f"Every step below is counted in reference cycles of {period * 1e9:g} ns. The figures are taken from the",
        "model of the sequencer, which the logic bench compares with the RTL cycle by cycle.")
    rows = [
        ["1", "bias_en raised", f"{sequencer.BIAS_WAIT} cycles ({microseconds(sequencer.BIAS_WAIT)})"],
        ["2", "vco_en raised, so the varactor gate levels settle", f"{sequencer.VCO_WAIT} cycles ({microseconds(sequencer.VCO_WAIT)})"],
        ["3", "band search with hold closed, pump_en low and the dividers running; each trial code settles, "
              "then the tap is counted", f"{sequencer.SETTLE_CYCLES} cycles, then {sequencer.COARSE_WINDOW} or "
                                         f"2^WINDOW cycles"],
        ["4", "dividers reset on a reference edge", f"{sequencer.DIVIDER_RESET_CYCLES} cycles"],
        ["5", "hold released and pump_en raised; the tap count reaches clk through a synchroniser",
         f"{sequencer.TAP_LATENCY_CYCLES} cycles late"],
        ["6", "lock declared after consecutive cycles without slip and a fresh count within one of the target",
         f"{sequencer.CLEAN_CYCLES} cycles"],
        ["7", "lock lost on slips in a sliding window", f"{sequencer.LOSS_SLIPS} of {sequencer.LOSS_WINDOW} cycles"],
    ]
    rows = [[escape(cell) for cell in cells] for cells in rows]
    lines += table("Start-up sequence of slake_ctrl", ["Step", "Action", "Wait or window"], rows, [6, 64, 30])
    lines += paragraph(
        f"The bank starts at code {sequencer.RESET_BAND}. The lock time rows count from reset to a phase error",
        f"under {sequencer.LOCK_ERROR_S * 1e12:g} ps held for {sequencer.LOCK_HOLD_S * 1e6:g} us, band search",
        "included.")
    return lines


@dataclasses.dataclass
class Line:
    row: Row
    corner: str
    value: Value
    kind: str

    def figure(self):
        text = number(self.value.value)
        if self.value.condition:
            text += f" at {self.value.condition}"
        if self.row.samples:
            text += f" in sample {self.value.sample}"
        over = [f"{self.row.samples} samples"] * bool(self.row.samples)
        if len(self.row.points()) > 1:
            over.append(words(self.row.points()))
        return text + f" (worst of {' at each of '.join(over)})" * bool(over)

    def status(self):
        return ("met" if self.row.margin(self.value.value) >= 0 else "not met") + " (stretch)" * self.row.stretch


def results(config, run):
    values = read_values(run, config)
    lines = []
    for row in config.rows:
        for corner, found in judged(row, values, run).items():
            chosen = worst(row, found)
            lines.append(Line(row, corner, chosen, kind(row, chosen, run)))
    return lines


def results_table(title, lines):
    rows = [[escape(line.row.about), literal(line.row.name), line.corner, escape(line.row.limit()), escape(line.figure()),
             escape(line.row.unit), line.status(), escape(line.kind)] for line in lines]
    return table(title, ["Row", "Name", "Corner", "Limit", "Figure", "Unit", "Status", "Kind"], rows,
                 [30, 12, 6, 10, 14, 5, 8, 15])


def corners_table(config):
    rows = []
    for name, corner in config.corners.items():
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"
        rows.append([name, corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return table("Corners", ["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"], rows)


def results_section(configs, runs, run_name, pending):
    lines = heading("Results", "-")
    lines += paragraph(
        f"Every figure in this section comes from the {escape(run_name)}. The Kind column says what was simulated:",
        "the extracted core (vco_core from its drawing, every other block from its schematic), the schematic alone,",
        "the phase-domain model on parameters that the blocks bench measured at that corner, or the logic and its",
        "flow. Stand-in marks a settling run whose oscillator and dividers are fitted to the blocks bench's reading,",
        "and whole loop a run of the whole loop on transistors. A row is judged at every corner that it names, and",
        "its figure is the worst over its samples and conditions at that corner.")
    lines += corners_table(configs[0])
    open_rows = []
    for config, run in zip(configs, runs):
        found = results(config, run)
        for origin, title in (("specification", "Specification"), ("design", "Design rows")):
            chosen = [line for line in found if line.row.origin == origin]
            if chosen:
                lines += results_table(f"{title} of {config.name}, {run_name}", chosen)
        for row in config.rows:
            open_rows += [[literal(row.name), literal(key), escape(reason)] for key, reason in pending_for(pending, config, row)]
    if open_rows:
        lines += paragraph("The rows below stand as open items of the sign-off, each with its reason.")
        lines += table(f"Open rows, {run_name}", ["Row", "Item", "Reason"], open_rows, [15, 25, 60])
    return lines


def power_section(run, config, pll_path, run_name):
    blocks = pll_blocks(pll_path)
    _, sources = supplies.top_level(pll_path)
    columns = []
    for bench in POWER_BENCHES:
        corners = sorted({corner for row in config.rows if row.bench == bench for corner in row.corners},
                         key=list(config.corners).index)
        columns += [(bench, corner) for corner in corners]
    if not columns:
        raise DatasheetError(f"{config.path}: no row of {' or '.join(POWER_BENCHES)}, which give the power by block")
    figures = {}
    for bench, corner in columns:
        log = Path(run) / "spec" / bench / corner / "command.log"
        names = [f"power_{supplies.block_name(instance)}_mw" for instance in sources] + ["power_blocks_sum_mw", "power_mw"]
        figures[bench, corner] = {name: log_figure(log, name) for name in names}
    header = ["Block", "Cell"] + [f"{corner} ({bench})" for bench, corner in columns]
    rows = [[literal(instance), literal(blocks[instance])]
            + [number(figures[column][f"power_{supplies.block_name(instance)}_mw"]) for column in columns]
            for instance in sources]
    rows.append(["sum of the blocks", ""] + [number(figures[column]["power_blocks_sum_mw"]) for column in columns])
    rows.append(["supply", ""] + [number(figures[column]["power_mw"]) for column in columns])
    unsupplied = [blocks[instance] for instance in blocks if instance not in sources]
    lines = heading("Power by block", "-")
    lines += paragraph(
        "Each block's supply power is taken from the run of ten reference cycles of the whole loop on transistors,",
        "which starts in the lock band at its lock vctrl. In that run every instance of the top level draws from",
        "the one supply through a 0 V source of its own, and each block's power is averaged over the same",
        "reference cycles as the supply's. The coil's figure is the current through its centre tap, which",
        "carries the cross-coupled pair's current.")
    if unsupplied:
        lines[-2] += f" The {escape(words(unsupplied))} {'has' if len(unsupplied) == 1 else 'have'} no supply pin."
    lines += table(f"Supply power by block in mW, {run_name}", header, rows)
    return lines


def layout_section(core_run, run_name):
    lines = heading("Layout", "-")
    lines += paragraph(f"The drawn vco_core covers {number(round(area(core_run)))} um2 (its bounding box, "
                       f"{escape(run_name)}). The coil is a pi model outside the cell.")
    return lines


def plots_section(plots, output, run_name):
    lines = heading("Plots", "-")
    for name, caption in PLOTS.items():
        path = Path(plots) / name
        if not path.is_file():
            raise DatasheetError(f"{path}: no such plot; make plots draws it from the run")
        lines += [f".. figure:: {Path(os.path.relpath(path, Path(output).parent)).as_posix()}", "   :width: 90%", "",
                  f"   {escape(caption.format(run=run_name))}", ""]
    return lines


def datasheet(arguments):
    configs = [read_config(arguments.slake_config), read_config(arguments.core_config)]
    runs = [arguments.slake_run, arguments.core_run]
    pending = read_pending(arguments.pending)
    pll_path, ctrl_path = ROOT / "circuits" / "slake_pll.spice", ROOT / "rtl" / "slake_ctrl.sv"
    register_path = ROOT / "rtl" / "slake_registers.toml"
    name = arguments.run_name.strip()
    if not name:
        raise DatasheetError("the run needs a name")
    lines = [f".. Generated by doc/make_datasheet.py from the {name}. Regenerate it (make datasheet), never edit it.", ""]
    lines += overview()
    lines += ports_section(pll_path, ctrl_path)
    lines += registers_section(register_path)
    lines += sequence_section(register_path)
    lines += results_section(configs, runs, name, pending)
    lines += power_section(arguments.slake_run, configs[0], pll_path, name)
    lines += layout_section(arguments.core_run, name)
    lines += plots_section(arguments.plots, arguments.output, name)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("slake_run", help="folder of signoff run signoff/slake.toml")
    parser.add_argument("core_run", help="folder of signoff run signoff/vco_core.toml")
    parser.add_argument("run_name", help="name of the run, as every table names it (CI run of commit 1234abc)")
    parser.add_argument("--slake-config", default=ROOT / "signoff" / "slake.toml")
    parser.add_argument("--core-config", default=ROOT / "signoff" / "vco_core.toml")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--plots", default=ROOT / "doc" / "plots")
    parser.add_argument("--output", default=ROOT / "doc" / "datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        text = datasheet(arguments)
    except DatasheetError as error:
        sys.exit(f"make_datasheet: {error}")
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()
