import functools

import cocotb
import numpy as np

from closure import PERIOD_PS, RESET_VALUES, ROOT, Checks, Closure
from model.loop import Loop
from model.parameters import nominal
from model.sequencer import REACH_CYCLES, run_from_reset
from tuning_cases import read_case

TARGET_HZ = 3.2e9
VMID_V = 0.9
LOCK_REPORT_S = 30e-6
LOSS_REPORT_S = 20e-6
FINE_COUNT_HZ = 6.25e6
VCTRL_SETTLED_V = (0.5, 1.3)
PHASES = (0.25, 0.75)
COARSE_CODES = (4, 8, 12, 16, 20, 24, 28)
COARSE_OFFSETS_HZ = (-21e6, -13e6, -5e6, 5e6, 13e6, 21e6)
RAIL_V = (0.0, 1.8)
SLOW_CORNER_SLIP_S = 0.8e-9
CYCLES_TO_LOCK = 4000
CYCLES_WITHOUT_LOCK = 10000
# a loop a few MHz short sees a clean stretch on every wrap of its phase error, so it is watched longer
CYCLES_SHORT_AT_RAIL = 20000
REACH_WINDOWS = (6, 8, 10)
REACH_MARGIN_HZ = 2e6
LOCK_COMPARED_WINDOWS = (8, 9)
LOCK_CYCLE_TOLERANCE = 2
MANUAL_FAST_HZ = 100e6

CTRL_ENABLE, CTRL_START, CTRL_MANUAL, CTRL_RETRY = 0x01, 0x02, 0x04, 0x08
STATUS_DONE, STATUS_FAILED, STATUS_LOCKED, STATUS_LOST = 0x02, 0x04, 0x08, 0x10


@functools.cache
def table(corner):
    return read_case(ROOT / "tests" / "cases" / f"tuning_{corner}.csv")


def loop(corner, offset_hz=0.0, limits=None, slip_threshold_s=None, phase_error_s=0.0, vctrl_v=None):
    changes = {} if slip_threshold_s is None else {"slip_threshold_s": slip_threshold_s}
    return Loop(nominal(**changes), table(corner), vctrl_limits=limits, frequency_offset_hz=offset_hz,
                phase_error_s=phase_error_s, vctrl_v=vctrl_v)


def mid_frequency(corner, band, offset_hz=0.0):
    return float(table(corner).frequency(band, VMID_V)) + offset_hz


def nearest_band(corner, offset_hz=0.0):
    return min(table(corner).bands, key=lambda band: abs(mid_frequency(corner, band, offset_hz) - TARGET_HZ))


def top_frequency(corner, band):
    return float(table(corner).frequency(band, table(corner).levels(band)[-1]))


def bottom_frequency(corner, band):
    return float(table(corner).frequency(band, table(corner).levels(band)[0]))


def clip_level(corner, band, frequency_hz):
    """vctrl at which band runs at frequency_hz, or None outside the table."""
    levels = table(corner).levels(band)
    frequencies = table(corner).frequency(band, levels)
    if not frequencies[0] <= frequency_hz <= frequencies[-1]:
        return None
    return float(np.interp(frequency_hz, frequencies, levels))


def is_locked(closure):
    return closure.state["locked"] == 1


async def lock_from_reset(closure):
    await closure.start()
    await closure.reset()
    return await closure.run(CYCLES_TO_LOCK, until=is_locked)


async def settle(closure, cycles=300):
    await closure.run(cycles)
    return closure.last.vctrl_v


def lock_point_error(corner, band, offset_hz=0.0):
    """Distance of the target from the band's vmid frequency and the half step plus half fine count it may take."""
    error = mid_frequency(corner, band, offset_hz) - TARGET_HZ
    neighbour = band + 1 if error > 0 else band - 1
    if neighbour in table(corner).bands:
        step = abs(mid_frequency(corner, band) - mid_frequency(corner, neighbour))
    else:
        step = 0.0
    return abs(error), step / 2 + FINE_COUNT_HZ / 2


