import dataclasses
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"could not find a valid modelname|unable to open|no such command", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        names = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
        missing = [f"SIGNOFF_{name}" for name in names if not environment.get(f"SIGNOFF_{name}")]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        paths = [Path(environment[f"SIGNOFF_{name}"]) for name in ("HEADER", "NETLIST")]
        for path in paths:
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        return cls(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
                   float(environment["SIGNOFF_TEMP"]), *paths, Path(environment["SIGNOFF_DIR"]))

    def prelude(self):
        return "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"',
                          f'.include "{ROOT / "circuits" / "coil.spice"}"']) + "\n"


def run_deck(name, text, folder, outputs=()):
    """Run one deck in folder/name. Returns the run folder."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "deck.sp").write_text(text if text.endswith("\n") else text + "\n")
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = (place / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {place / 'run.log'}")
    if found := ERROR_LINE.search(text):
        raise SimulationError(f"{name}: {found.group(0).strip()}; see {place / 'run.log'}")
    if missing := [output for output in outputs if not (place / output).is_file()]:
        raise SimulationError(f"{name}: no {', '.join(missing)} written; see {place / 'run.log'}")
    return place


def run_decks(decks, folder, workers=4, outputs=()):
    """Run {name: deck text} side by side, each in its own folder. Returns {name: run folder}."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(run_deck, name, text, folder, outputs) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(name, main):
    """Run a bench's main, turning a failed simulation or measurement into a non-zero exit."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"{name}: {error}")
