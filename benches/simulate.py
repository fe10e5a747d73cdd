import dataclasses
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "circuits" / "coil.spice"
# series inductance and resistance of each drawn tank line, written by layout/vco_core.py with the drawing
WIRING = ROOT / "build" / "vco_core_wiring.spice"
TANK_LINE = ("tank_line_l_p", "tank_line_r_p", "tank_line_l_n", "tank_line_r_n", "tank_line_tc1", "tank_line_tc2")
ESTIMATE = {"tank_line_l_p": "l", "tank_line_r_p": "r", "tank_line_l_n": "l", "tank_line_r_n": "r",
            "tank_line_tc1": "tc1", "tank_line_tc2": "tc2"}
# every tank branch by the net on its capacitor's far plate, side dropped (fixed for the capacitor to vss)
BRANCHES = ("fixed", "det", "gate_hi", "gate_lo", "bank0", "bank1", "bank2", "bank3", "bank4")
BRANCH = tuple(f"branch_{part}_{key}" for key in BRANCHES for part in "lr") + ("branch_tc1", "branch_tc2")
MIM = "sky130_fd_pr__cap_mim_m3_1"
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

    def drawn_core(self):
        """Whether the netlist holds vco_core as extracted from its drawing, whose tank lines the coil then takes."""
        return "* vco_core, extracted" in self.netlist.read_text(errors="replace")

    def prelude(self):
        lines = [f'.include "{self.header}"', f'.include "{self.wired_netlist()}"', f'.include "{COIL}"']
        if self.drawn_core():
            tank_lines(WIRING)
            branches(WIRING)
            lines.append(f'.include "{WIRING}"')
        else:
            lines.append(".param " + " ".join(f"{name}={{tank_line_estimate_{part}}}" for name, part in ESTIMATE.items()))
            lines.append(".param " + " ".join(f"{name}={{{name.replace('branch_', 'branch_estimate_')}}}"
                                              for name in BRANCH))
        return "\n".join(lines) + "\n"

    def wired_netlist(self):
        """The netlist with every tank branch of vco_core behind its series wiring, written beside the runs."""
        text = self.netlist.read_text(errors="replace")
        wired = wire_branches(text)
        if wired == text:
            return self.netlist
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "cells_wired.spice"
        part = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
        part.write_text(wired)
        os.replace(part, path)
        return path

    def branches(self):
        """The branches' series wiring that the tank takes at this corner, drawn or estimated, at 27 C."""
        return branches(WIRING if self.drawn_core() else None)

    def tank_lines(self):
        """The tank lines' parameters that the coil takes at this corner, drawn or estimated, at 27 C."""
        return tank_lines(WIRING if self.drawn_core() else None)


def wiring_source(path, what):
    """The drawing's wiring file, or coil.spice with the schematic path's estimate where path is None."""
    source = COIL if path is None else path
    try:
        return source, source.read_text()
    except OSError as error:
        raise SimulationError(f"{source}: {error.strerror}; make layout writes the drawn {what}") from None


def tank_lines(path=None):
    """Tank line parameters from the drawing's wiring file, or coil.spice's estimate where path is None."""
    source, text = wiring_source(path, "tank lines")
    found = dict(re.findall(r"\b(tank_line_\w+)\s*=\s*([-+0-9.eE]+)", text))
    if path is None:
        found = {name: found.get(f"tank_line_estimate_{part}") for name, part in ESTIMATE.items()}
    missing = [name for name in TANK_LINE if found.get(name) is None]
    if missing:
        raise SimulationError(f"{source}: no {', '.join(missing)}")
    return {name: float(found[name]) for name in TANK_LINE}


def branches(path=None):
    """Branch wiring parameters from the drawing's wiring file, or coil.spice's estimate where path is None."""
    source, text = wiring_source(path, "branches")
    prefix = "branch_estimate_" if path is None else "branch_"
    found = dict(re.findall(rf"\b{prefix}(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", text, re.M))
    values = {}
    for name in BRANCH:
        part = name.removeprefix("branch_")
        try:
            values[name] = float(found[part])
        except (KeyError, ValueError):
            raise SimulationError(f"{source}: no {prefix}{part}") from None
        if not part.startswith("tc") and not values[name] > 0:
            raise SimulationError(f"{source}: {prefix}{part} is not positive")
    return values