async def lock_case(dut, corner):
    checks = Checks(f"lock_{corner}")
    closure = Closure(dut, loop(corner), checks)
    hit = await lock_from_reset(closure)
    if checks.check(hit is not None, "locked", "" if hit else f"no lock within {CYCLES_TO_LOCK} cycles of reset"):
        report = closure.since_release_s()
        checks.check(report <= LOCK_REPORT_S, "lock report time", f"{report * 1e6:.2f} us after reset")
        band = closure.state["band"]
        error, allowed = lock_point_error(corner, band)
        checks.check(error <= allowed, "band at vmid",
                     f"band {band} runs {error / 1e6:.2f} MHz from 3.2 GHz at vmid, {allowed / 1e6:.2f} MHz allowed")
        vctrl = await settle(closure)
        checks.check(VCTRL_SETTLED_V[0] <= vctrl <= VCTRL_SETTLED_V[1], "vctrl settled", f"{vctrl:.3f} V")
    checks.finish()


@cocotb.test()
async def lock_tt(dut):
    await lock_case(dut, "tt")


@cocotb.test()
async def lock_ss(dut):
    await lock_case(dut, "ss")


@cocotb.test()
async def lock_ff(dut):
    await lock_case(dut, "ff")


@cocotb.test()
async def unreachable(dut):
    checks = Checks("unreachable")
    band_codes = table("tt").bands
    fastest, slowest = mid_frequency("tt", band_codes[0]), mid_frequency("tt", band_codes[-1])
    cases = {"too fast": TARGET_HZ - slowest + 300e6, "too slow": TARGET_HZ - fastest - 300e6}
    for name, offset in cases.items():
        closure = Closure(dut, loop("tt", offset), checks)
        await closure.start()
        await closure.reset()
        rose = await closure.run(CYCLES_WITHOUT_LOCK, until=is_locked)
        checks.check(rose is None, f"{name}: locked stays low", f"locked at cycle {rose}" if rose else "")
        status = await closure.read("status")
        checks.check(status == STATUS_DONE | STATUS_FAILED, f"{name}: STATUS", f"0x{status:02x}")
        held = all(state["hold"] == 1 and state["pump_en"] == 0 for _, state, *_ in closure.after_release())
        checks.check(held, f"{name}: hold closed and pump off")
        expected = 31 if name == "too fast" else 0
        checks.check(closure.state["band"] == expected, f"{name}: band", f"{closure.state['band']}")

        # the last count is that of the last band measured, over the fine window
        count = await closure.read("count_lo") | (await closure.read("count_hi")) << 8
        searched = [row for row in closure.after_release() if row[1]["div_rst_n"] == 1 and row[4] > 0]
        measured = searched[-1][4] * 256 * PERIOD_PS * 1e-12
        checks.check(abs(count - measured) <= 2, f"{name}: COUNT", f"{count} read, {measured:.1f} tap edges")
    checks.finish()


async def sweep_run(dut, checks, corner, offset_hz, phase, label):
    closure = Closure(dut, loop(corner, offset_hz), checks, phase=phase)
    hit = await lock_from_reset(closure)
    if checks.check(hit is not None, f"{label}: locked", "" if hit else f"no lock within {CYCLES_TO_LOCK} cycles"):
        vctrl = await settle(closure)
        checks.check(VCTRL_SETTLED_V[0] <= vctrl <= VCTRL_SETTLED_V[1], f"{label}: vctrl",
                     f"{vctrl:.3f} V in band {closure.state['band']}")


async def band_step_sweep(dut, corner):
    checks = Checks(f"band_step_sweep_{corner}")
    band = nearest_band(corner)
    step = mid_frequency(corner, band) - mid_frequency(corner, band + 1)
    for megahertz in range(int(np.ceil(step / 1e6)) + 1):
        for phase in PHASES:
            await sweep_run(dut, checks, corner, megahertz * 1e6, phase, f"+{megahertz} MHz phase {phase}")
    checks.finish()


@cocotb.test()
async def band_step_sweep_tt(dut):
    await band_step_sweep(dut, "tt")


@cocotb.test()
async def band_step_sweep_ss(dut):
    await band_step_sweep(dut, "ss")


@cocotb.test()
async def band_step_sweep_ff(dut):
    await band_step_sweep(dut, "ff")


