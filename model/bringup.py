import ctypes
import dataclasses
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .loop import Loop
from .sequencer import Sequencer

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "firmware" / "slake_bringup.c"
HEADERS = ("slake_bringup.h", "slake_registers.h")
FLAGS = ("-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC")
OUTCOMES = ("locked", "search_failed", "search_timeout", "lock_timeout", "lock_failed", "config_rejected")
DEFAULT_WINDOW = 8

# targets of the bench, beside 3.2 GHz
SPECIFIED_RANGE_HZ = (3.12e9, 3.28e9)
EDGE_INSIDE_HZ = 2e6
BEYOND_FRACTION = 0.03
RELEASE_STEPS = 4


class BringupError(Exception):
    pass


READ = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class Config(ctypes.Structure):
    _fields_ = [("window_log2", ctypes.c_uint32), ("manual_band", ctypes.c_uint32), ("search_polls", ctypes.c_uint32),
                ("lock_polls", ctypes.c_uint32), ("manual", ctypes.c_bool), ("retry", ctypes.c_bool)]


class RawReport(ctypes.Structure):
    _fields_ = [("outcome", ctypes.c_int32), ("accesses", ctypes.c_uint32), ("count", ctypes.c_uint16),
                ("band", ctypes.c_uint8), ("status", ctypes.c_uint8)]


@dataclass
class Report:
    outcome: str
    band: int
    count: int
    status: int
    accesses: int


@dataclass
class ModelRun:
    report: Report
    time_s: float
    target_hz: float
    release_delay_s: float
    count_phase: float


def build(folder, source=SOURCE):
    """Compile the bring-up code into a shared library in folder and return its path."""
    source = Path(source)
    missing = [path for path in [source] + [source.parent / name for name in HEADERS] if not path.is_file()]
    if missing:
        raise BringupError(f"bring-up code: {missing[0]} is missing")
    compiler = shutil.which("gcc")
    if compiler is None:
        raise BringupError("bring-up code: gcc is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / f"lib{source.stem}.so"
    command = [compiler, *FLAGS, "-shared", "-I", str(source.parent), str(source), "-o", str(library)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BringupError(f"bring-up code: gcc failed on {source}:\n{done.stderr.strip()}")
    return library


class Firmware:
    def __init__(self, library):
        self.library = ctypes.CDLL(str(library))
        self.library.slake_default_config.argtypes = [ctypes.c_uint32]
        self.library.slake_default_config.restype = Config
        self.library.slake_bringup.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Config)]
        self.library.slake_bringup.restype = RawReport

    def config(self, window_log2=DEFAULT_WINDOW, manual_band=None, retry=False, **polls):
        config = self.library.slake_default_config(window_log2)
        if manual_band is not None:
            config.manual = True
            config.manual_band = manual_band
        config.retry = retry
        for name, value in polls.items():
            setattr(config, name, value)
        return config

    def run(self, port, config=None):
        """Run the bring-up code on port, whose read and write serve it; a callback's exception is raised after the call."""
        config = self.config() if config is None else config
        raised = []
        served = [0]

        def read(_, address):
            served[0] += 1
            if raised:
                return 0
            try:
                return int(port.read(address)) & 0xFF
            except BaseException as error:
                raised.append(error)
                return 0

        def write(_, address, value):
            served[0] += 1
            if raised:
                return
            try:
                port.write(address, value)
            except BaseException as error:
                raised.append(error)

        bus = Bus(READ(read), WRITE(write), None)
        raw = self.library.slake_bringup(ctypes.byref(bus), ctypes.byref(config))
        if raised:
            raise raised[0]
        if not 0 <= raw.outcome < len(OUTCOMES):
            raise BringupError(f"bring-up code: outcome {raw.outcome} is not one of its report's")
        if raw.accesses != served[0]:
            raise BringupError(f"bring-up code: it counted {raw.accesses} accesses where the port served {served[0]}")
        return Report(OUTCOMES[raw.outcome], raw.band, raw.count, raw.status, raw.accesses)


