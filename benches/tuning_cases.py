import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import ParameterError  # noqa: E402
from model.tuning import COLUMNS, TuningTable  # noqa: E402


def find_tuning(folder):
    """The one tuning.csv that a vco run wrote under folder, and its corner (the folder that holds it)."""
    found = sorted(Path(folder).rglob("tuning.csv"))
    if len(found) != 1:
        raise ParameterError(f"{folder}: {len(found)} tuning.csv files where one is expected")
    return found[0], found[0].parent.name


def read_rows(lines, source):
    """Rows of band, vctrl_v, frequency_hz after the column line, as a TuningTable."""
    rows = [row for row in csv.reader(lines) if row and any(cell.strip() for cell in row)]
    if not rows or tuple(cell.strip() for cell in rows[0]) != COLUMNS:
        raise ParameterError(f"{source}: the column line must be {','.join(COLUMNS)}")
    try:
        values = [[float(cell) for cell in row] for row in rows[1:]]
    except ValueError as error:
        raise ParameterError(f"{source}: {error}") from error
    if not values or any(len(row) != 3 for row in values):
        raise ParameterError(f"{source}: every row must hold band, vctrl_v and frequency_hz")
    band, vctrl, frequency = zip(*values)
    return TuningTable(band, vctrl, frequency)


def read_case(path):
    """A case file: one comment line naming the run, then the tuning table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("#"):
        raise ParameterError(f"{path}: the first line must name the run that made the table")
    return read_rows(lines[1:], path)


def write_case(folder, commit, output=None):
    source, corner = find_tuning(folder)
    lines = source.read_text().splitlines()
    read_rows(lines, source)
    output = Path(output) if output else ROOT / "tests" / "cases" / f"tuning_{corner}.csv"
    output.parent.mkdir(parents=True, exist_ok=True)
    comment = f"# vco bench, corner {corner}, commit {commit}"
    output.write_text("\n".join([comment] + lines) + "\n")
    return output


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a tuning case file from the run folder of a vco bench.")
    parser.add_argument("run", type=Path, help="run folder of signoff sim ... vco")
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    parser.add_argument("--output", type=Path)
    options = parser.parse_args(arguments)
    try:
        print(write_case(options.run, options.commit, options.output))
    except ParameterError as error:
        sys.exit(f"tuning_cases: {error}")


if __name__ == "__main__":
    main()