@cocotb.test()
async def coarse_codes(dut):
    checks = Checks("coarse_codes")
    for code in COARSE_CODES:
        for distance in COARSE_OFFSETS_HZ:
            offset = TARGET_HZ + distance - mid_frequency("tt", code)
            for phase in PHASES:
                label = f"code {code} {distance / 1e6:+.0f} MHz phase {phase}"
                await sweep_run(dut, checks, "tt", offset, phase, label)
    checks.finish()


async def clip_after_lock(dut, checks, short_hz, retry=False):
    """Lock at tt, then clip vctrl where the band runs short_hz under 3.2 GHz; returns the closure."""
    closure = Closure(dut, loop("tt"), checks)
    label = f"{short_hz / 1e6:g} MHz short"
    if not checks.check(await lock_from_reset(closure) is not None, f"{label}: locked first"):
        return None
    if retry:
        await closure.write("ctrl", CTRL_ENABLE | CTRL_RETRY)
    await settle(closure, 100)
    band = closure.state["band"]
    level = clip_level("tt", band, TARGET_HZ - short_hz)
    if not checks.check(level is not None, f"{label}: clip level",
                        f"{level:.3f} V in band {band}" if level is not None else f"band {band} does not reach it"):
        return None
    last = closure.last
    closure.loop = loop("tt", limits=(RAIL_V[0], level), phase_error_s=last.phase_error_s, vctrl_v=last.vctrl_v)
    closure.clipped_at = closure.cycle
    return closure


@cocotb.test()
async def loss_at_rail(dut):
    checks = Checks("loss_at_rail")
    for short in (1e6, 5e6, 10e6):
        label = f"{short / 1e6:g} MHz short"
        closure = await clip_after_lock(dut, checks, short)
        if closure is None:
            continue
        fell = await closure.run(round(LOSS_REPORT_S / (PERIOD_PS * 1e-12)), until=lambda c: not is_locked(c))
        checks.check(fell is not None, f"{label}: locked falls within 20 us")
        status = await closure.read("status")
        checks.check(status & STATUS_LOST, f"{label}: STATUS.lost", f"0x{status:02x}")
        stays = await closure.run(1000, until=is_locked)
        checks.check(stays is None, f"{label}: no lock again while clipped")

    # with retry the sequence starts again from the bias step
    closure = await clip_after_lock(dut, checks, 10e6, retry=True)
    if closure is not None:
        fell = await closure.run(round(LOSS_REPORT_S / (PERIOD_PS * 1e-12)), until=lambda c: not is_locked(c))
        await closure.run(2)
        state = closure.state
        restarted = state["bias_en"] == 1 and state["vco_en"] == 0 and state["hold"] == 1 and state["pump_en"] == 0
        checks.check(fell is not None and restarted, "retry: sequence restarts on loss", f"{state}")
    checks.finish()


async def manual_band_run(dut, checks, label, band, offset_hz, slip_threshold_s=None):
    closure = Closure(dut, loop("tt", offset_hz, RAIL_V, slip_threshold_s), checks)
    await closure.start()
    await closure.reset()
    await closure.write("band", band)
    await closure.write("ctrl", CTRL_ENABLE | CTRL_MANUAL | CTRL_START)
    rose = await closure.run(CYCLES_WITHOUT_LOCK, until=is_locked)
    checks.check(closure.state["band"] == band, f"{label}: manual band in use", f"{closure.state['band']}")
    checks.check(rose is None, f"{label}: locked stays low",
                 f"{'locked' if rose else 'still unlocked'} {closure.since_release_s() * 1e6:.1f} us after reset, "
                 f"vctrl {closure.last.vctrl_v:.3f} V")


@cocotb.test()
async def manual_band_short(dut):
    checks = Checks("manual_band_short")
    band = nearest_band("tt")
    offset = TARGET_HZ - 3e6 - top_frequency("tt", band)
    limits = (RAIL_V[0], float(table("tt").levels(band)[-1]))
    closure = Closure(dut, loop("tt", offset, limits), checks)
    await closure.start()
    await closure.reset()
    await closure.write("band", band)
    await closure.write("ctrl", CTRL_ENABLE | CTRL_MANUAL | CTRL_START)
    rose = await closure.run(CYCLES_SHORT_AT_RAIL, until=is_locked)
    checks.check(closure.state["band"] == band, "manual band in use", f"{closure.state['band']}")
    checks.check(rose is None, "locked stays low",
                 f"{'locked' if rose else 'still unlocked'} {closure.since_release_s() * 1e6:.1f} us after reset")
    checks.finish()