class ModelPort:
    """The sequencer's register port, one access a reference cycle; a write takes effect at the edge that ends it."""

    def __init__(self, sequencer):
        self.sequencer = sequencer

    def read(self, address):
        value = self.sequencer.read(address)
        self.sequencer.step()
        return value

    def write(self, address, value):
        self.sequencer.step()
        self.sequencer.write(address, value)


def run_on_model(firmware, parameters, tuning, target_hz=3.2e9, config=None, count_phase=0.0, **loop_options):
    """Bring-up on the model from its reset state; returns the report and its time from the first access."""
    if not math.isclose(target_hz, parameters.output_hz, rel_tol=1e-12):
        parameters = dataclasses.replace(parameters, reference_hz=target_hz / parameters.divide)
    sequencer = Sequencer(Loop(parameters, tuning, **loop_options), count_phase=count_phase)
    report = firmware.run(ModelPort(sequencer), config)
    return ModelRun(report, report.accesses * sequencer.period, target_hz,
                    loop_options.get("release_delay_s", 0.0), count_phase)


def reach(tuning):
    """Highest and lowest frequency of the bank, at the tuning table's ends."""
    top = max(float(tuning.frequency(band, tuning.levels(band))[-1]) for band in tuning.bands)
    bottom = min(float(tuning.frequency(band, tuning.levels(band))[0]) for band in tuning.bands)
    return top, bottom


def band_edges(tuning, band):
    """Frequencies 2 MHz inside either end of a band's table."""
    ends = tuning.frequency(band, tuning.levels(band))
    return float(ends[0]) + EDGE_INSIDE_HZ, float(ends[-1]) - EDGE_INSIDE_HZ


def lock_targets(tuning, band, target_hz=3.2e9):
    """3.2 GHz, both ends of the specified range, and either edge of the band chosen at 3.2 GHz."""
    return (target_hz, *SPECIFIED_RANGE_HZ, *band_edges(tuning, band))


def unreachable_targets(tuning):
    top, bottom = reach(tuning)
    return (top * (1 + BEYOND_FRACTION), bottom * (1 - BEYOND_FRACTION))


def worst_lock_us(runs):
    """Longest time to the lock report over runs, infinite when any run did not lock."""
    if not runs:
        raise BringupError("bring-up: no runs to judge")
    if any(run.report.outcome != "locked" for run in runs):
        return math.inf
    return max(run.time_s for run in runs) * 1e6


def unreachable_reported(runs):
    if len(runs) != 2:
        raise BringupError(f"bring-up: {len(runs)} runs where one above and one below the bank are needed")
    return int(all(run.report.outcome == "search_failed" for run in runs))


def bench_runs(firmware, parameters, tuning, release_delay_s=0.0, count_phases=(0.0, 0.5)):
    """The lock runs over the release phase and the targets, and the runs beyond either end of the bank."""
    band = run_on_model(firmware, parameters, tuning, release_delay_s=release_delay_s).report.band
    locks = [run_on_model(firmware, parameters, tuning, target, count_phase=phase,
                          release_delay_s=release_delay_s + step * parameters.divide / target / RELEASE_STEPS)
             for target in lock_targets(tuning, band) for phase in count_phases for step in range(RELEASE_STEPS)]
    beyond = [run_on_model(firmware, parameters, tuning, target, release_delay_s=release_delay_s)
              for target in unreachable_targets(tuning)]
    return locks, beyond


def figures(locks, beyond):
    nominal = [run for run in locks if math.isclose(run.target_hz, 3.2e9, rel_tol=1e-12)]
    return {"bringup_lock_us": worst_lock_us(locks), "bringup_lock_3200mhz_us": worst_lock_us(nominal),
            "bringup_unlocked_runs": sum(run.report.outcome != "locked" for run in locks),
            "bringup_unreachable_reported": unreachable_reported(beyond), "bringup_runs": len(locks) + len(beyond)}
