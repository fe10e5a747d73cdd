import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

PERIOD_PS = 10_000
OUTPUTS = ("band", "hold", "holdb", "bias_en", "vco_en", "pump_en", "div_rst_n", "locked")
RESET_VALUES = {"band": 16, "hold": 1, "holdb": 0, "bias_en": 0, "vco_en": 0, "pump_en": 0, "div_rst_n": 0, "locked": 0}
ADDRESS = {"ctrl": 0, "band": 1, "status": 2, "window": 3, "count_lo": 4, "count_hi": 5}


class TapClock:
    """Square wave whose phase (in tap periods after a rising edge) runs on across every change of frequency."""

    def __init__(self, phase=0.0):
        if not math.isfinite(phase):
            raise ValueError(f"tap phase {phase!r} is not finite")
        self.phase = phase % 1.0

    @property
    def level(self):
        return 1 if self.phase < 0.5 else 0

    def edges(self, frequency_hz, duration_s):
        """Toggles as (time from now, level after it) over the next duration, an edge at its very end included."""
        if not math.isfinite(frequency_hz) or frequency_hz < 0 or not duration_s > 0:
            raise ValueError(f"tap at {frequency_hz!r} Hz for {duration_s!r} s")
        if frequency_hz == 0:
            return []
        end = self.phase + frequency_hz * duration_s
        found = []
        half = math.floor(2 * self.phase) + 1
        while half / 2 <= end:
            found.append(((half / 2 - self.phase) / frequency_hz, 1 - half % 2))
            half += 1
        self.phase = end % 1.0
        return found


class Checks:
    """Pass and fail records of one case, appended to the results file that the bench reads."""

    def __init__(self, case, path=None):
        self.case = case
        self.path = Path(path or os.environ.get("SLAKE_LOGIC_RESULTS", "checks.jsonl"))
        self.failed = []

    def _record(self, **fields):
        with open(self.path, "a") as file:
            file.write(json.dumps({"case": self.case, **fields}) + "\n")

    def figure(self, name, value):
        self._record(figure=name, value=value)

    def check(self, condition, name, detail=""):
        self._record(check=name, passed=bool(condition), detail=str(detail))
        if not condition:
            self.failed.append(f"{name}: {detail}")
        return bool(condition)

    def finish(self):
        self._record(finished=True)
        assert not self.failed, "; ".join(self.failed)


def as_int(value):
    return int(value) if value.is_resolvable else None


class Closure:
    """slake_ctrl in the harness with the loop model closed around it, one reference cycle a step."""

    def __init__(self, dut, loop, checks, phase=0.25):
        self.dut = dut
        self.loop = loop
        self.checks = checks
        self.tap = TapClock(phase)
        self.pending_slip = 0
        self.cycle = 0
        self.released_at = None
        self.state = {}
        self.last = None
        self.trace = []
        self.unknown_seen = False
        self.reset_applied = False
        self.tap_go = 0
        self.time_ps = None

        # planted conditions: a tap that stops from a given cycle, slip held at a level, slips forced on cycles
        self.tap_stops_at = None
        self.slip_stuck = None
        self.forced_slips = set()
        self.read_last_count = None

    async def start(self):
        from cocotb.triggers import RisingEdge, Timer
        from cocotb.utils import get_sim_time

        self.dut.tap.value = self.tap.level
        await RisingEdge(self.dut.clk)
        await Timer(1, unit="ps")
        self.time_ps = round(get_sim_time(unit="ps"))

    def sample(self):
        state = {name: as_int(getattr(self.dut, name).value) for name in OUTPUTS}
        unknown = [name for name, value in state.items() if value is None]
        if unknown and self.reset_applied and not self.unknown_seen:
            self.unknown_seen = True
            self.checks.check(False, "outputs known", f"{', '.join(unknown)} unknown at cycle {self.cycle}")
        return state

    async def step(self, write=None, read=None, reset=None):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        dut = self.dut
        state = self.state = self.sample()
        slip = self.pending_slip if self.slip_stuck is None else self.slip_stuck
        dut.slip.value = 1 if self.cycle in self.forced_slips else slip
        if reset is not None:
            self.reset_applied = True
            dut.rst_n.value = 0 if reset else 1
            if not reset and self.released_at is None:
                self.released_at = self.cycle
        if write is not None:
            dut.reg_addr.value, dut.reg_wdata.value, dut.reg_write.value = write[0], write[1], 1
        else:
            dut.reg_write.value = 0

        value = None
        if read is not None:
            dut.reg_addr.value = read
            await Timer(1, unit="ps")
            value = as_int(dut.reg_rdata.value)
            self.read_last_count = as_int(dut.dut.last_count.value)

        band = state["band"] if state["band"] is not None else 16
        hold = state["hold"] != 0
        pump = state["pump_en"] == 1
        divider_held = state["div_rst_n"] != 1
        result = self.loop.cycle(band, hold, pump, divider_held)
        self.last = result
        self.pending_slip = int(result.slip)
        running = state["vco_en"] == 1 and not divider_held
        if self.tap_stops_at is not None and self.cycle >= self.tap_stops_at:
            running = False
        self.trace.append((self.cycle, state, result.vctrl_v, result.slip, result.tap_hz if running else 0.0))

        toggles = self.tap.edges(result.tap_hz, PERIOD_PS * 1e-12) if running else []
        if toggles:
            # an edge on the cycle's end is moved 2 ps earlier, so that it comes before the next
            # tap_go even on a cycle that reads a register
            times = [min(time, (PERIOD_PS - 2) * 1e-12) for time, _ in toggles]
            dut.tap_first_fs.value = round(times[0] * 1e15)
            dut.tap_spacing_fs.value = round((times[-1] - times[0]) / max(len(times) - 1, 1) * 1e15)
            dut.tap_toggles.value = len(times)
            self.tap_go ^= 1
            dut.tap_go.value = self.tap_go

        now = round(get_sim_time(unit="ps"))
        self.time_ps += PERIOD_PS
        if self.time_ps > now:
            await Timer(self.time_ps - now, unit="ps")
        self.cycle += 1
        return value

    async def run(self, cycles, until=None):
        """Steps up to cycles times; returns the cycle at which until(self) first held, or None."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return self.cycle
        return None

    async def reset(self, cycles=4):
        for _ in range(cycles):
            await self.step(reset=True)
        self.released_at = None
        await self.step(reset=False)

        # writes are ignored until the reset synchroniser has released, two cycles after rst_n
        await self.run(3)

    async def write(self, register, value):
        await self.step(write=(ADDRESS[register], value))

    async def read(self, register):
        return await self.step(read=ADDRESS[register])

    def after_release(self):
        return [row for row in self.trace if self.released_at is not None and row[0] > self.released_at]

    def since_release_s(self):
        return (self.cycle - self.released_at) * PERIOD_PS * 1e-12