@cocotb.test()
async def rail_near_target(dut):
    checks = Checks("rail_near_target")
    band = nearest_band("tt")
    for distance in (0.1e6, 0.2e6, 0.3e6):
        short = TARGET_HZ - distance - top_frequency("tt", band)
        fast = TARGET_HZ + distance - bottom_frequency("tt", band)
        await manual_band_run(dut, checks, f"{distance / 1e6:g} MHz short", band, short, SLOW_CORNER_SLIP_S)
        await manual_band_run(dut, checks, f"{distance / 1e6:g} MHz fast", band, fast, SLOW_CORNER_SLIP_S)
    checks.finish()


@cocotb.test()
async def search_keeps_pump_off(dut):
    checks = Checks("search_keeps_pump_off")
    closure = Closure(dut, loop("ss"), checks)
    hit = await lock_from_reset(closure)
    checks.check(hit is not None, "locked")
    rows = closure.after_release()
    released = [row[0] for row in rows if row[1]["hold"] == 0]
    checks.check(any(row[1]["div_rst_n"] == 1 and row[1]["hold"] == 1 for row in rows), "search seen")
    before = [row for row in rows if not released or row[0] < released[0]]
    checks.check(all(row[1]["pump_en"] == 0 and row[1]["hold"] == 1 and row[1]["holdb"] == 0 for row in before),
                 "pump_en low and hold high until release")
    checks.finish()


@cocotb.test()
async def reset_mid_search(dut):
    checks = Checks("reset_mid_search")
    closure = Closure(dut, loop("tt"), checks)
    await closure.start()
    await closure.reset()
    await closure.run(600)
    checks.check(closure.state["div_rst_n"] == 1 and closure.state["hold"] == 1, "in the search before reset")

    await closure.step(reset=True)
    await closure.step(reset=True)
    wrong = {name: closure.state[name] for name, value in RESET_VALUES.items() if closure.state[name] != value}
    checks.check(not wrong, "outputs at reset values", f"{wrong}")
    await closure.step(reset=False)
    start = closure.cycle

    hit = await closure.run(CYCLES_TO_LOCK, until=is_locked)
    checks.check(hit is not None, "locks after reset", "" if hit else f"no lock within {CYCLES_TO_LOCK} cycles")
    rows = [row for row in closure.trace if row[0] >= start]

    def first(name):
        return next((row[0] for row in rows if row[1][name] == 1), None)

    bias, vco, search = first("bias_en"), first("vco_en"), first("div_rst_n")
    checks.check(None not in (bias, vco, search) and vco - bias == 50 and search - vco == 210,
                 "bias, VCO and search steps in order", f"bias_en {bias}, vco_en {vco}, div_rst_n {search}")
    trials = [row[1]["band"] for row in rows if row[1]["div_rst_n"] == 1 and row[1]["hold"] == 1]
    checks.check(trials and trials[0] == 16, "search starts at band 16", f"{trials[:1]}")
    checks.finish()


