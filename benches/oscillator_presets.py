import csv
import sys
from pathlib import Path

import numpy as np

import measure
import vco
from simulate import ROOT, Corner, cpu_seconds, run_bench, run_decks_settings

TABLE = ROOT / "benches" / "oscillator_presets.csv"
BANDS = (0, 15, 31)
STOP = 250e-9
AVERAGED = 30e-9
WORKERS = 2
# amplitude-loop and coupling nodes whose time constants outlast the start of a run
NODES = ("hold", "amp_out", "tail", "aux_gate", "replica", "ota_m", "ota_s", "det_p", "det_n",
         "gate_hi_p", "gate_hi_n", "gate_lo_p", "gate_lo_n")
PLATES = tuple(f"bank{bit}_{side}" for bit in range(5) for side in "pn")
COLUMNS = ("corner", "process", "vdd", "temp", "band") + NODES + PLATES
# The start kick puts about the set point's swing on the tank, so the amplitude loop is not first
# driven to full current by a small swing and then left to ring.
KICK = 10e-3
# Solver settings tried in order on a run that stops on the varactor model's overflow, as in the blocks bench.
# At ff_passives_high and -40 C, gmin stepping and then source stepping overflowed it in band 15.
SOLVERS = ("", "gminsteps=100", "rshunt=1e12 gminsteps=0")


def deck(corner, band, ports):
    lines = [f"* oscillator presets, band {band} at {corner.name}", corner.prelude().rstrip(), ""]
    lines += vco.oscillator(corner, band, f"{vco.LOCK_VCTRL:g}", ports=ports, kick=KICK)
    step = vco.clear_step(vco.time_step(corner.name, band), [*vco.KICK_EDGES, STOP])
    saved = saved_nodes()
    lines += [".option method=trap", f".save v(tank_p) v(tank_n) {saved}", f".tran {step:.6g} {STOP:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", "set filetype=binary", f"write presets.raw v(tank_p) v(tank_n) {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def saved_nodes():
    """The preset nodes as a .save or write list."""
    return " ".join(f"v(xvco.{node})" for node in NODES + PLATES)


def averages(vectors, span=AVERAGED):
    """Each preset node's mean over the last span of a run."""
    missing = [f"v(xvco.{node})" for node in NODES + PLATES if f"v(xvco.{node})" not in vectors]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the run")
    time = np.asarray(vectors["time"]).real
    stop = time[-1]
    return {node: measure.average(time, np.asarray(vectors[f"v(xvco.{node})"]).real, stop - span, stop * (1 - 1e-9))
            for node in NODES + PLATES}


def read_table(path=TABLE):
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(row for row in file if not row.startswith("#")))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not rows or set(rows[0]) != set(COLUMNS):
        raise ValueError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    return [{key: (value if key in ("corner", "process") else float(value)) for key, value in row.items()} for row in rows]


def preset(corner, band, table=None):
    """Node levels that a run of the band at the corner settles to, interpolated in band code between the
    rows of the nearest supply and temperature of the same corner, or of the same process where the corner has
    none. Closed bank plates start at ground."""
    table = read_table() if table is None else table
    rows = ([row for row in table if row["corner"] == corner.name]
            or [row for row in table if row["process"] == corner.process])
    if not rows:
        raise ValueError(f"no oscillator presets for process {corner.process}")
    nearest = min(rows, key=lambda row: (abs(row["temp"] - corner.temp), abs(row["vdd"] - corner.vdd)))
    rows = sorted((row for row in rows if row["temp"] == nearest["temp"] and row["vdd"] == nearest["vdd"]),
                  key=lambda row: row["band"])
    codes = [row["band"] for row in rows]
    levels = {node: float(np.interp(band, codes, [row[node] for row in rows])) for node in NODES}
    for bit in range(5):
        for side in "pn":
            plate = f"bank{bit}_{side}"
            # an open plate's level comes from the band with every bit open
            levels[plate] = 0.0 if band >> bit & 1 else rows[0][plate]
    return levels


def main():
    corner = Corner.from_environment()
    ports = vco.bias_ports(corner)
    runs, served = run_decks_settings({f"band{band:02d}": deck(corner, band, ports) for band in BANDS}, SOLVERS,
                                      corner.folder, WORKERS, outputs=("presets.raw",))
    rows = []
    for band in BANDS:
        found = averages(measure.read_raw(runs[f"band{band:02d}"] / "presets.raw"))
        rows.append({"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                     "band": band} | found)
        print(f"hold_band{band:02d}_v = {found['hold']:.4f}")
        print(f"solver_band{band:02d} = {served[f'band{band:02d}']}")
    with open(corner.folder / "presets.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5f}" if isinstance(value, float) else value) for key, value in row.items()})
    print(f"cpu_s = {cpu_seconds():.1f}")


def collect(folders):
    """The table from the runs' presets.csv files, with the line that says how it was made."""
    lines = ["# written by benches/oscillator_presets.py (make presets) from runs of the extracted core with the"
             " bias block's measured outputs", ",".join(COLUMNS)]
    for folder in folders:
        rows = Path(folder, "presets.csv").read_text().splitlines()
        if rows[0] != ",".join(COLUMNS):
            raise ValueError(f"{folder}: unexpected columns")
        lines += rows[1:]
    TABLE.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--collect"]:
        collect(sys.argv[2:])
    else:
        run_bench("oscillator_presets", main)