def wire_branches(text):
    """vco_core's netlist with each tank capacitor's tank plate moved behind its branch's series inductance and
    resistance, one pair a side. The drawn or estimated figures lump a branch's line share, leads and returns
    into the pair, so the differential loop holds twice each figure. A netlist without vco_core is returned
    as it is."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+vco_core\s", line, re.I)]
    if not starts:
        return text
    if len(starts) > 1:
        raise SimulationError("vco_core is defined more than once")
    end = next((index for index in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise SimulationError("vco_core has no .ends")
    wired = set()
    for index in range(starts[0] + 1, end):
        fields = lines[index].split()
        if not fields or fields[0][0] not in "xX" or MIM not in fields:
            continue
        at = fields.index(MIM)
        nets = fields[1:at]
        tanks = [net for net in nets if net in ("tank_p", "tank_n")]
        if not tanks:
            continue
        if len(nets) != 2 or len(tanks) != 1:
            raise SimulationError(f"cannot place the tank capacitor '{lines[index]}'")
        tank = tanks[0]
        side = tank[-1]
        other = nets[1 - nets.index(tank)]
        key = "fixed" if other == "vss" else other.removesuffix(f"_{side}")
        if key not in BRANCHES or (other != "vss" and key == other):
            raise SimulationError(f"no tank branch for the capacitor '{lines[index]}'")
        nets[nets.index(tank)] = f"{tank}_{key}"
        lines[index] = " ".join([fields[0], *nets, *fields[at:]])
        wired.add((key, side))
    missing = [f"{key}_{side}" for key in BRANCHES for side in "pn" if (key, side) not in wired]
    if missing:
        raise SimulationError(f"vco_core has no tank capacitor of {', '.join(missing)}")
    series = []
    for key in BRANCHES:
        for side in "pn":
            node = f"tank_{side}_{key}"
            series += [f"l_branch_{key}_{side} tank_{side} {node}_l {{branch_l_{key}}}",
                       f"r_branch_{key}_{side} {node}_l {node} {{branch_r_{key}}} tc1={{branch_tc1}} tc2={{branch_tc2}}"]
    lines[end:end] = ["* tank branches behind their series wiring (benches/simulate.py)", *series]
    return "\n".join(lines) + "\n"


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


# The varactor model's overflow, which ngspice prints when an operating point's stepping drives a varactor far
# out of range. A run that stops on it alone may be run again with another solver setting.
OVERFLOW = "out of range for cosh"


def overflowed(log):
    try:
        return OVERFLOW in Path(log).read_text(errors="replace")
    except OSError:
        return False


def run_settings(name, deck, settings, folder, outputs=()):
    """Run deck(setting) for each setting in turn, going on to the next only where the run stopped on the
    varactor model's overflow. Returns the run folder and the index of the setting that served."""
    for index, setting in enumerate(settings):
        attempt = name if index == 0 else f"{name}_{index}"
        try:
            return run_deck(attempt, deck(setting), folder, outputs), index
        except SimulationError:
            if index == len(settings) - 1 or not overflowed(Path(folder) / attempt / "run.log"):
                raise
    raise SimulationError(f"{name}: no solver setting to run")


def with_options(text, options):
    """The deck with options on an .option line of their own just ahead of its control section, or of .end
    where it has none, so that they come after the deck's own options."""
    if not options:
        return text
    lines = text.splitlines()
    at = next((index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")), None)
    if at is None:
        raise SimulationError("the deck has neither .control nor .end")
    return "\n".join(lines[:at] + [f".option {options}"] + lines[at:]) + "\n"


def run_decks_settings(decks, settings, folder, workers=4, outputs=()):
    """Run {name: deck text} side by side like run_decks, each through run_settings with the settings added by
    with_options. Returns {name: run folder} and {name: index of the setting that served}."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(run_settings, name, lambda options, text=text: with_options(text, options),
                                     settings, folder, outputs) for name, text in decks.items()}
        served = {name: future.result() for name, future in futures.items()}
    return {name: place for name, (place, _) in served.items()}, {name: index for name, (_, index) in served.items()}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(name, main):
    """Run a bench's main, turning a failed simulation or measurement into a non-zero exit."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"{name}: {error}")


PAUSE_LINE = re.compile(r"^\s*(\d+) : condition met: stop\b")


class Session:
    """One ngspice process in pipe mode, whose transient pauses at each stop and resumes from where it paused."""

    def __init__(self, name, text, folder):
        self.name, self.place = name, Path(folder) / name
        self.place.mkdir(parents=True, exist_ok=True)
        (self.place / "deck.sp").write_text(text if text.endswith("\n") else text + "\n")
        self.log = open(self.place / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.place, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=os.environ | {"OMP_NUM_THREADS": "1"})
        self.stops, self.paused = 0, None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(kill=kind is not None)

    def run_to(self, stop, output, vectors):
        """Carry the transient on to the first time step past stop, and write vectors to output."""
        if self.stops and self.paused is None:
            raise SimulationError(f"{self.name}: the transient has ended, so it cannot be carried on to {stop:g}")
        self.stops += 1
        marker = f"stop {self.stops} written"
        path = self.place / output
        path.unlink(missing_ok=True)
        # Only the stop that paused the run is deleted, since delete all would drop the deck's .save
        # lines too and leave every node saved.
        commands = [f"stop when time > {stop:.9g}", "run"]
        if self.stops > 1:
            commands = [f"delete {self.paused}", commands[0], "resume"]
        commands += [f"write {output} {' '.join(vectors)}", f"echo {marker}"]
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice has ended; see {self.place / 'run.log'}") from None
        self.paused = None
        for line in self.process.stdout:
            self.log.write(line)
            if found := PAUSE_LINE.match(line):
                self.paused = int(found.group(1))
            if line.strip() == marker:
                break
        else:
            self.process.wait()
            raise SimulationError(f"{self.name}: ngspice ended with exit code {self.process.returncode} before stop {stop:g}; "
                                  f"see {self.place / 'run.log'}")
        self.log.flush()
        if found := ERROR_LINE.search((self.place / "run.log").read_text(errors="replace")):
            raise SimulationError(f"{self.name}: {found.group(0).strip()}; see {self.place / 'run.log'}")
        if not path.is_file():
            raise SimulationError(f"{self.name}: no {output} written at stop {stop:g}; see {self.place / 'run.log'}")
        return path

    def cpu_seconds(self):
        """CPU time of the process while it runs. Once it has been waited for, cpu_seconds() counts it instead."""
        if self.process.returncode is not None:
            return 0.0
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rpartition(")")[2].split()
        except OSError as error:
            raise SimulationError(f"{self.name}: no CPU time for ngspice ({error.strerror})") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self, kill=False):
        if self.process.returncode is None:
            if kill:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except BrokenPipeError:
                    pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