@cocotb.test()
async def registers(dut):
    checks = Checks("registers")
    closure = Closure(dut, loop("tt"), checks)
    await closure.start()
    await closure.reset()

    # reset values
    expected = {"ctrl": 0x01, "band": 16, "status": 0x00, "window": 8, "count_lo": 0, "count_hi": 0}
    for name, value in expected.items():
        read = await closure.read(name)
        checks.check(read == value, f"{name} reset value", f"{read} read, {value} expected")
    for address in (6, 7):
        read = await closure.step(read=address)
        checks.check(read == 0, f"address {address} reads 0", f"{read}")

    # control bits, start reads 0
    await closure.write("ctrl", CTRL_ENABLE | CTRL_MANUAL | CTRL_RETRY)
    read = await closure.read("ctrl")
    checks.check(read == CTRL_ENABLE | CTRL_MANUAL | CTRL_RETRY, "ctrl read back", f"0x{read:02x}")
    await closure.write("ctrl", CTRL_ENABLE | CTRL_START)
    read = await closure.read("ctrl")
    checks.check(read == CTRL_ENABLE, "start clears itself", f"0x{read:02x}")

    # read-only status and the code in use
    await closure.write("status", 0x0F)
    read = await closure.read("status")
    checks.check(read == 0, "status is read-only", f"0x{read:02x}")
    await closure.write("band", 5)
    read = await closure.read("band")
    checks.check(read == closure.state["band"] == 16, "band reads the code in use", f"{read}")

    # legal window values only
    for written, kept in ((7, 7), (5, 7), (11, 7), (15, 7), (10, 10), (6, 6), (7, 7)):
        await closure.write("window", written)
        read = await closure.read("window")
        checks.check(read == kept, f"window after writing {written}", f"{read} read, {kept} expected")

    # enable low returns the outputs to reset
    await closure.run(300)
    await closure.write("ctrl", 0x00)
    await closure.run(2)
    wrong = {name: closure.state[name] for name, value in RESET_VALUES.items() if closure.state[name] != value}
    checks.check(not wrong, "enable low gives reset outputs", f"{wrong}")
    await closure.write("ctrl", CTRL_ENABLE)
    await closure.run(2)
    checks.check(closure.state["bias_en"] == 1, "enable high starts the sequence")

    # count over a 128-cycle window
    hit = await closure.run(CYCLES_TO_LOCK, until=is_locked)
    if checks.check(hit is not None, "locked with window 7"):
        count = await closure.read("count_lo") | (await closure.read("count_hi")) << 8
        checks.check(abs(count - 256) <= 1, "count after a search", f"{count} read, 256 expected")
        status = await closure.read("status")
        checks.check(status == STATUS_DONE | STATUS_LOCKED, "status when locked", f"0x{status:02x}")
        read = await closure.read("band")
        checks.check(read == closure.state["band"], "band reads the found code", f"{read}")

        # lost is sticky and cleared by writing 1
        band = closure.state["band"]
        level = clip_level("tt", band, TARGET_HZ - 10e6)
        last = closure.last
        closure.loop = loop("tt", limits=(RAIL_V[0], level), phase_error_s=last.phase_error_s, vctrl_v=last.vctrl_v)
        fell = await closure.run(2000, until=lambda c: not is_locked(c))
        checks.check(fell is not None, "lock lost when clipped")
        await closure.write("status", 0x0F)
        read = await closure.read("status")
        checks.check(read & STATUS_LOST, "lost stays set after writing 0", f"0x{read:02x}")
        await closure.write("status", STATUS_LOST)
        read = await closure.read("status")
        checks.check(not read & STATUS_LOST, "lost cleared by writing 1", f"0x{read:02x}")
    checks.finish()


def end_band_offset(corner, band, inside):
    """Frequency offset that puts 3.2 GHz 2 MHz inside or outside the end of the band's table."""
    top = band == table(corner).bands[0]
    reach = top_frequency(corner, band) if top else bottom_frequency(corner, band)
    toward = 1 if top else -1
    target = reach - toward * REACH_MARGIN_HZ if inside else reach + toward * REACH_MARGIN_HZ
    return TARGET_HZ - target


def released_again(closure):
    rows = closure.after_release()
    return any(row[1]["hold"] == 0 for row in rows) and closure.state["hold"] == 1


async def end_band_reach(dut, corner):
    checks = Checks(f"end_band_reach_{corner}")
    codes = table(corner).bands
    for band in (codes[0], codes[-1]):
        for window in REACH_WINDOWS:
            for inside in (True, False):
                label = f"band {band} window {window} {'inside' if inside else 'outside'}"
                offset = end_band_offset(corner, band, inside)
                closure = Closure(dut, loop(corner, offset, RAIL_V), checks)
                await closure.start()
                await closure.reset()
                await closure.write("window", window)
                limit = CYCLES_TO_LOCK + 8 * 2 ** window

                # stop at the verdict: lock, or hold closed again after its release
                hit = await closure.run(limit, until=lambda c: is_locked(c) or released_again(c))
                status = await closure.read("status")
                model = run_from_reset(nominal(), table(corner), window_log2=window, frequency_offset_hz=offset,
                                       vctrl_limits=RAIL_V, count_phase=0.25, max_time_s=limit * 10e-9)
                checks.check(closure.state["band"] == band, f"{label}: band", f"{closure.state['band']}")
                if inside:
                    checks.check(hit is not None and status == STATUS_DONE | STATUS_LOCKED, f"{label}: locked",
                                 f"STATUS 0x{status:02x} after {closure.cycle} cycles")
                else:
                    rows = closure.after_release()
                    released = [row[0] for row in rows if row[1]["hold"] == 0]
                    pumped = len(released)
                    checks.check(status == STATUS_DONE | STATUS_FAILED, f"{label}: failed", f"STATUS 0x{status:02x}")
                    checks.check(closure.state["pump_en"] == 0 and closure.state["hold"] == 1 and
                                 closure.state["holdb"] == 0, f"{label}: pump off and hold closed again")
                    checks.check(pumped >= REACH_CYCLES, f"{label}: loop tried for the longest pull-in",
                                 f"pump on for {pumped} cycles")
                checks.check(model.band == band and model.locked == inside and model.failed != inside,
                             f"{label}: model agrees", f"model band {model.band}, locked {model.locked}, "
                             f"failed {model.failed}")
    checks.finish()


