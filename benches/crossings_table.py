import argparse
import re
import sys
from pathlib import Path

CROSSINGS = {
    "ss_cold": "ss, 1.71 V, -40 C, res and cap high",
    "ff_hot_low": "ff, 1.71 V, 125 C, res and cap low",
    "ss_passives_low": "ss, 1.71 V, 125 C, res and cap low",
    "ff_passives_high": "ff, 1.89 V, -40 C, res and cap high",
}
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# a cell may hold an escaped bar, as in |phase error|
CELL_BORDER = re.compile(r"(?<!\\)\|")


def cells(line):
    return [cell.strip().replace("\\|", "|") for cell in CELL_BORDER.split(line.strip())[1:-1]]


def read_table(path):
    """Rows of the spec/table.md that signoff sim leaves, as dictionaries keyed by its header."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = cells(lines[0])
    if header != COLUMNS:
        raise ValueError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: a row of {len(row)} cells: {line}")
        rows.append(dict(zip(COLUMNS, row)))
    return rows


def stopped_row(path):
    """A run that exited with an error, listed with the last line of its log."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: a stopped run without the lines of its log")
    return {"Row": "the bench stopped", "Limit": "", "Worst": "", "Unit": "", "Where": "", "Least": "",
            "Greatest": "", "Status": f"did not finish: {lines[-1]}"}


def runs(folder):
    """(bench, crossing, rows) for every run folder named BENCH-CROSSING."""
    found = []
    for run in sorted(Path(folder).iterdir()):
        if not run.is_dir():
            continue
        bench, _, crossing = run.name.partition("-")
        if crossing not in CROSSINGS:
            raise ValueError(f"{run}: not a crossing run folder")
        table = run / "spec" / "table.md"
        stopped = run / "stopped"
        if table.is_file():
            found.append((bench, crossing, read_table(table)))
        elif stopped.is_file():
            found.append((bench, crossing, [stopped_row(stopped)]))
        else:
            raise ValueError(f"{run}: no spec/table.md, so the run did not finish")
    if not found:
        raise ValueError(f"{folder}: no crossing runs")
    return found


def read_figures(path):
    """The name = number lines that a script prints."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"{path}: unparsed line {line!r}")
        figures[name.strip()] = float(value)
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def drift_section(drifts):
    lines = ["Band across temperature", "-----------------------", "",
             "The band that the search finds at one temperature end stays in use when the die warms or cools. "
             "Each line gives the band found at 3.2 GHz nearest vmid at one end of the temperature range and the "
             "tuning voltage that the same band needs at the other end, from the vco bench's tuning curves "
             "(benches/band_drift.py). Where the band no longer reaches 3.2 GHz at the other end, the last column "
             "gives how far the target lies above the top of its range there (below its bottom when negative).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Found at", "     - Band", "     - vctrl there (V)", "     - vctrl at the other end (V)"]
    for corner, figures in drifts.items():
        for end, label in (("cold", "-40 C"), ("hot", "125 C")):
            other = f"vctrl_{end}_band_at_other_end_v"
            reach = (f"{figures[other]:.3f}" if other in figures
                     else f"out of reach by {figures[f'short_{end}_band_at_other_end_mhz']:+.1f} MHz")
            lines += [f"   * - {corner}", f"     - {label}", f"     - {figures[f'band_{end}']:.0f}",
                      f"     - {figures[f'vctrl_{end}_v']:.3f}", f"     - {reach}"]
    return lines + [""]


def document(found, commit, drifts=None):
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench was run once at the crossings of the specification's ranges that the "
             "three sign-off corners leave out, the pump bench with two fixed-seed mismatch samples. The runs are "
             "transistor-level simulations, with vco_core as its extracted drawing and every other block as its "
             "schematic, made by `make crossings` "
             f"at commit {commit}, through `signoff sim` on benches/crossings.toml. This page is generated from "
             "their tables by benches/crossings_table.py.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Conditions"]
    for name, conditions in CROSSINGS.items():
        lines += [f"   * - {name}", f"     - {conditions}"]
    lines += [""]
    for bench in sorted({bench for bench, _, _ in found}):
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Crossing", "     - Row", "     - Limit", "     - Figure", "     - Status"]
        for name, crossing, rows in found:
            if name != bench:
                continue
            for row in rows:
                figure = f"{row['Worst']} {row['Unit']}".strip() or "none"
                # a bare bar would open a substitution in reStructuredText
                name = row["Row"].replace("|", "\\|")
                lines += [f"   * - {crossing}", f"     - {name}", f"     - {row['Limit']}",
                          f"     - {figure}", f"     - {row['Status']}"]
        lines += [""]
    if drifts:
        lines += drift_section(drifts)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("commit")
    parser.add_argument("--drift", action="append", default=[], help="CORNER=FILE from band_drift.py")
    arguments = parser.parse_args()
    try:
        drifts = {}
        for item in arguments.drift:
            corner, _, path = item.partition("=")
            drifts[corner] = read_figures(path)
        print(document(runs(arguments.folder), arguments.commit, drifts))
    except ValueError as error:
        sys.exit(f"crossings_table: {error}")


if __name__ == "__main__":
    main()
