import sys

import measure
import oscillator_presets
import vco
from simulate import Corner, cpu_seconds, run_bench, run_decks

REFERENCE_HZ = 100e6
TAP_DIVIDE = 16
FINE_CYCLES = 256
COUNT_HZ = TAP_DIVIDE * REFERENCE_HZ / FINE_CYCLES
BITS = 5
OPEN_AT = 20e-9
WAIT = 16 / REFERENCE_HZ
WINDOW = 10e-9
# The open bank runs from its presets as long as a bit's run. At tt it then read within 0.003 counts of a
# 360 ns run, while the amplitude loop's slow ring after the start still left up to 0.04 counts at 60 to 100 ns.
FINAL_STOP = OPEN_AT + WAIT
FINAL_DRIFT_LIMIT = 0.02
WORKERS = 2


def stop_time():
    return OPEN_AT + WAIT


def deck(corner, ports, preset, bit=None, bias_block=False):
    """Band 2**bit from its preset with that bit opened at OPEN_AT through the logic's output resistance, or
    the open bank (code 0) from its own preset up to FINAL_STOP when bit is None. The bias block's measured
    outputs (ports) feed the oscillator, or with bias_block the block itself."""
    vdd = corner.vdd
    code, stop = (0, FINAL_STOP) if bit is None else (1 << bit, stop_time())
    lines = [f"* bank bit {bit} opened at {corner.name}", corner.prelude().rstrip(), ""]
    fixture = vco.oscillator(corner, code, f"{vco.LOCK_VCTRL:g}", preset=preset, ports=None if bias_block else ports,
                             kick=oscillator_presets.KICK)
    if bit is not None:
        fixture = [line for line in fixture if not line.startswith(f"vband{bit} ")]
        fixture += [f"vband{bit} band{bit}_drive 0 pwl(0 {vdd:g} {OPEN_AT:g} {vdd:g} {OPEN_AT + 100e-12:g} 0)",
                    f"rband{bit} band{bit}_drive band{bit} 1k"]
    lines += fixture
    step = vco.clear_step(vco.time_step(corner.name, 0), [*vco.KICK_EDGES, OPEN_AT, OPEN_AT + 100e-12, stop])
    lines += [".option method=trap", ".save v(tank_p) v(tank_n)", f".tran {step:.6g} {stop:.4g} 0 {step:.6g}",
              ".control", "set num_threads=1", "run", "wrdata tank.txt v(tank_p) v(tank_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decks(corner, ports, preset=oscillator_presets.preset, bias_block=False):
    """The open bank's run and each bit's, every one from the presets (preset(corner, band)) of the band it
    starts in: a bit's run from the band with that bit closed."""
    found = {"final": deck(corner, ports, preset(corner, 0), bias_block=bias_block)}
    return found | {f"bit{bit}": deck(corner, ports, preset(corner, 1 << bit), bit, bias_block) for bit in range(BITS)}


def end_frequency(path, stop, step, name):
    time, tank_p, tank_n = measure.read_wrdata(path, 2)
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{name}: the run ends at {time[-1]:g} s, before {stop:g} s")
    frequency = measure.frequency(time, tank_p - tank_n, 0.0, stop - WINDOW, stop)
    vco.check_step(step, frequency, name)
    return frequency


def drift_counts(path, stop):
    """Change of the frequency from the window before the last one to the last, in fine counts."""
    time, tank_p, tank_n = measure.read_wrdata(path, 2)
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the run ends at {time[-1]:g} s, before {stop:g} s")
    difference = tank_p - tank_n
    last = measure.frequency(time, difference, 0.0, stop - WINDOW, stop)
    before = measure.frequency(time, difference, 0.0, stop - 2 * WINDOW, stop - WINDOW)
    return (last - before) / COUNT_HZ


def settle_counts(opened, final):
    """Distance of each opened band's frequency from the open bank's final frequency, in fine counts."""
    if not final > 0:
        raise ValueError(f"no final frequency ({final:g} Hz)")
    return {bit: (frequency - final) / COUNT_HZ for bit, frequency in opened.items()}


def worst_bit(counts):
    if not counts:
        raise ValueError("no bit was opened")
    return max(counts, key=lambda bit: abs(counts[bit]))


def main(bias_block=False):
    corner = Corner.from_environment()
    ports = vco.bias_ports(corner)
    runs = run_decks(decks(corner, ports, bias_block=bias_block), corner.folder, WORKERS, outputs=("tank.txt",))
    step = vco.time_step(corner.name, 0)
    final = end_frequency(runs["final"] / "tank.txt", FINAL_STOP, step, "final")
    drift = drift_counts(runs["final"] / "tank.txt", FINAL_STOP)
    opened = {bit: end_frequency(runs[f"bit{bit}"] / "tank.txt", stop_time(), step, f"bit{bit}") for bit in range(BITS)}
    counts = settle_counts(opened, final)
    for bit in range(BITS):
        print(f"open_error_bit{bit}_counts = {counts[bit]:.4f}")
    print(f"final_ghz = {final / 1e9:.5f}")
    print(f"final_drift_counts = {drift:.4f}")
    if not abs(drift) <= FINAL_DRIFT_LIMIT:
        raise ValueError(f"final: the open bank's frequency moved {drift:.4f} counts over its last two windows, "
                         f"not settled within {FINAL_DRIFT_LIMIT:g}")
    worst = worst_bit(counts)
    print(f"settle_counts = {abs(counts[worst]):.4f}")
    print(f"settle_worst_bit = {worst}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    if sys.argv[1:] in ([], ["--bias-block"]):
        run_bench("bank_open", lambda: main(bias_block=bool(sys.argv[1:])))
    else:
        sys.exit("usage: bank_open.py [--bias-block]")