@cocotb.test()
async def end_band_reach_tt(dut):
    await end_band_reach(dut, "tt")


@cocotb.test()
async def end_band_reach_ss(dut):
    await end_band_reach(dut, "ss")


@cocotb.test()
async def end_band_reach_ff(dut):
    await end_band_reach(dut, "ff")


@cocotb.test()
async def tap_stops_mid_search(dut):
    checks = Checks("tap_stops_mid_search")
    # the first stop falls in the 64-cycle counts of the upper bits, the second in the fine count of bit 1
    for stop in (450, 700):
        label = f"tap stops at cycle {stop}"
        closure = Closure(dut, loop("tt"), checks)
        closure.tap_stops_at = stop
        await closure.start()
        await closure.reset()
        done_alone = False
        for _ in range(CYCLES_TO_LOCK):
            status = await closure.read("status")
            done_alone |= status & (STATUS_DONE | STATUS_FAILED) == STATUS_DONE
            if status & STATUS_FAILED:
                break
        checks.check(status == STATUS_DONE | STATUS_FAILED, f"{label}: failed", f"STATUS 0x{status:02x}")
        checks.check(not done_alone, f"{label}: never done without failed")
        held = all(row[1]["hold"] == 1 and row[1]["pump_en"] == 0 for row in closure.after_release())
        checks.check(held, f"{label}: hold closed and pump off")
    checks.finish()


@cocotb.test()
async def tap_stops_after_search(dut):
    checks = Checks("tap_stops_after_search")
    first = Closure(dut, loop("tt"), checks)
    await first.start()
    await first.reset()
    await first.run(CYCLES_TO_LOCK, until=lambda c: c.state["hold"] == 0)
    release = first.cycle - 1

    # the last cycles of the walk's last count, the divider restart, and the closed loop
    for before in (6, 2, -300):
        label = f"tap stops {before} cycles before release" if before > 0 else f"tap stops {-before} cycles after release"
        closure = Closure(dut, loop("tt"), checks)
        closure.tap_stops_at = release - before
        await closure.start()
        await closure.reset()
        status = 0
        for _ in range(release + 3 * 256):
            status = await closure.read("status")
            if status & STATUS_FAILED:
                break
        stopped = closure.cycle
        checks.check(status == STATUS_DONE | STATUS_FAILED, f"{label}: failed", f"STATUS 0x{status:02x}")
        await closure.run(4)
        checks.check(closure.state["pump_en"] == 0 and closure.state["hold"] == 1 and closure.state["holdb"] == 0,
                     f"{label}: pump off and hold closed", f"failed at cycle {stopped}")
    checks.finish()


@cocotb.test()
async def slip_stuck_low(dut):
    checks = Checks("slip_stuck_low")
    band = nearest_band("tt")
    closure = Closure(dut, loop("tt", MANUAL_FAST_HZ, RAIL_V), checks)
    closure.slip_stuck = 0
    await closure.start()
    await closure.reset()
    await closure.write("band", band)
    await closure.write("ctrl", CTRL_ENABLE | CTRL_MANUAL | CTRL_START)
    rose = await closure.run(CYCLES_WITHOUT_LOCK, until=is_locked)
    checks.check(closure.state["band"] == band and closure.state["pump_en"] == 1, "manual band with the pump on",
                 f"band {closure.state['band']}, pump_en {closure.state['pump_en']}")
    count = await closure.read("count_lo") | (await closure.read("count_hi")) << 8
    checks.check(rose is None, "locked stays low",
                 f"{'locked' if rose else 'still unlocked'} at cycle {closure.cycle}, last count {count}, "
                 f"vctrl {closure.last.vctrl_v:.3f} V")
    checks.check(abs(count - 512) > 1, "last count out of range", f"{count}")
    checks.finish()


