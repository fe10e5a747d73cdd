import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
CASES = ROOT / "tests" / "cases"

MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"
# the kit's Magic generators: MIM sides in um, and the widths of the res_high_po_0pNN forms
MIM_SIDE = (2.0, 30.0)
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
NUMBER = re.compile(r"[0-9]*\.?[0-9]+(e[+-]?[0-9]+)?", re.I)


def device_lines(text):
    """Instance lines with their continuations joined and comments removed, with the line number of each."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def kit_device_problems(path):
    """Every MIM side outside the kit's range, every res_high_po width it cannot draw, and every line that names
    either device and cannot be read."""
    problems = []
    for number, line in device_lines(Path(path).read_text()):
        fields = line.split()
        models = [index for index, field in enumerate(fields) if field.lower() in (MIM, RESISTOR)]
        if not models:
            continue
        name = fields[0]
        where = f"{Path(path).name}:{number}: {name}"
        if len(models) != 1 or not name.lower().startswith("x"):
            problems.append(f"{where}: cannot read the device line '{line}'")
            continue
        model = fields[models[0]].lower()
        values = {}
        for field in fields[models[0] + 1:]:
            key, equals, value = field.partition("=")
            if not equals or not NUMBER.fullmatch(value):
                problems.append(f"{where}: cannot read '{field}'")
                break
            values[key.lower()] = float(value)
        else:
            missing = [key for key in ("w", "l") if key not in values]
            if missing:
                problems.append(f"{where}: no {' or '.join(missing)} given")
            elif model == MIM:
                for key in ("w", "l"):
                    if not MIM_SIDE[0] <= values[key] <= MIM_SIDE[1]:
                        problems.append(f"{where}: cap_mim_m3_1 side {key}={values[key]:g} um outside "
                                        f"{MIM_SIDE[0]:g} to {MIM_SIDE[1]:g} um")
            elif not any(abs(values["w"] - width) < 1e-9 for width in RESISTOR_WIDTHS):
                problems.append(f"{where}: res_high_po width w={values['w']:g} um is not one the kit draws "
                                f"({', '.join(f'{width:g}' for width in RESISTOR_WIDTHS)})")
    return problems


def test_the_circuits_are_there():
    names = {path.name for path in CIRCUITS}
    assert {"bias.spice", "loop_filter.spice", "vco_core.spice"} <= names


@pytest.mark.parametrize("path", CIRCUITS, ids=[path.name for path in CIRCUITS])
def test_every_kit_device_can_be_drawn(path):
    problems = kit_device_problems(path)
    assert not problems, "\n".join(problems)


def test_an_oversized_mim_is_rejected():
    problems = kit_device_problems(CASES / "drawable_mim_over_30um.spice")
    assert len(problems) == 2
    assert all("drawable_mim_over_30um.spice" in problem and " xbig: " in problem for problem in problems)
    assert "w=45 " in problems[0] and "l=45 " in problems[1]


def test_a_resistor_one_micron_wide_is_rejected():
    problems = kit_device_problems(CASES / "drawable_res_high_po_1um.spice")
    assert len(problems) == 1
    assert "drawable_res_high_po_1um.spice" in problems[0] and " xwide: " in problems[0] and "w=1 " in problems[0]


def test_kit_sizes_pass_and_continuations_are_read(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(".subckt good a b vss\n"
                    "* xnote a b sky130_fd_pr__cap_mim_m3_1 w=45 l=45\n"
                    "xc a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7.2 pF\n"
                    "xr a b vss sky130_fd_pr__res_high_po\n+ w=1.41 l=42.19\n"
                    "xs a b vss sky130_fd_pr__res_high_po w=5.73 l=1.33 $ w=1\n"
                    ".ends\n")
    assert kit_device_problems(path) == []


def test_a_device_line_that_cannot_be_read_fails(tmp_path):
    path = tmp_path / "bad.spice"
    lines = ["xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10",
             "xr1 a b vss sky130_fd_pr__res_high_po l=20",
             "xr2 a b vss sky130_fd_pr__res_high_po w={wide} l=20",
             "xr3 a b vss sky130_fd_pr__res_high_po w = 0.35 l=20",
             "c4 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]
    path.write_text("\n".join(lines) + "\n")
    problems = kit_device_problems(path)
    assert len(problems) == len(lines)
    for problem, name in zip(problems, ("xc1", "xr1", "xr2", "xr3", "c4")):
        assert f" {name}: " in problem
