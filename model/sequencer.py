import dataclasses
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from .loop import Loop

BANDS = 32
RESET_BAND = 16
COARSE_WINDOW = 64
SETTLE_CYCLES = 16
BIAS_WAIT = 50
VCO_WAIT = 210
DIVIDER_RESET_CYCLES = 2
TAP_LATENCY_CYCLES = 2
REACH_CYCLES = 1024
CLEAN_CYCLES = 512
LOSS_WINDOW = 16
LOSS_SLIPS = 4
LOCK_ERROR_S = 50e-12
LOCK_HOLD_S = 1e-6
WINDOW_RANGE = (6, 10)

CTRL, BAND, STATUS, WINDOW, COUNT_LO, COUNT_HI = range(6)


@dataclass
class Trace:
    time_s: np.ndarray
    band: np.ndarray
    vctrl_v: np.ndarray
    phase_error_s: np.ndarray
    slip: np.ndarray
    pump_en: np.ndarray
    locked: np.ndarray


@dataclass
class Result:
    lock_time_s: float
    lock_report_s: float
    band: int
    failed: bool
    locked: bool
    trace: Trace
    counts: list = field(default_factory=list)


class Sequencer:
    """The control sequence of slake_ctrl, one call of step() a reference cycle, with its register port."""

    def __init__(self, loop, count_phase=0.0):
        self.loop = loop
        self.count_phase = count_phase
        self.time = 0.0
        self.period = loop.period

        # registers at reset
        self.enable = True
        self.manual = False
        self.retry = False
        self.manual_band = RESET_BAND
        self.window_log2 = 8
        self.searching = self.done = self.failed = self.lost = False
        self.count = 0
        self.count_high = 0
        self.counts = []

        self._outputs_at_reset()
        self.tap_phase = None
        self.slip_pipeline = [False, False]
        self.seen_slip = False
        self.tap_edges = 0
        self.vco_ready_s = math.inf
        self.bias_on_s = math.inf
        self._program = None

    def _outputs_at_reset(self):
        self.bias_en = self.vco_en = self.pump_en = False
        self.hold = True
        self.div_rst_n = False
        self.band = RESET_BAND
        self.locked = False

    # register port

    def write(self, address, value):
        value &= 0xFF
        if address == CTRL:
            self.manual = bool(value & 4)
            self.retry = bool(value & 8)
            enable = bool(value & 1)
            if enable != self.enable or value & 2:
                self.enable = enable
                self._restart()
        elif address == BAND:
            self.manual_band = value & 0x1F
        elif address == STATUS:
            if value & 0x10:
                self.lost = False
        elif address == WINDOW:
            # values outside the legal range are ignored and the register keeps its value
            if WINDOW_RANGE[0] <= value & 0xF <= WINDOW_RANGE[1]:
                self.window_log2 = value & 0xF

    def read(self, address):
        if address == CTRL:
            return int(self.enable) | int(self.manual) << 2 | int(self.retry) << 3
        if address == BAND:
            return self.band
        if address == STATUS:
            return (int(self.searching) | int(self.done) << 1 | int(self.failed) << 2
                    | int(self.locked) << 3 | int(self.lost) << 4)
        if address == WINDOW:
            return self.window_log2
        if address == COUNT_LO:
            self.count_high = self.count >> 8 & 0xF
            return self.count & 0xFF
        if address == COUNT_HI:
            return self.count_high
        return 0

    def _restart(self):
        self._outputs_at_reset()
        self.searching = self.done = self.failed = False
        self.vco_ready_s = self.bias_on_s = math.inf
        self._program = None

    # one reference cycle

    def step(self):
        if self._program is None:
            self._program = self._sequence()
            next(self._program)
        cycle = self.loop.cycle(self.band, self.hold, self.pump_en, not self.div_rst_n)

        # tap runs from the first TSPC stage once the VCO is up and the dividers are released
        if self.div_rst_n and self.time >= self.vco_ready_s:
            if self.tap_phase is None:
                self.tap_phase = self.count_phase
            before = self.tap_phase
            self.tap_phase += cycle.tap_hz * self.period
            self.tap_edges = math.floor(self.tap_phase) - math.floor(before)
        else:
            self.tap_phase = None
            self.tap_edges = 0

        # slip through the two-stage synchroniser on the falling reference edge
        self.seen_slip = self.slip_pipeline[0]
        self.slip_pipeline = [self.slip_pipeline[1], cycle.slip]

        self.time += self.period
        self._program.send(cycle)
        return cycle

    # control sequence

    def _wait(self, cycles):
        for _ in range(cycles):
            yield

    def _count(self, window):
        count = 0
        for _ in range(window):
            yield
            count += self.tap_edges
        self.count = count
        self.counts.append((self.time, self.band, window, count))
        return count

    def _measure(self, band, window):
        self.band = band
        yield from self._wait(SETTLE_CYCLES)
        return (yield from self._count(window))

    def _search(self):
        window = 1 << self.window_log2
        fine = {}
        code = 0
        for bit in range(4, -1, -1):
            trial = code | 1 << bit
            width = COARSE_WINDOW if bit >= 2 else window
            count = yield from self._measure(trial, width)
            if width == window:
                fine[trial] = count
            if count > 2 * width:
                code = trial

        def distance(band):
            return abs(fine[band] - 2 * window)

        # closing walk: code first, then code - 1, then code + 1
        for band in (code, code - 1, code + 1):
            if 0 <= band < BANDS and band not in fine:
                fine[band] = yield from self._measure(band, window)
        while True:
            nearer = [band for band in (code - 1, code + 1) if 0 <= band < BANDS and distance(band) < distance(code)]
            if not nearer:
                break
            # both neighbours nearer only on a table that does not fall with the code, so the lower is taken on a tie
            step = min(nearer, key=lambda band: (distance(band), band))
            beyond = step + (step - code)
            code = step
            if 0 <= beyond < BANDS and beyond not in fine:
                fine[beyond] = yield from self._measure(beyond, window)

        self.band = code
        target = 2 * window
        counts = [fine[band] for band in (code - 1, code, code + 1) if 0 <= band < BANDS]
        step = max(abs(fine[band] - fine[code]) for band in (code - 1, code + 1) if 0 <= band < BANDS)
        distance = abs(fine[code] - target)
        wrong_side = code == 0 and fine[code] < target or code == BANDS - 1 and fine[code] > target
        if 0 in counts or wrong_side and distance > target >> 4 or not wrong_side and distance > step + 1:
            return code, True, False
        return code, False, wrong_side

    def _lock(self, reach_check):
        """Closed loop from the cycle in which the dividers restart; returns 'lost' or 'failed'."""
        window = 1 << self.window_log2
        clean = 0
        fresh_in_range = False
        history = deque(maxlen=LOSS_WINDOW - 1)
        slipping = 0

        # windows of tap edges from the dividers' restart, each judged TAP_LATENCY_CYCLES + 2 cycles after
        # its last cycle, when the lock rule sees it
        edges = deque(maxlen=window + TAP_LATENCY_CYCLES + 2)
        elapsed = 0

        yield
        self.hold = False
        self.pump_en = True
        edges.append(self.tap_edges)

        while True:
            yield
            slip = self.seen_slip
            edges.append(self.tap_edges)
            elapsed += 1
            judged = elapsed - window - TAP_LATENCY_CYCLES - 1
            if judged >= 0 and judged % window == 0:
                self.count = sum(list(edges)[:window])
                fresh_in_range = abs(self.count - 2 * window) <= 1
                if self.count == 0:
                    return "failed"

            slipping = slipping + 1 if slip else 0
            if reach_check and slipping >= REACH_CYCLES:
                return "failed"

            clean = 0 if slip else min(clean + 1, CLEAN_CYCLES)
            if not self.locked:
                if clean >= CLEAN_CYCLES and fresh_in_range:
                    self.locked = True
                    self.lock_report_s = self.time
                history.append(slip)
                continue

            if slip and sum(history) >= LOSS_SLIPS - 1:
                self.locked = False
                self.lost = True
                if self.retry:
                    return "lost"
                clean = 0
                fresh_in_range = False
                history.clear()
                continue
            history.append(slip)

    def _sequence(self):
        if not self.enable:
            while True:
                yield

        while True:
            self.bias_en = True
            self.bias_on_s = self.time
            yield from self._wait(BIAS_WAIT)

            self.vco_en = True
            self.vco_ready_s = max(self.time, self.bias_on_s + self.loop.parameters.bias_settle_s) + \
                self.loop.parameters.vco_start_s
            yield from self._wait(VCO_WAIT)

            self.hold = True
            self.pump_en = False
            self.div_rst_n = True
            reach_check = False
            if self.manual:
                self.band = self.manual_band
            else:
                self.searching = True
                code, failed, reach_check = yield from self._search()
                self.searching = False
                if failed:
                    self.failed = self.done = True
                    while True:
                        yield

            self.done = True
            self.div_rst_n = False
            yield from self._wait(DIVIDER_RESET_CYCLES)
            self.div_rst_n = True
            self.lock_report_s = math.nan
            ending = yield from self._lock(reach_check)

            self.hold = True
            self.pump_en = False
            self.locked = False
            if ending == "failed":
                # an end band that cannot reach the target, or a window with no tap edge
                self.failed = True
                while True:
                    yield

            # loss of lock with retry set: the sequence starts again from the bias
            self.div_rst_n = False
            self.done = False