async def slip_burst(closure, first, cycles):
    """Forces slip on the given cycles after first; returns whether locked fell within 8 cycles of the last."""
    closure.forced_slips = {first + cycle for cycle in cycles}
    fell = await closure.run(first + max(cycles) + 8 - closure.cycle, until=lambda c: not is_locked(c))
    closure.forced_slips = set()
    return fell is not None


@cocotb.test()
async def loss_burst(dut):
    checks = Checks("loss_burst")
    closure = Closure(dut, loop("tt"), checks)
    hit = await lock_from_reset(closure)
    if checks.check(hit is not None, "locked"):
        locked_at = next(row[0] for row in closure.after_release() if row[1]["locked"] == 1)
        await closure.run(locked_at + 30 - closure.cycle)

        # three slips, 13 clean cycles and three more: never 4 in any 16
        spread = await slip_burst(closure, locked_at + 40, (0, 1, 2, 16, 17, 18))
        checks.check(not spread, "3 and 3 slips 16 cycles apart not flagged")
        await closure.run(20)

        # 3 and 3 slips on either side of where a 16-cycle block counted from lock would end
        burst = await slip_burst(closure, locked_at + 92, range(6))
        status = await closure.read("status")
        checks.check(burst and status & STATUS_LOST, "3 and 3 slips across a block edge flagged",
                     f"locked {'fell' if burst else 'stayed'}, STATUS 0x{status:02x}")
    checks.finish()


@cocotb.test()
async def count_read_whole(dut):
    checks = Checks("count_read_whole")
    closure = Closure(dut, loop("tt"), checks)
    await closure.start()
    await closure.reset()
    pairs = torn = straddled = 0
    while closure.cycle < CYCLES_TO_LOCK and not is_locked(closure):
        low = await closure.read("count_lo")
        count = closure.read_last_count
        high = await closure.read("count_hi")
        pairs += 1
        straddled += closure.read_last_count != count
        if low | high << 8 != count:
            torn += 1
            checks.check(False, "pair read whole", f"{low | high << 8} read while the count was {count}")
    checks.check(pairs > 100 and straddled > 0, "pairs read across a count change",
                 f"{straddled} of {pairs} pairs")
    checks.check(torn == 0, "no torn pair", f"{torn} of {pairs}")
    checks.finish()


@cocotb.test()
async def lock_cycle_against_model(dut):
    checks = Checks("lock_cycle_against_model")
    for window in LOCK_COMPARED_WINDOWS:
        closure = Closure(dut, loop("tt"), checks)
        await closure.start()
        await closure.reset()
        await closure.write("window", window)
        hit = await closure.run(CYCLES_TO_LOCK + 4 * 2 ** window, until=is_locked)
        if not checks.check(hit is not None, f"window {window}: locked"):
            continue
        rows = closure.after_release()
        released = next(row[0] for row in rows if row[1]["hold"] == 0)
        locked = next(row[0] for row in rows if row[1]["locked"] == 1)

        model = run_from_reset(nominal(), table("tt"), window_log2=window, count_phase=0.25)
        model_released = int(np.argmax(model.trace.pump_en))
        model_locked = round(model.lock_report_s / (PERIOD_PS * 1e-12))
        difference = (locked - released) - (model_locked - model_released)
        checks.figure(f"lock_cycle_difference_w{window}", difference)
        checks.check(model.band == closure.state["band"], f"window {window}: same band",
                     f"RTL {closure.state['band']}, model {model.band}")
        checks.check(abs(difference) <= LOCK_CYCLE_TOLERANCE, f"window {window}: lock cycle after release",
                     f"RTL {locked - released}, model {model_locked - model_released}")
    checks.finish()