def lock_time(trace, error_s=LOCK_ERROR_S, hold_s=LOCK_HOLD_S):
    """Start of the first stretch with the pump on and |phase error| under error_s for hold_s, or nan."""
    period = trace.time_s[1] - trace.time_s[0] if trace.time_s.size > 1 else math.inf
    needed = int(round(hold_s / period))
    inside = trace.pump_en & (np.abs(np.nan_to_num(trace.phase_error_s, nan=np.inf)) < error_s)
    run = 0
    for index, good in enumerate(inside):
        run = run + 1 if good else 0
        if run >= needed:
            return float(trace.time_s[index - needed + 1])
    return math.nan


def pull_in_cycles(trace):
    """Cycles from the pump's enabling to the last cycle that slipped, or None if the pump was never enabled."""
    if not trace.pump_en.any():
        return None
    released = int(np.argmax(trace.pump_en))
    slipped = np.nonzero(trace.slip[released:])[0]
    return int(slipped[-1]) + 1 if slipped.size else 0


def run_from_reset(parameters, tuning, target_hz=3.2e9, window_log2=8, max_time_s=60e-6, count_phase=0.0,
                   manual_band=None, retry=False, stop_when_locked=True, **loop_options):
    if not math.isclose(target_hz, parameters.output_hz, rel_tol=1e-12):
        parameters = dataclasses.replace(parameters, reference_hz=target_hz / parameters.divide)
    loop = Loop(parameters, tuning, **loop_options)
    sequencer = Sequencer(loop, count_phase=count_phase)
    if window_log2 != 8:
        sequencer.write(WINDOW, window_log2)
        if sequencer.window_log2 != window_log2:
            raise ValueError(f"window_log2 {window_log2} lies outside {WINDOW_RANGE[0]} to {WINDOW_RANGE[1]}")
    if manual_band is not None:
        sequencer.write(BAND, manual_band)
    if manual_band is not None or retry:
        sequencer.write(CTRL, 1 | 2 | (manual_band is not None) << 2 | retry << 3)

    columns = {name: [] for name in ("time_s", "band", "vctrl_v", "phase_error_s", "slip", "pump_en", "locked")}
    needed = int(round(LOCK_HOLD_S * parameters.reference_hz))
    held = 0
    cycles = int(round(max_time_s * parameters.reference_hz))
    for _ in range(cycles):
        band, pump_en = sequencer.band, sequencer.pump_en
        cycle = sequencer.step()
        columns["time_s"].append(cycle.time_s)
        columns["band"].append(band)
        columns["vctrl_v"].append(cycle.vctrl_v)
        columns["phase_error_s"].append(cycle.phase_error_s)
        columns["slip"].append(cycle.slip)
        columns["pump_en"].append(pump_en)
        columns["locked"].append(sequencer.locked)

        held = held + 1 if pump_en and abs(cycle.phase_error_s) < LOCK_ERROR_S else 0
        if stop_when_locked and sequencer.locked and held >= needed:
            break
        if sequencer.failed:
            break

    trace = Trace(**{name: np.array(values) for name, values in columns.items()})
    report = getattr(sequencer, "lock_report_s", math.nan)
    return Result(lock_time_s=lock_time(trace), lock_report_s=report if sequencer.locked else math.nan,
                  band=sequencer.band, failed=sequencer.failed, locked=sequencer.locked, trace=trace,
                  counts=sequencer.counts)
