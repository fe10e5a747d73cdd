import math
import sys

import numpy as np

import blocks_measure as bm
import loop
import measure
import oscillator_presets
import settled_gain
import vco
from simulate import Corner, ROOT, cpu_seconds, run_bench, run_decks, run_decks_settings, run_settings

sys.path.insert(0, str(ROOT))
from model import bringup, noise, sequencer, transfer  # noqa: E402
from model.parameters import NOMINAL, LoopParameters  # noqa: E402
from model.tuning import TuningTable  # noqa: E402

REFERENCE_HZ = 100e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
BANDS = 32
BANK_BANDS = (0, 16, 31)
LEVEL_STEP = 0.25
VCTRL_WINDOW = (0.35, 1.45)
WORKERS = 2

# oscillator runs
STEP = 1 / 3.8e9 / 50
TUNING_STOP = 35e-9
TUNING_WINDOW = 10e-9
GAIN_GUESS = 70e6

# impulse sensitivity kicks
KICKS = 20
KICK_START = 35e-9
KICK_SPACING = 10
KICK_CURRENT = 1e-3
KICK_EDGE = 5e-12
KICK_FLAT = 15e-12
KICK_CHARGE = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
NOISE_POINTS = 24
HARMONICS = 3

# pump and pfd
PUMP_PERIOD = 10e-9
PUMP_FIRST = 2e-9
PUMP_LEAD = 3e-9
PUMP_HIGH = 2e-9
EDGE = 100e-12

# varactor bias and supply
VARACTOR_STEP = 0.02
GATE_CURRENT = 2e-6
SUPPLY_STEP = 0.02
GATES = ("xvco.gate_hi_p", "xvco.gate_hi_n", "xvco.gate_lo_p", "xvco.gate_lo_n")
PUSHING_HZ = {"100k": 1e5, "1m": 1e6, "10m": 1e7, "100m": 1e8}

# enable, from the sequencer's waits
BIAS_ON = 10e-9
ENABLE_STOP = 8e-6
# 5 mV at a gate is 0.2 MHz
LEVEL_TOLERANCE = 5e-3

# lock_detect
DETECT_FIRST = 2e-9
DETECT_PERIOD = 4e-9
DETECT_EDGE = 50e-12
DETECT_RESET = 0.2e-9
DETECT_WIDTHS = np.arange(0.4e-9, 1.4e-9 + 1e-15, 50e-12)

# lock band's tuning sweep, one run with vctrl stepped inside it
SWEEP_LEVELS = tuple(round(0.4 + 0.05 * index, 2) for index in range(21))
SWEEP_DWELL_CYCLES = 64
SWEEP_WINDOW_CYCLES = 24
SWEEP_EDGE = 1e-9
LOCK_RANGE_V = (0.55, 1.25)

# oscillator's load on vctrl, from steps of +d, -d, -d, +d about the lock point after the swing settles
LOAD_SETTLE = 35e-9
LOAD_STEP = 0.02
LOAD_STEPS = (1, -1, -1, 1)
LOAD_WINDOW = 20e-9
LOAD_EDGE = 1e-9
# charge is read as its mean over the whole tank cycles of this span before each ramp
LOAD_SPAN = 2e-9
# vectors of a run with vctrl stepped
STEPPED_SAVED = ("v(tank_p)", "v(tank_n)", "i(vctrl)")

# noise and the model
OFFSETS = np.logspace(3, 8, 11)
WHITE_HZ = 100e6

# largest offset of the amplifier's inputs in the set point's noise deck
BALANCE_LIMIT = 0.02

# amplitude-loop step runs from the lock band's presets, one per source and one without a step
# The runs still drift from their start when the step comes (vdet by about 5 mV over 150 ns at ss), so each
# step is read against the run without one, which drifts alike.
LOOP_SOURCES = ("tail", "set_point", "vdet")
LOOP_STEP_AT = 65e-9
LOOP_STEP_STOP = 215e-9
LOOP_STEP_EDGE = 1e-9
LOOP_STEP_WINDOW = 20e-9
TAIL_STEP_SHARE = 0.15
# about 10 mV at the replica's tap
SET_POINT_STEP = 0.4e-6
VDET_STEP = 0.01
LOOP_SAVED = ("v(tank_p)", "v(tank_n)", "v(xvco.tap)", "v(vdet)")
LOOP_FIT_MISFIT = 0.1
SUPPRESSION_HZ = {"100k": 1e5, "1m": 1e6}


def prelude(corner, title):
    return [f"* blocks {title} at {corner.name}", corner.prelude().rstrip(), ""]


def control(lines, body):
    return lines + [".control", *body, ".endc", ".end"]


# decks

def references_deck(corner):
    lines = prelude(corner, "references")
    lines += [f"vdd vdd 0 {corner.vdd:g}", f"ven en_drive 0 {corner.vdd:g}", "ren en_drive en 1k",
              "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias"]
    return "\n".join(control(lines, ["op", "print v(vmid) v(vvar) v(vdet) > values.txt"])) + "\n"


# Solver settings of the power-down deck, tried in order where the operating point overflows the varactor
# model. Source stepping from a dead supply follows the power-down state and comes first, because gmin
# stepping overflowed at ff with 1.71 V and 125 C. Source stepping overflowed at ff itself, where 1 Tohm
# from every node served.
DISABLED_SOLVERS = ("gminsteps=0", "rshunt=1e12", "")
# Solver settings of every other deck, tried in order on a run that stops on the varactor model's overflow.
# With the drawn core, dynamic gmin stepping in the supply deck at ff overflowed it, and so did source stepping
# alone; gmin in fixed steps, and 1 Tohm from every node with gmin stepping off, each ran it without.
BLOCK_SOLVERS = ("", "gminsteps=100", "rshunt=1e12 gminsteps=0")


def disabled_deck(corner, solver=DISABLED_SOLVERS[0]):
    """The top level at its operating point after reset, with every enable low."""
    vdd = corner.vdd
    lines = prelude(corner, "supply current with every enable low")
    lines += [f'.include "{ROOT / "circuits" / "slake_pll.spice"}"', f"vdd vdd 0 {vdd:g}"]
    controls = {f"band{bit}": vdd * (sequencer.RESET_BAND >> bit & 1) for bit in range(5)}
    controls |= {"bias_en": 0, "vco_en": 0, "pump_en": 0, "hold": vdd, "holdb": 0, "ref": 0, "div_rst_n": 0}
    for name, level in controls.items():
        lines += [f"v{name} {name}_drive 0 {level:g}", f"r{name} {name}_drive {name} 1k"]
    lines += loop.instance(loop.pll_ports())
    gates = [f"xpll.xvco.gate_{group}_{side}" for group in ("hi", "lo") for side in "pn"]
    gates += [f"xpll.xvco.{node}" for node in vco.GATE_BIAS_NODESET]
    lines += ["* Power-down leaves the tank at vdd and vctrl, the varactor gates and their bias at vss.",
              "* Started elsewhere, the newton steps overflow the varactor model."]
    lines += [f".option {solver}"] if solver else []
    lines += [f".nodeset v(xpll.tank_p)={vdd:g} v(xpll.tank_n)={vdd:g} v(xpll.vctrl)=0 "
              + " ".join(f"v({node})=0" for node in gates)]
    return "\n".join(control(lines, ["op", "print i(vdd) > supply.txt"])) + "\n"


def oscillator_deck(corner, title, band, vctrl, stop, saved, start=0.0, extra=(), step=STEP):
    lines = prelude(corner, title) + vco.oscillator(corner, band, f"{vctrl:.4f}") + list(extra)
    lines += [".option method=trap", ".save " + " ".join(saved), f".tran {step:.4g} {stop:.4g} {start:.4g} {step:.4g}"]
    return "\n".join(control(lines, ["run", "wrdata tank.txt " + " ".join(saved)])) + "\n"


def tuning_deck(corner, band, vctrl):
    return oscillator_deck(corner, f"band {band} at vctrl {vctrl:.3f} V", band, vctrl, TUNING_STOP,
                           ["v(tank_p)", "v(tank_n)"], start=TUNING_STOP - TUNING_WINDOW - 1e-9)


def kick_fraction(index):
    """Phases step out from zero both ways (0, 1, -1, 2, -2 ...), so that neighbours in phase are struck at
    most two kicks apart and a period error or the kicks' own shifts cannot open a gap between them."""
    step = (index + 1) // 2 if index % 2 else -(index // 2)
    return step / KICKS % 1.0


def kick_times(period):
    return np.array([KICK_START + index * KICK_SPACING * period + kick_fraction(index) * period
                     for index in range(KICKS)])


def kick_deck(corner, band, vctrl, period):
    points = [(0.0, 0.0)]
    for time in kick_times(period):
        start = time - KICK_FLAT / 2 - KICK_EDGE
        points += [(start, 0.0), (start + KICK_EDGE, KICK_CURRENT), (start + KICK_EDGE + KICK_FLAT, KICK_CURRENT),
                   (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    # the kicks push charge into tank_p and out of tank_n, a positive differential charge
    kicks = ["* charge kicks", "ikicks tank_n tank_p pwl(" + " ".join(f"{t:.6e} {i:g}" for t, i in points) + ")"]
    stop = kick_times(period)[-1] + (KICK_SPACING + 2) * period
    return oscillator_deck(corner, "impulse sensitivity", band, vctrl, stop,
                           ["v(tank_p)", "v(tank_n)", "v(xvco.amp_out)"], start=KICK_START - 5e-9, extra=kicks,
                           step=1 / TARGET_HZ / 50)


def fixture(corner, band, vctrl, coil=True):
    """The oscillator fixture without its start kick and presets, for .op, .ac and .noise."""
    dropped = ("ikick", ".ic", "* start kick") + (() if coil else ("xcoil",))
    return [line for line in vco.oscillator(corner, band, f"{vctrl:.4f} ac 1") if not line.startswith(dropped)]


def vco_noise_deck(corner, band, vctrl, points, amp_out, carrier_hz):
    lines = prelude(corner, "oscillator noise at the cycle's bias points") + fixture(corner, band, vctrl, coil=False)
    tank_p, tank_n = points[0]
    lines += ["", "* tank held at one point of the cycle, amplitude loop at its running level",
              f"vtank_p tank_p 0 {tank_p:.6f}", f"vtank_n tank_n 0 {tank_n:.6f}", f"vamp xvco.amp_out 0 {amp_out:.6f}",
              "* differential current into the tank, half of the difference of the two sides",
              "hsense_p sense half vtank_p -0.5", "hsense_n half 0 vtank_n 0.5",
              ".option gminsteps=100 srcsteps=100"]
    # a sweep leaves a density plot and an integrated one, a single frequency only the density
    body = ["set filetype=binary"]
    for index, (tank_p, tank_n) in enumerate(points):
        body += [f"alter vtank_p dc={tank_p:.6f}", f"alter vtank_n dc={tank_n:.6f}", "op",
                 f"print i(vtank_p) i(vtank_n) > op{index:02d}.txt",
                 f"noise v(sense) vctrl dec 2 {OFFSETS[0]:g} {OFFSETS[-1]:g} 1", f"setplot noise{3 * index + 1}",
                 f"write low{index:02d}.raw", f"noise v(sense) vctrl lin 1 {carrier_hz:.6g} {carrier_hz:.6g} 1",
                 f"setplot noise{3 * index + 3}", f"write high{index:02d}.raw"]
    return "\n".join(control(lines, body)) + "\n"


def loop_step_deck(corner, band, vctrl, ports, source):
    """The lock band from its presets, fed from the bias block's measured outputs, with one amplitude-loop
    source stepped at LOOP_STEP_AT: the tail reference current, the set point (a current into the replica's
    tap) or vdet. The reference run has the same breakpoints and no step."""
    preset = oscillator_presets.preset(corner, band)
    lines = prelude(corner, f"amplitude loop, {source.replace('_', ' ')} step")
    fixture_lines = vco.oscillator(corner, band, f"{vctrl:.4f}", ports=ports, kick=oscillator_presets.KICK, preset=preset)
    ramp = f"{LOOP_STEP_AT:.4g} {{low:.6g}} {LOOP_STEP_AT + LOOP_STEP_EDGE:.4g} {{high:.6g}}"
    if source == "reference":
        fixture_lines += ["* no step", f"istep 0 xvco.tap pwl(0 0 {ramp.format(low=0, high=0)})"]
    elif source == "tail":
        extra = TAIL_STEP_SHARE * ports[0]["ibn_vco"]
        fixture_lines += ["* tail reference step", f"istep vdd ibn_vco pwl(0 0 {ramp.format(low=0, high=extra)})"]
    elif source == "set_point":
        fixture_lines += ["* set point step", f"istep 0 xvco.tap pwl(0 0 {ramp.format(low=0, high=SET_POINT_STEP)})"]
    elif source == "vdet":
        level = ports[2]
        fixture_lines = [f"vdet_source vdet_source 0 pwl(0 {level:.6g} {ramp.format(low=level, high=level + VDET_STEP)})"
                         if line.startswith("vdet_source ") else line for line in fixture_lines]
    else:
        raise ValueError(f"no step for the source {source}")
    lines += fixture_lines
    step = vco.clear_step(vco.time_step(corner.name, band), [*vco.KICK_EDGES, LOOP_STEP_AT, LOOP_STEP_AT + LOOP_STEP_EDGE,
                                                                LOOP_STEP_STOP])
    saved = " ".join(LOOP_SAVED)
    lines += [".option method=trap", f".save {saved}", f".tran {step:.6g} {LOOP_STEP_STOP:.4g} 0 {step:.6g}"]
    return "\n".join(control(lines, ["run", "set filetype=binary", f"write step.raw {saved}"])) + "\n"


def held_core(corner, band, vctrl):
    """The fixture without its coil and with the tank held at vdd on both sides, for .noise at the amplitude
    loop's bias."""
    vdd = corner.vdd
    return fixture(corner, band, vctrl, coil=False) + [
        "* tank held at vdd, tail current sensed as the sum of both sides",
        f"vtank_p tank_p 0 {vdd:g}", f"vtank_n tank_n 0 {vdd:g}", "hsense_p sense half vtank_p 1",
        "hsense_n half 0 vtank_n 1"]


def tail_noise_deck(corner, band, vctrl, amp_out):
    """Noise of the tail current referred to a current into ibn_vco, with the amplifier output held, and the
    noise of vdet with its loads."""
    lines = prelude(corner, "tail reference and vdet noise") + held_core(corner, band, vctrl)
    lines += [f"vamp xvco.amp_out 0 {amp_out:.6f}", "iinput 0 ibn_vco dc 0 ac 1", ".option gminsteps=100 srcsteps=100"]
    sweep = f"dec 2 {OFFSETS[0]:g} {OFFSETS[-1]:g}"
    body = ["set filetype=binary", "op", f"noise v(sense) iinput {sweep} 1", "setplot noise1", "write tail.raw",
            f"noise v(vdet) iinput {sweep}", "setplot noise3", "write vdet.raw onoise_spectrum"]
    return "\n".join(control(lines, body)) + "\n"


def set_point_noise_deck(corner, band, vctrl, amp_out):
    """Noise at the amplifier output and its gain from the replica's tap, with the tank held still.

    The amplifier cannot balance with the tank still, since the detector then sees no swing. A loop too slow
    to act at any offset (a 1 Gohm and 0.1 mF filter) pulls both detector nodes until amp_out sits at its
    running level, so the amplifier, detector and replica run at the currents of the regulating loop. The
    filter's resistor is noiseless. With a pull of 1 mS or more the operating point at ss settled with hold and
    the replica at vdd, where the amplifier has no gain, so the pull is kept at 0.1 mS and the balance checked.
    At ff the operating point also found hold 0.34 V over the replica with no nodeset on the amplifier, so
    hold, the replica and the amplifier's inner nodes start from the band's presets.
    """
    levels = oscillator_presets.preset(corner, band)
    lines = prelude(corner, "amplitude loop noise at the set point") + held_core(corner, band, vctrl)
    start = " ".join(f"v(xvco.{node})={levels[node]:.5f}" for node in ("hold", "replica", "ota_m", "ota_s"))
    lines += [f".nodeset {start}",
              "* slow balance of the amplifier", f"vlevel level 0 {amp_out:.6f}",
              "ebalance balance_in 0 xvco.amp_out level 1", "rbalance balance_in balance 1e9 noisy=0",
              "cbalance balance 0 1e-4", "gbalance_p 0 xvco.det_p balance 0 1e-4", "gbalance_n 0 xvco.det_n balance 0 1e-4",
              "iinput 0 xvco.tap dc 0 ac 1", ".option gminsteps=100 srcsteps=100"]
    sweep = f"dec 2 {OFFSETS[0]:g} {OFFSETS[-1]:g}"
    body = ["set filetype=binary", "op", "print v(xvco.amp_out) v(xvco.hold) v(xvco.replica) > balance.txt",
            f"noise v(xvco.amp_out) iinput {sweep} 1", "setplot noise1", "write set_point.raw", f"ac {sweep}",
            "let gr = real(v(xvco.amp_out) / v(xvco.tap))", "let gi = imag(v(xvco.amp_out) / v(xvco.tap))",
            "write gain.raw gr gi"]
    return "\n".join(control(lines, body)) + "\n"


def coil_deck(corner):
    lines = prelude(corner, "coil impedance")
    lines += [f"vct ct 0 {corner.vdd:g}", "xcoil tank_p tank_n ct coil", "itest tank_n tank_p dc 0 ac 1"]
    body = ["ac lin 401 100e6 5e9", "set filetype=binary", "let zr = real(v(tank_p) - v(tank_n))",
            "let zi = imag(v(tank_p) - v(tank_n))", "write coil.raw zr zi"]
    return "\n".join(control(lines, body)) + "\n"


def enable_deck(corner, band, vctrl):
    """bias_en and then vco_en raised as the sequencer raises them, with the gate levels saved."""
    vdd = corner.vdd
    vco_on = BIAS_ON + sequencer.BIAS_WAIT / REFERENCE_HZ
    lines = prelude(corner, "bias and gate levels from enable")
    dropped = ("ven ", "xdiv ", "cdiv_", "xbuffer ", "cout_")
    lines += [line for line in vco.own_enable(fixture(corner, band, vctrl, coil=False)) if not line.startswith(dropped)]
    lines += ["* tank held at vdd, since the levels come from the amplifier alone and an oscillating tank",
              "* would cost the run some 400 cpu-s", f"vtank_p tank_p 0 {vdd:g}", f"vtank_n tank_n 0 {vdd:g}",
              f"ven en_drive 0 pwl(0 0 {BIAS_ON:g} 0 {BIAS_ON + EDGE:g} {vdd:g})", "ren en_drive en 1k",
              f"vvco vco_drive 0 pwl(0 0 {vco_on:g} 0 {vco_on + EDGE:g} {vdd:g})", "rvco vco_drive vco_en 1k",
              ".option method=trap", f".tran 1n {ENABLE_STOP:g} 0 2n"]
    return "\n".join(control(lines, ["run", "wrdata enable.txt v(xvco.var_hi) v(xvco.var_lo)"])) + "\n"


def levels_ready(path):
    """Time after bias_en by which both gate levels have settled."""
    time, upper, lower = measure.read_wrdata(path, 2)
    return max(bm.settle_time(time, level, LEVEL_TOLERANCE, BIAS_ON) for level in (upper, lower))


def varactor_deck(corner, band, vctrl):
    """Small-signal resonance of the tank as vctrl and the upper gate bias are moved, for the split of the gain."""
    lines = prelude(corner, "varactor sensitivities") + fixture(corner, band, vctrl)
    lines += ["itest tank_n tank_p dc 0 ac 1",
              "* current into the upper gates moves their bias through the gate resistors",
              "igate_p 0 xvco.gate_hi_p dc 0", "igate_n 0 xvco.gate_hi_n dc 0"]
    sweep = "ac lin 701 2.5e9 4.2e9"
    admittance = ["let yr = real(1 / (v(tank_p) - v(tank_n)))", "let yi = imag(1 / (v(tank_p) - v(tank_n)))"]
    gates = "print " + " ".join(f"v({node})" for node in GATES)
    body = ["set filetype=binary", "op", f"{gates} > base.txt", sweep, *admittance, "write base.raw yr yi",
            f"alter vctrl dc={vctrl + VARACTOR_STEP:.4f}", sweep, *admittance, "write vctrl.raw yr yi",
            f"alter vctrl dc={vctrl:.4f}", f"alter igate_p dc={GATE_CURRENT:g}", f"alter igate_n dc={GATE_CURRENT:g}",
            "op", f"{gates} > gate.txt", sweep, *admittance, "write gate.raw yr yi",
            "alter igate_p dc=0", "alter igate_n dc=0", f"alter vdd dc={corner.vdd + SUPPLY_STEP:g}", "op",
            f"{gates} > supply.txt", sweep, *admittance, "write supply.raw yr yi"]
    return "\n".join(control(lines, body)) + "\n"


def supply_deck(corner, band, vctrl, upper, lower):
    """vdd to frequency through the varactor gates and wells, and the frequency noise of the gate bias, in MHz."""
    vdd = corner.vdd
    kept = [f"{line} ac 1" if line.startswith("vdd ") else line for line in fixture(corner, band, vctrl)
            if not line.startswith("vctrl ")]
    lines = prelude(corner, "supply pushing and varactor bias noise") + kept
    lines += ["* vctrl on the filter, with its level set through a resistor too large to load it",
              "xfilter 0 vctrl vmid hold holdb loop_filter", "vhold hold 0 0", f"vholdb holdb 0 {vdd:g}",
              f"vctrl_level vctrl_level 0 {vctrl:.4f}", "rctrl_level vctrl_level vctrl 1e12",
              "* each side holds half of a group",
              f"epush_1 push_1 0 xvco.gate_hi_p vctrl {upper / 2e6:.6g}",
              f"epush_2 push_2 push_1 xvco.gate_hi_n vctrl {upper / 2e6:.6g}",
              f"epush_3 push_3 push_2 xvco.gate_lo_p vctrl {lower / 2e6:.6g}",
              f"epush push push_3 xvco.gate_lo_n vctrl {lower / 2e6:.6g}",
              f"egate_1 gate_1 0 xvco.gate_hi_p 0 {upper / 2e6:.6g}",
              f"egate_2 gate_2 gate_1 xvco.gate_hi_n 0 {upper / 2e6:.6g}",
              f"egate_3 gate_3 gate_2 xvco.gate_lo_p 0 {lower / 2e6:.6g}",
              f"egate gate gate_3 xvco.gate_lo_n 0 {lower / 2e6:.6g}"]
    body = ["set filetype=binary", "ac dec 1 1e5 1e8", "write pushing.raw push",
            f"noise v(gate) vdd dec 2 {OFFSETS[0]:g} {OFFSETS[-1]:g}", "setplot noise1", "write gate_noise.raw onoise_spectrum",
            f"noise v(vvar) vdd dec 2 {OFFSETS[0]:g} {OFFSETS[-1]:g}", "setplot noise3", "write vvar_noise.raw onoise_spectrum"]
    return "\n".join(control(lines, body)) + "\n"


def pulse_train(vdd, edges):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PUMP_HIGH
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def pump_schedule():
    """Reference and fb edges: two aligned cycles, then fb late (up) and fb early (dn)."""
    reference = PUMP_FIRST + PUMP_PERIOD * np.arange(4)
    return reference, reference + PUMP_LEAD * np.array([0, 0, 1, -1])


def pump_deck(corner, vmid):
    vdd = corner.vdd
    reference, feedback = pump_schedule()
    lines = prelude(corner, "pfd and pump")
    lines += ["* supply and blocks", f"vdd vdd 0 {vdd:g}", f"ven en_drive 0 {vdd:g}", "ren en_drive en 1k",
              "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias",
              "xpfd vdd 0 ref fb up upb dn dnb pfd", "xpump vdd 0 up upb dn dnb en ibp_cp vctrl charge_pump",
              f"vhold vctrl 0 {vmid:.4f}"]
    lines += ["", "* clocks through 50 ohm with 100 ps edges", f"vref ref_drive 0 {pulse_train(vdd, reference)}",
              "rref ref_drive ref 50", f"vfb fb_drive 0 {pulse_train(vdd, feedback)}", "rfb fb_drive fb 50"]
    saved = "v(up) v(dn) i(vhold)"
    stop = reference[-1] + PUMP_PERIOD / 2
    lines += ["", ".option method=trap", f".save {saved} v(xpump.trim_n) v(xpump.trim_p)", f".tran 10p {stop:.4g} 0 10p"]
    body = ["op", "print v(xpump.trim_n) v(xpump.trim_p) > trims.txt", "run", f"wrdata pump.txt {saved}"]
    return "\n".join(control(lines, body)) + "\n"


def pump_noise_deck(corner, vmid, trims):
    vdd = corner.vdd
    lines = prelude(corner, "pump noise with both sources on")
    lines += [f"vdd vdd 0 {vdd:g}", f"ven en_drive 0 {vdd:g}", "ren en_drive en 1k",
              "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias",
              "xpump vdd 0 up upb dn dnb en ibp_cp vctrl charge_pump",
              f"vup up 0 {vdd:g}", "vupb upb 0 0", f"vdn dn 0 {vdd:g}", "vdnb dnb 0 0",
              f"vhold vctrl 0 {vmid:.4f} ac 1",
              "* The replica loop is far slower than a pump pulse and holds the trims through it, and in",
              "* closed loop it cancels its own amplifier noise at low frequency. The trims are therefore",
              "* held at their idle levels, and the floating dummy node at vctrl.",
              f"vtrim_n xpump.trim_n 0 {trims['v(xpump.trim_n)']:.6f}",
              f"vtrim_p xpump.trim_p 0 {trims['v(xpump.trim_p)']:.6f}",
              f"vdummy xpump.dummy 0 {vmid:.4f}", "hsense sense 0 vhold 1"]
    body = ["set filetype=binary", f"noise v(sense) vhold dec 2 {OFFSETS[0]:g} {OFFSETS[-1]:g}", "setplot noise1",
            "write pump_noise.raw onoise_spectrum"]
    return "\n".join(control(lines, body)) + "\n"


def filter_deck(corner, vmid):
    vdd = corner.vdd
    lines = prelude(corner, "loop filter")
    lines += [f"vmid vmid 0 {vmid:.4f}", "vhold hold 0 0", f"vholdb holdb 0 {vdd:g}",
              "xfilter 0 vctrl vmid hold holdb loop_filter", f"vdrive vctrl 0 {vmid:.4f} ac 1",
              "* a second copy with C1 held, so that vctrl shows the noise of R2 alone",
              "xfilter_r2 0 vctrl_r2 vmid hold holdb loop_filter", f"vc1 xfilter_r2.c1_top 0 {vmid:.4f} ac 1"]
    body = ["set filetype=binary", "ac dec 5 1e3 1e8", "let yr = real(-i(vdrive))", "let yi = imag(-i(vdrive))",
            "write filter.raw yr yi", f"noise v(vctrl_r2) vc1 dec 2 {OFFSETS[0]:g} {OFFSETS[-1]:g}",
            "setplot noise1", "write r2_noise.raw onoise_spectrum"]
    return "\n".join(control(lines, body)) + "\n"


def detector_pulses(vdd, widths):
    """up pulses of the given widths every DETECT_PERIOD, each closed by a dn pulse as long as a reset."""
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, width in enumerate(widths):
        start = DETECT_FIRST + index * DETECT_PERIOD
        end = start + width
        up += [(start, 0.0), (start + DETECT_EDGE, vdd), (end, vdd), (end + DETECT_EDGE, 0.0)]
        dn += [(end - DETECT_RESET, 0.0), (end - DETECT_RESET + DETECT_EDGE, vdd), (end, vdd), (end + DETECT_EDGE, 0.0)]
    return ["pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")" for points in (up, dn)]


def detector_deck(corner, vmid):
    vdd = corner.vdd
    up, dn = detector_pulses(vdd, DETECT_WIDTHS)
    lines = prelude(corner, "lock_detect threshold")
    lines += [f"vdd vdd 0 {vdd:g}", f"vctrl vctrl 0 {vmid:.4f}", f"vup up_drive 0 {up}", "rup up_drive up 1k",
              f"vdn dn_drive 0 {dn}", "rdn dn_drive dn 1k", "xdetect vdd 0 vdd up dn vctrl slip lock_detect",
              "xload_slip slip 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]
    stop = DETECT_FIRST + len(DETECT_WIDTHS) * DETECT_PERIOD
    lines += ["", ".option method=trap", ".save v(up) v(slip)", f".tran 10p {stop:.4g} 0 20p"]
    return "\n".join(control(lines, ["run", "wrdata detect.txt v(up) v(slip)"])) + "\n"


def divider_deck(corner):
    vdd = corner.vdd
    lines = prelude(corner, "dividers")
    lines += [f"vdd vdd 0 {vdd:g}", f"ven en_drive 0 {vdd:g}", "ren en_drive en 1k",
              "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias",
              "* tank-like input through 50 ohm, 0.4 V on each side around vdd",
              f"vin_p in_p_drive 0 sin({vdd:g} 0.4 {TARGET_HZ:g} 0 0 0)", "rin_p in_p_drive tank_p 50",
              f"vin_n in_n_drive 0 sin({vdd:g} 0.4 {TARGET_HZ:g} 0 0 180)", "rin_n in_n_drive tank_n 50",
              f"vrst rst_drive 0 pwl(0 0 4n 0 4.1n {vdd:g})", "rrst rst_drive div_rst_n 1k",
              "xdiv1 vdd 0 tank_p tank_n div1_p div1_n ibn_div1 cml_div2",
              "xdiv2 vdd 0 div1_p div1_n div2_p div2_n ibn_div2 cml_div2",
              "xconvert vdd 0 en div2_p div2_n div_clk ibn_conv cml_to_cmos",
              "xtspc vdd 0 div_clk div_rst_n fb tap tspc_div8",
              "xload_fb fb 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2", "xload_tap tap 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]
    saved = "v(tank_p) v(tank_n) v(div1_p) v(div1_n) v(div2_p) v(div2_n) v(div_clk) v(fb) v(xconvert.swing)"
    lines += ["", ".option method=trap", f".save {saved}", f".tran {1 / TARGET_HZ / 50:.4g} 24n 0 {1 / TARGET_HZ / 50:.4g}"]
    return "\n".join(control(lines, ["run", f"wrdata dividers.txt {saved}"])) + "\n"


def converter_noise_deck(corner):
    vdd = corner.vdd
    lines = prelude(corner, "converter noise at its switching point")
    lines += [f"vdd vdd 0 {vdd:g}", f"ven en_drive 0 {vdd:g}", "ren en_drive en 1k",
              "xbias vdd 0 en ibn_vco ibn_amp ibn_div1 ibn_div2 ibn_conv ibn_buf ibp_cp vmid vvar vdet bias",
              f"vin_p in_p 0 {vdd - 0.25:g} ac 1", f"vin_n in_n 0 {vdd - 0.25:g}",
              "xconvert vdd 0 en in_p in_n div_clk ibn_conv cml_to_cmos", "xtspc vdd 0 div_clk vdd fb tap tspc_div8"]
    body = ["set filetype=binary", "noise v(xconvert.swing) vin_p dec 10 1e5 2e10", "setplot noise2",
            "print onoise_total > values.txt"]
    return "\n".join(control(lines, body)) + "\n"


# measurements from the runs

def tank_frequency(path, stop):
    time, tank_p, tank_n = measure.read_wrdata(path, 2)
    difference = tank_p - tank_n
    edges = measure.crossings(time, difference, 0.0)
    frequency = measure.frequency(time, difference, 0.0, stop - TUNING_WINDOW, stop)
    if stop - edges[-1] > 3 / frequency:
        raise ValueError(f"{path.parent.name}: the oscillator stopped before {stop * 1e9:.0f} ns")
    return frequency


def references(corner):
    run = run_decks({"references": references_deck(corner)}, corner.folder, 1, outputs=("values.txt",))["references"]
    return bm.values_file(run / "values.txt", ["v(vmid)", "v(vvar)", "v(vdet)"])


def pump_figures(run, vdd):
    time, up, dn, current = measure.read_wrdata(run / "pump.txt", 3)
    reference, feedback = pump_schedule()
    aligned = (reference[1] - 1e-9, reference[1] + 4e-9)
    figures = {}
    for name, values in (("up", up), ("dn", dn)):
        inside = (time > aligned[0]) & (time < aligned[1])
        widths = bm.pulse_widths(time[inside], values[inside], vdd / 2)
        if widths.size != 1:
            raise ValueError(f"{widths.size} {name} pulses in the aligned cycle")
        figures[f"reset_{name}"] = float(widths[0])
    up_window = (reference[2] + 1.0e-9, reference[2] + PUMP_LEAD - 0.5e-9)
    dn_window = (feedback[3] + 1.0e-9, feedback[3] + PUMP_LEAD - 0.5e-9)
    figures["pump_up"] = measure.average(time, current, *up_window)
    figures["pump_dn"] = -measure.average(time, current, *dn_window)
    if figures["pump_up"] <= 0 or figures["pump_dn"] <= 0:
        raise ValueError("the pump does not source on up and sink on dn")
    return figures


def divider_figures(run, vdd):
    names = ["tank_p", "tank_n", "div1_p", "div1_n", "div2_p", "div2_n", "div_clk", "fb", "swing"]
    time, *columns = measure.read_wrdata(run / "dividers.txt", len(names))
    wave = dict(zip(names, columns))
    start = 10e-9

    def delay(trigger, output):
        delays = []
        for edge in output[output > start]:
            earlier = trigger[trigger < edge]
            if earlier.size:
                delays.append(edge - earlier[-1])
        if not delays:
            raise ValueError("no divider edge to time")
        return float(np.median(delays))

    # the slave latches open as the clock difference falls, so each divider follows falling clock edges
    tank_fall = measure.crossings(time, wave["tank_p"] - wave["tank_n"], 0.0, "fall")
    div1 = wave["div1_p"] - wave["div1_n"]
    div1_edges = np.sort(np.concatenate([measure.crossings(time, div1, 0.0, edge) for edge in ("rise", "fall")]))
    div1_fall = measure.crossings(time, div1, 0.0, "fall")
    div2 = wave["div2_p"] - wave["div2_n"]
    div2_edges = np.sort(np.concatenate([measure.crossings(time, div2, 0.0, edge) for edge in ("rise", "fall")]))
    div2_rise = measure.crossings(time, div2, 0.0, "rise")
    clock_rise = measure.crossings(time, wave["div_clk"], vdd / 2, "rise")
    fb_rise = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    if fb_rise.size < 2:
        raise ValueError("fb has fewer than two rising edges")
    swing_edges = measure.crossings(time, wave["swing"], vdd / 2, "rise")
    slopes = np.interp(swing_edges, time[1:], np.diff(wave["swing"]) / np.diff(time))
    return {
        "div1": delay(tank_fall, div1_edges), "div2": delay(div1_fall, div2_edges),
        "convert": delay(div2_rise, clock_rise), "tspc": delay(clock_rise, fb_rise),
        "release": float(fb_rise[0] - 4.05e-9), "fb_period": float(np.median(np.diff(fb_rise))),
        "swing_slope": float(np.median(slopes[swing_edges > start])),
    }


def detector_threshold(run, vdd):
    """up pulse width at which slip sets, between the widest clean pulse and the narrowest slipped one."""
    time, up, slip = measure.read_wrdata(run / "detect.txt", 2)
    widths = bm.pulse_widths(time, up, vdd / 2)
    if widths.size != len(DETECT_WIDTHS):
        raise ValueError(f"{widths.size} up pulses at lock_detect, {len(DETECT_WIDTHS)} driven")
    samples = np.interp(DETECT_FIRST + (np.arange(widths.size) + 0.6) * DETECT_PERIOD, time, slip)
    if np.any((samples > 0.2 * vdd) & (samples < 0.8 * vdd)):
        raise ValueError("slip is not at a logic level where it is read")
    return bm.threshold_crossing(widths, samples > vdd / 2)


def varactor_split(run, gain):
    """Frequency sensitivity (Hz/V) to the upper and lower gate groups, and the supply's share that bypasses them.

    The small-signal resonance gives the upper group against vctrl, and the two groups together
    carry the whole gain with the opposite sign, as the wells sit on vctrl. Both are scaled to the
    running gain. The direct share is what a supply step moves beyond the gates' own shift, and
    stays a small-signal figure.
    """
    found, gates = {}, {}
    for name in ("base", "vctrl", "gate", "supply"):
        rows = measure.read_raw(run / f"{name}.raw")
        found[name] = bm.resonance(rows["frequency"].real, rows["yr"].real + 1j * rows["yi"].real)[0]
        if name != "vctrl":
            levels = bm.values_file(run / f"{name}.txt", [f"v({node})" for node in GATES])
            gates[name] = np.array([(levels[f"v({GATES[0]})"] + levels[f"v({GATES[1]})"]) / 2,
                                    (levels[f"v({GATES[2]})"] + levels[f"v({GATES[3]})"]) / 2])
    moved = gates["gate"][0] - gates["base"][0]
    small_gain = (found["vctrl"] - found["base"]) / VARACTOR_STEP
    if moved <= 0 or small_gain <= 0:
        raise ValueError("the varactor runs do not move the gate bias or the resonance the expected way")
    small_upper = (found["gate"] - found["base"]) / moved
    small_lower = -small_gain - small_upper
    shift = gates["supply"] - gates["base"]
    direct = (found["supply"] - found["base"] - small_upper * shift[0] - small_lower * shift[1]) / SUPPLY_STEP
    upper = small_upper * gain / small_gain
    return upper, -gain - upper, direct


def noise_low(run, name):
    vectors = measure.read_raw(run / name)
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


def vco_noise(corner, run, points, gamma_points, q_max, conductance):
    """L(f) of the oscillator by source group at the offsets, from .noise at each point of the cycle."""
    groups = {}
    roles = core_roles(corner.netlist.read_text())
    temperature = corner.temp + 273.15
    for index in range(len(points)):
        currents = bm.values_file(run / f"op{index:02d}.txt", ["i(vtank_p)", "i(vtank_n)"])
        tail_sign = np.sign(currents["i(vtank_p)"] - currents["i(vtank_n)"]) or 1.0
        low = bm.device_noise(measure.read_raw(run / f"low{index:02d}.raw"))
        high = bm.device_noise(measure.read_raw(run / f"high{index:02d}.raw"))
        frequency = measure.read_raw(run / f"low{index:02d}.raw")["frequency"]
        white_column = int(np.argmin(np.abs(frequency - WHITE_HZ)))
        for name, density in low.items():
            group, sign = vco_group(name, tail_sign, roles)
            excess = np.clip(density ** 2 - density[white_column] ** 2, 0, None)
            flicker = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(excess + 1e-60)))
            entry = groups.setdefault(group, {})
            device = entry.setdefault(name, {"white": [], "flicker": [], "sign": []})
            device["white"].append(float(high[name][0] ** 2))
            device["flicker"].append(flicker)
            device["sign"].append(sign)

    phase_noise = {}
    for group, devices in groups.items():
        white = np.array([device["white"] for device in devices.values()])
        flicker = np.array([device["flicker"] for device in devices.values()])
        signs = np.array([device["sign"] for device in devices.values()])
        levels = bm.oscillator_phase_noise(OFFSETS, gamma_points, white, flicker, signs, q_max)
        phase_noise[group] = levels.sum(axis=0)
    tank = 4 * bm.BOLTZMANN * temperature * conductance
    flat = np.full((1, len(points)), tank)
    phase_noise["tank"] = bm.oscillator_phase_noise(OFFSETS, gamma_points, flat, np.zeros((1, len(points), OFFSETS.size)),
                                                    np.ones_like(flat), q_max)[0]
    return phase_noise


# transistors of the tail's references in vco_core, as (drain and source off the rails, gate)
TAIL_REFERENCES = {(frozenset(ends), gate) for ends, gate in (
    (["ibn_vco"], "ibn_vco"), (["aux_gate"], "aux_gate"), (["aux_gate", "drive_s"], "amp_out"), (["drive_s"], "pbias"),
    (["pbias"], "ibn_amp"), (["pbias"], "pbias"), (["ibn_amp"], "ibn_amp"))}
RAILS = {"vss", "vdd"}


def core_instances(text):
    """The fields of every instance line inside vco_core."""
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "vco_core"]:
            inside = True
        elif inside and fields and fields[0].lower() == ".ends":
            break
        elif inside and fields and fields[0][0] in "xX":
            lines.append(fields)
    if not lines:
        raise ValueError("the netlist holds no vco_core")
    return lines


def core_roles(text):
    """{instance: (group, sign)} for the transistors of vco_core, read from their nets, so that an extracted
    core, whose devices are renumbered, groups as its schematic does. The tail's sign is None, for the caller."""
    roles = {}
    for fields in core_instances(text):
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        if "fet_01v8" not in model:
            continue
        drain, gate, source = fields[1:4]
        ends = {drain, source}
        if "tank_p" in ends and gate == "tank_n":
            roles[fields[0].lower()] = ("pair", -1.0)
        elif "tank_n" in ends and gate == "tank_p":
            roles[fields[0].lower()] = ("pair", 1.0)
        elif "tail" in ends:
            roles[fields[0].lower()] = ("tail", None)
        elif (frozenset(ends - RAILS), gate) in TAIL_REFERENCES:
            roles[fields[0].lower()] = ("tail_reference", None)
    return roles


AMPLIFIER_NETS = {"ota_s", "ota_m", "amp_out"}
DETECTOR_NETS = {"hold", "det_p", "det_n", "replica", "tap"}


def loop_roles(text):
    """{instance: group} for the amplitude loop's own devices in vco_core, read from their nets: the amplifier,
    the detector with its replica, and the set-point divider (the resistors from vdet through the tap to vss).
    A resistor takes the group of the resistor in series with it, so that a divider of several segments is
    grouped whole."""
    instances = core_instances(text)
    uses = {}
    for fields in instances:
        for net in fields[1:5]:
            uses[net] = uses.get(net, 0) + 1
    roles, resistors = {}, {}
    for fields in instances:
        name = fields[0].lower()
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        if "fet_01v8" in model:
            drain, gate, source = fields[1:4]
            ends = {drain, source}
            if (frozenset(ends - RAILS), gate) in TAIL_REFERENCES or "tail" in ends:
                continue
            if ends & AMPLIFIER_NETS:
                roles[name] = "amplifier"
            elif ends & DETECTOR_NETS:
                roles[name] = "detector"
        elif "res_high_po" in model:
            resistors[name] = set(fields[1:3])
    seeds = {"tap": "set_point_divider", "det_p": "detector", "det_n": "detector"}
    for name, ends in resistors.items():
        for net, group in seeds.items():
            if net in ends:
                roles[name] = group
    changed = True
    while changed:
        changed = False
        for name, ends in resistors.items():
            if name in roles:
                continue
            for other, group in list(roles.items()):
                shared = ends & resistors.get(other, set())
                # a net between two resistors and nothing else is the middle of one string
                if any(uses.get(net) == 2 for net in shared):
                    roles[name] = group
                    changed = True
                    break
    return roles


def vco_group(name, tail_sign, roles=None):
    """Source group of a device's noise and the sign with which its current enters the tank."""
    path = name.split(".", 2)[-1] if name.startswith("onoise.") else name.split(".", 1)[-1]
    parts = path.split(".")
    if roles and parts[0] == "xvco" and len(parts) > 1 and parts[1] in roles:
        group, sign = roles[parts[1]]
        return group, tail_sign if sign is None else sign
    if path.startswith("xvco.xpair_p"):
        return "pair", -1.0
    if path.startswith("xvco.xpair_n"):
        return "pair", 1.0
    if path.startswith(("xvco.xtail_main", "xvco.xtail_aux")):
        return "tail", tail_sign
    if path.startswith(("xbias.", "xvco.xbias_main", "xvco.xaux_diode", "xvco.xdrive", "xvco.xlimit",
                        "xvco.xmir_pb", "xvco.xdiode_pb", "xvco.xbias_amp")):
        return "tail_reference", tail_sign
    return "other", 1.0


def loop_step_input(source, reference, stepped, ports):
    """Size of a step: the tail reference current that was added (A), or the settled change of the tap or of
    vdet against the run without a step (V)."""
    if source == "tail":
        return TAIL_STEP_SHARE * ports[0]["ibn_vco"]
    node = {"set_point": "v(xvco.tap)", "vdet": "v(vdet)"}[source]
    window = (LOOP_STEP_STOP - LOOP_STEP_WINDOW, LOOP_STEP_STOP)
    return (measure.average(stepped["time"].real, stepped[node].real, *window)
            - measure.average(reference["time"].real, reference[node].real, *window))


def loop_transfers(runs, ports):
    """{source: (LoopTransfer, misfit, step size, swing change in per cent)} from the step runs and the run
    without a step."""
    def read(run):
        vectors = measure.read_raw(run / "step.raw")
        return vectors, vectors["time"].real, (vectors["v(tank_p)"] - vectors["v(tank_n)"]).real

    reference, reference_time, reference_difference = read(runs["reference"])
    window = (LOOP_STEP_STOP - LOOP_STEP_WINDOW, LOOP_STEP_STOP)
    reference_swing = measure.swing_pp(reference_time, reference_difference, *window)
    found = {}
    for source in LOOP_SOURCES:
        stepped, time, difference = read(runs[source])
        size = loop_step_input(source, reference, stepped, ports)
        middles, change = bm.step_change((reference_time, time), reference_difference, difference)
        transfer, misfit = bm.fit_loop_step(middles, change, LOOP_STEP_AT + LOOP_STEP_EDGE / 2, size)
        if misfit > LOOP_FIT_MISFIT:
            raise ValueError(f"the {source} step fits its transfer with a misfit of {misfit * 100:.1f} %")
        swing = (measure.swing_pp(time, difference, *window) / reference_swing - 1) * 100
        found[source] = (transfer, misfit, size, swing)
    return found


def loop_noise(tail_run, set_point_run, roles, amplitude_roles):
    """Noise densities of the amplitude loop's sources at OFFSETS: the tail references referred to a current
    into ibn_vco (A^2/Hz), vdet (V^2/Hz), and the detector, the amplifier and the set-point divider referred
    to the replica's tap (V^2/Hz)."""
    densities = {}
    tail = measure.read_raw(tail_run / "tail.raw")
    frequency = tail["frequency"].real
    if frequency.size != OFFSETS.size or not np.allclose(frequency, OFFSETS, rtol=1e-6):
        raise ValueError(f"{tail_run.name}: the noise sweep does not lie on the offsets")
    referred = bm.referred_noise(tail)
    densities["tail_reference"] = sum(density for name, density in referred.items()
                                      if vco_group(name, 1.0, roles)[0] == "tail_reference")
    densities["vdet"] = measure.read_raw(tail_run / "vdet.raw")["onoise_spectrum"].real ** 2

    levels = bm.values_file(set_point_run / "balance.txt", ["v(xvco.hold)", "v(xvco.replica)"])
    offset = levels["v(xvco.hold)"] - levels["v(xvco.replica)"]
    if not abs(offset) < BALANCE_LIMIT:
        raise ValueError(f"{set_point_run.name}: hold lies {offset * 1e3:.1f} mV from the replica, so the amplifier "
                         "did not balance")
    gain = measure.read_raw(set_point_run / "gain.raw")
    referred = bm.referred_noise(measure.read_raw(set_point_run / "set_point.raw"),
                                 gain["gr"].real + 1j * gain["gi"].real)
    for group in ("detector", "amplifier", "set_point_divider"):
        densities[group] = np.zeros_like(OFFSETS)
    for name, density in referred.items():
        path = name.split(".", 2)[-1] if name.startswith("onoise.") else name.split(".", 1)[-1]
        parts = path.split(".")
        if parts[0] == "xvco" and len(parts) > 1 and parts[1] in amplitude_roles:
            densities[amplitude_roles[parts[1]]] = densities[amplitude_roles[parts[1]]] + density
    for group, density in densities.items():
        if not np.all(density > 0):
            raise ValueError(f"no noise of the {group} at some offset")
    return densities


LOOP_SOURCE_OF = {"tail_reference": "tail", "vdet": "vdet", "detector": "set_point", "amplifier": "set_point",
                  "set_point_divider": "set_point"}


def loop_sources(densities, transfers):
    """A noise source of the model for each amplitude-loop density, through its source's fitted transfer."""
    return [noise.ShapedNode(f"vco_{group}", lambda f, density=density: bm.log_interp(f, OFFSETS, density),
                             transfers[LOOP_SOURCE_OF[group]][0].response) for group, density in densities.items()]


def open_loop_level(densities, transfers, offset):
    """The amplitude loop's sources together as open-loop L(f) of the oscillator at one offset."""
    return sum(float(np.interp(offset, OFFSETS, density)) * abs(transfers[LOOP_SOURCE_OF[group]][0].response(offset)) ** 2
               / (2 * offset ** 2) for group, density in densities.items())


def loop_figures(transfers, densities):
    """Printed figures of the amplitude loop's sources: each fitted transfer, the tail's suppression (closed loop
    over the transfer above the loop's corner) and the densities at 1 MHz."""
    figures = {}
    scales = {"tail": (1e-9, "khz_per_ua", 1e6, "ua"), "set_point": (1e-6, "mhz_per_v", 1e3, "mv"),
              "vdet": (1e-6, "mhz_per_v", 1e3, "mv")}
    for source, (transfer, misfit, size, swing) in transfers.items():
        scale, unit, size_scale, size_unit = scales[source]
        figures |= {f"loop_{source}_step_{size_unit}": size * size_scale, f"loop_{source}_dc_{unit}": transfer.dc * scale,
                    f"loop_{source}_high_{unit}": transfer.high * scale, f"loop_{source}_corner_mhz": transfer.corner_hz / 1e6,
                    f"loop_{source}_envelope_ns": transfer.envelope_s * 1e9, f"loop_{source}_misfit_pct": misfit * 100,
                    f"loop_{source}_swing_pct": swing}
    tail = transfers["tail"][0]
    for name, offset in SUPPRESSION_HZ.items():
        figures[f"tail_closed_to_open_{name}"] = abs(tail.response(offset)) / abs(tail.high)
    at = int(np.argmin(np.abs(OFFSETS - 1e6)))
    figures["tail_reference_noise_1m_pa_per_rthz"] = math.sqrt(densities["tail_reference"][at]) * 1e12
    for group in ("vdet", "detector", "amplifier", "set_point_divider"):
        figures[f"{group}_noise_1m_nv_per_rthz"] = math.sqrt(densities[group][at]) * 1e9
    return figures


def write_phase_noise(path, frequency, levels):
    names = list(levels)
    with open(path, "w") as file:
        file.write("offset_hz," + ",".join(f"{name}_dbc_per_hz" for name in names) + "\n")
        for index, offset in enumerate(frequency):
            file.write(f"{offset:.6e}," + ",".join(f"{levels[name][index]:.3f}" for name in names) + "\n")


def bank_at_vmid(bank):
    """Every band's frequency at vmid from the bank's fit to the bands measured there."""
    intercept, slope, misfit = bm.bank_fit(list(bank), list(bank.values()))
    return (intercept + slope * np.arange(BANDS)) ** -0.5


def lock_guess(bank, vmid, levels):
    """Lock band from the bank's frequencies at vmid, and the vctrl that should reach the target in it."""
    at_vmid = bank_at_vmid(bank)
    band = int(np.argmin(np.abs(at_vmid - TARGET_HZ)))
    return band, vctrl_guess(at_vmid, band, vmid, levels)


def vctrl_guess(at_vmid, band, vmid, levels):
    return float(np.clip(vmid + (TARGET_HZ - at_vmid[band]) / GAIN_GUESS, levels[0], levels[-1]))


def settled_lock(corner, folder, bank, vmid):
    """Lock band and its first guess of the lock vctrl from the bank's frequencies at vmid, then the band read
    settled around its lock point: the band, the guess, the reading, the lock vctrl and the gain there.

    The fit's band can be one off the band that the search settles on, the one that reaches the target nearest
    vmid (band 13 at tt, 0.26 V below vmid, where band 14 lies 0.03 V above it), so its neighbour towards vmid
    is read too where the fit's lock point lies more than half a band step from vmid (vco.searched_band)."""
    levels = np.array([vmid - LEVEL_STEP, vmid, vmid + LEVEL_STEP])
    band, _ = lock_guess(bank, vmid, levels)
    at_vmid = bank_at_vmid(bank)
    ports = vco.bias_ports(corner, folder)

    def read(code):
        name = "lock_gain" if code == band else f"lock_gain_band{code:02d}"
        return settled_gain.measure_band(corner, code, vctrl_guess(at_vmid, code, vmid, levels), ports, TARGET_HZ,
                                         folder, name, BLOCK_SOLVERS)

    chosen, reading, vctrl, gain = vco.searched_band(read, band, vmid, at_vmid[:, None])
    return chosen, vctrl_guess(at_vmid, chosen, vmid, levels), reading, vctrl, gain


def sweep_times(levels=SWEEP_LEVELS, reference_hz=TARGET_HZ):
    """Start of each level and the end of the run. The first level dwells twice as long, since it starts
    from the band's preset levels."""
    dwell = SWEEP_DWELL_CYCLES / reference_hz
    starts = np.concatenate(([0.0], dwell * (np.arange(1, len(levels)) + 1)))
    return starts, float(starts[-1] + dwell)


def stepped_deck(corner, band, title, ramps, levels, stop, edge, ports, output):
    """The vco bench's fixture in band from the band's presets, vctrl at levels[0] and ramped over edge to each
    next level from each time of ramps, the tank and the vctrl current written to output."""
    points = [(0.0, levels[0])]
    for start, before, level in zip(ramps, levels, levels[1:]):
        points += [(start, before), (start + edge, level)]
    vctrl = "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"
    lines = prelude(corner, title)
    lines += vco.oscillator(corner, band, vctrl, ports=ports, kick=oscillator_presets.KICK,
                            preset=oscillator_presets.preset(corner, band))
    breakpoints = [time for time, _ in points[1:]]
    step = vco.clear_step(vco.time_step(corner.name, band), [*vco.KICK_EDGES, *breakpoints, stop])
    saved = " ".join(STEPPED_SAVED)
    lines += [".option method=trap", f".save {saved}", f".tran {step:.6g} {stop:.6g} 0 {step:.6g}"]
    return "\n".join(control(lines, ["run", "set filetype=binary", f"write {output} {saved}"])) + "\n"


def stepped_run(path, stop, what):
    """Time, tank difference and vctrl current of a stepped deck's run, which must reach stop."""
    vectors = measure.read_raw(path)
    time = vectors["time"].real
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{what}: the run ends at {time[-1]:g} s, before {stop:g} s")
    return time, (vectors["v(tank_p)"] - vectors["v(tank_n)"]).real, vectors["i(vctrl)"].real


def sweep_deck(corner, band, ports):
    """The vco bench's fixture in band with vctrl stepped up through SWEEP_LEVELS."""
    starts, stop = sweep_times()
    return stepped_deck(corner, band, f"tuning sweep of band {band}", starts[1:], SWEEP_LEVELS, stop, SWEEP_EDGE,
                        ports, "sweep.raw")


def sweep_frequencies(time, difference, starts, stop, window):
    """Frequency and swing drift over the window that ends each level's dwell."""
    ends = np.append(np.asarray(starts, float)[1:], stop)
    edges = measure.crossings(time, difference, 0.0)
    frequencies, drifts = [], []
    for end in ends:
        frequency = measure.frequency(time, difference, 0.0, end - window, end)
        if end - edges[edges <= end][-1] > 3 / frequency:
            raise ValueError(f"tuning sweep: the oscillator stopped before {end * 1e9:.1f} ns")
        frequencies.append(frequency)
        drifts.append(settled_gain.swing_drift(time, difference, end - window, end))
    return np.array(frequencies), np.array(drifts)


def lock_band_sweep(run, band, corner):
    """Levels, frequencies and swing drifts of the lock band's sweep, read from its run, and the chord
    capacitance on vctrl of each step at the step's middle."""
    starts, stop = sweep_times()
    time, difference, current = stepped_run(run / "sweep.raw", stop, "tuning sweep")
    frequencies, drifts = sweep_frequencies(time, difference, starts, stop, SWEEP_WINDOW_CYCLES / TARGET_HZ)
    vco.check_step(vco.time_step(corner.name, band), frequencies.max(), f"tuning sweep of band {band}")
    loads = bm.staircase_capacitance(time, current, difference, np.append(starts[1:], stop), SWEEP_LEVELS, LOAD_SPAN)
    return np.array(SWEEP_LEVELS), frequencies, drifts, loads


def load_times():
    """Start of each step's ramp and the end of the run."""
    starts = LOAD_SETTLE + LOAD_WINDOW * np.arange(len(LOAD_STEPS))
    return starts, float(starts[-1] + LOAD_WINDOW)


def load_levels(vctrl):
    return vctrl + LOAD_STEP * np.concatenate(([0], np.cumsum(LOAD_STEPS)))


def load_deck(corner, band, vctrl, ports):
    """The vco bench's fixture in band, vctrl stepped about the lock point once the swing has settled."""
    starts, stop = load_times()
    return stepped_deck(corner, band, f"load on vctrl of band {band}", starts, load_levels(vctrl), stop, LOAD_EDGE,
                        ports, "load.raw")


def oscillator_load(run, vctrl):
    """The oscillator's capacitance on vctrl at the lock point, from the charge that the load deck's steps draw."""
    starts, stop = load_times()
    time, difference, current = stepped_run(run / "load.raw", stop, "load on vctrl")
    return bm.step_capacitance(time, current, difference, np.append(starts, stop), load_levels(vctrl), LOAD_SPAN)


def lock_range_figures(parameters, levels, frequencies, reading):
    """The model's bandwidth and peaking at the local gain over LOCK_RANGE_V, with the bench's own pump and
    filter, and the sweep's largest offset from the settled reading at the reading's levels."""
    _, gains = transfer.local_gains(levels, frequencies, *LOCK_RANGE_V)
    bandwidths, peakings = transfer.over_gains(parameters, gains)
    offsets = np.interp(reading.levels, levels, frequencies) - reading.frequencies
    return {"gain_lock_range_min_mhz_per_v": gains.min() / 1e6, "gain_lock_range_max_mhz_per_v": gains.max() / 1e6,
            "bandwidth_lock_range_min_mhz": bandwidths.min() / 1e6,
            "bandwidth_lock_range_max_mhz": bandwidths.max() / 1e6,
            "peaking_lock_range_max_db": peakings.max(),
            "sweep_offset_max_mhz": offsets[np.argmax(np.abs(offsets))] / 1e6}


def loop_inputs(corner, folder=None):
    """What the model's loop takes from the blocks at the corner, as this bench measures it: the lock band,
    the settled gain at its lock point, the oscillator's load on vctrl there, the pump currents and the filter."""
    folder = corner.folder if folder is None else folder
    vmid = bm.values_file(run_decks({"references": references_deck(corner)}, folder, 1, outputs=("values.txt",))
                          ["references"] / "values.txt", ["v(vmid)"])["v(vmid)"]
    decks = {f"band{band:02d}": tuning_deck(corner, band, vmid) for band in BANK_BANDS}
    decks |= {"pump": pump_deck(corner, vmid), "filter": filter_deck(corner, vmid)}
    runs, _ = run_decks_settings(decks, BLOCK_SOLVERS, folder, WORKERS)
    bank = {band: tank_frequency(runs[f"band{band:02d}"] / "tank.txt", TUNING_STOP) for band in BANK_BANDS}
    band, _, reading, vctrl, gain = settled_lock(corner, folder, bank, vmid)
    ports = vco.bias_ports(corner, folder, BLOCK_SOLVERS)
    load_run, _ = run_decks_settings({"vco_load": load_deck(corner, band, vctrl, ports)}, BLOCK_SOLVERS, folder, 1)
    pump = pump_figures(runs["pump"], corner.vdd)
    rows = measure.read_raw(runs["filter"] / "filter.raw")
    r2, c1, c2 = bm.filter_values(rows["frequency"].real, 1 / (rows["yr"].real + 1j * rows["yi"].real))
    return {"vmid": vmid, "band": band, "reading": reading, "vctrl": vctrl, "gain": gain, "pump_up": pump["pump_up"],
            "pump_dn": pump["pump_dn"], "r2": r2, "c1": c1, "c2": c2,
            "vco_load": oscillator_load(load_run["vco_load"], vctrl)}


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    vdd = corner.vdd
    level = references(corner)
    vmid = level["v(vmid)"]

    # bank at vmid and the small decks
    decks = {f"band{band:02d}": tuning_deck(corner, band, vmid) for band in BANK_BANDS}
    decks |= {"pump": pump_deck(corner, vmid),
              "filter": filter_deck(corner, vmid), "coil": coil_deck(corner), "dividers": divider_deck(corner),
              "converter_noise": converter_noise_deck(corner), "detector": detector_deck(corner, vmid)}
    retried = {}

    def run(decks):
        places, served = run_decks_settings(decks, BLOCK_SOLVERS, folder, WORKERS)
        retried.update(served)
        return places

    runs = run(decks)
    disabled, disabled_solver = run_settings("disabled", lambda solver: disabled_deck(corner, solver), DISABLED_SOLVERS,
                                             folder, ("supply.txt",))
    bank = {band: tank_frequency(runs[f"band{band:02d}"] / "tank.txt", TUNING_STOP) for band in BANK_BANDS}

    # lock band read settled around its lock point, then the decks that run there
    lock_band, vctrl_guess, reading, vctrl_lock, gain = settled_lock(corner, folder, bank, vmid)
    decks = {"varactor": varactor_deck(corner, lock_band, vctrl_guess), "enable": enable_deck(corner, lock_band, vctrl_guess)}
    decks["pump_noise"] = pump_noise_deck(corner, vmid, bm.values_file(runs["pump"] / "trims.txt",
                                                                       ["v(xpump.trim_n)", "v(xpump.trim_p)"]))
    ports = vco.bias_ports(corner, folder, BLOCK_SOLVERS)
    decks["lock_sweep"] = sweep_deck(corner, lock_band, ports)
    decks["vco_load"] = load_deck(corner, lock_band, vctrl_lock, ports)
    decks |= {f"loop_{source}": loop_step_deck(corner, lock_band, vctrl_lock, ports, source)
              for source in ("reference", *LOOP_SOURCES)}
    runs |= run(decks)
    table_vctrl, lock_frequencies, sweep_drifts, sweep_chords = lock_band_sweep(runs["lock_sweep"], lock_band, corner)
    vco_load = oscillator_load(runs["vco_load"], vctrl_lock)
    sweep_load = float(np.interp(vctrl_lock, *sweep_chords))
    intercept, slope, misfit = bm.bank_fit(list(bank), list(bank.values()))
    grid = bm.tuning_grid(intercept, slope, BANDS, lock_band, lock_frequencies)
    tuning = TuningTable.from_grid(table_vctrl, grid)
    tuning.to_csv(folder / "tuning.csv")

    # kicks timed on the band's own period at vctrl_guess
    kick_period = 1 / float(np.interp(vctrl_guess, table_vctrl, lock_frequencies))
    upper, lower, direct = varactor_split(runs["varactor"], gain)
    decks = {"kicks": kick_deck(corner, lock_band, vctrl_guess, kick_period),
             "supply": supply_deck(corner, lock_band, vctrl_guess, upper, lower)}
    runs |= run(decks)

    # impulse sensitivity
    coil = measure.read_raw(runs["coil"] / "coil.raw")
    time, tank_p, tank_n, amp_out = measure.read_wrdata(runs["kicks"] / "tank.txt", 3)
    difference = tank_p - tank_n
    kicks = kick_times(kick_period)
    phases, shifts, period = bm.kick_shifts(time, difference, kicks)
    inductance, conductance = bm.tank_loss(coil["frequency"].real, coil["zr"].real + 1j * coil["zi"].real,
                                           1 / period)
    amplitude = measure.swing_pp(time, difference, KICK_START - 4e-9, KICK_START - 1e-9) / 2
    q_max = amplitude / ((2 * math.pi / period) ** 2 * inductance)
    gamma = bm.impulse_sensitivity(shifts, period, KICK_CHARGE, q_max)
    coefficients = bm.fourier_fit(phases, gamma, HARMONICS)
    gamma_dc, gamma_rms = bm.isf_figures(coefficients)

    # noise at the cycle's bias points
    edges = measure.crossings(time, difference, 0.0)
    start = edges[edges < KICK_START - 1e-9][-1]
    point_phases = 2 * math.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    point_times = start + period * np.arange(NOISE_POINTS) / NOISE_POINTS
    points = list(zip(np.interp(point_times, time, tank_p), np.interp(point_times, time, tank_n)))
    running = measure.average(time, amp_out, KICK_START - 4e-9, KICK_START - 1e-9)
    runs |= run({"vco_noise": vco_noise_deck(corner, lock_band, vctrl_guess, points, running, 1 / period),
                 "tail_noise": tail_noise_deck(corner, lock_band, vctrl_guess, running),
                 "set_point_noise": set_point_noise_deck(corner, lock_band, vctrl_guess, running)})
    vvar_frequency, vvar_density = noise_low(runs["supply"], "vvar_noise.raw")
    rows = measure.read_raw(runs["supply"] / "pushing.raw")
    pushing = {name: abs(rows["push"][np.argmin(np.abs(rows["frequency"].real / frequency - 1))] * 1e6 + direct)
               for name, frequency in PUSHING_HZ.items()}

    # the gate node is weighted by each group's sensitivity in MHz/V, so its noise is frequency noise
    gate_frequency, gate_density = noise_low(runs["supply"], "gate_noise.raw")
    tuning_node = noise.TuningNode("varactor_bias", lambda f: bm.log_interp(f, gate_frequency, gate_density) * 1e12, 1.0)
    vco_levels = vco_noise(corner, runs["vco_noise"], points, bm.fourier_value(coefficients, point_phases), q_max,
                           conductance)

    # amplitude-loop sources with the loop closed, in place of the tail references' fold through the ISF
    fold = vco_levels.pop("tail_reference")
    netlist = corner.netlist.read_text()
    transfers = loop_transfers({name: runs[f"loop_{name}"] for name in ("reference", *LOOP_SOURCES)}, ports)
    loop_densities = loop_noise(runs["tail_noise"], runs["set_point_noise"], core_roles(netlist), loop_roles(netlist))

    # pump, filter, dividers
    pump = pump_figures(runs["pump"], vdd)
    filter_rows = measure.read_raw(runs["filter"] / "filter.raw")
    r2, c1, c2 = bm.filter_values(filter_rows["frequency"].real,
                                  1 / (filter_rows["yr"].real + 1j * filter_rows["yi"].real))
    pump_frequency, pump_density = noise_low(runs["pump_noise"], "pump_noise.raw")
    r2_frequency, r2_density = noise_low(runs["filter"], "r2_noise.raw")
    dividers = divider_figures(runs["dividers"], vdd)
    converter = bm.values_file(runs["converter_noise"] / "values.txt", ["onoise_total"])["onoise_total"]
    divider_jitter = converter / dividers["swing_slope"]
    reset_pulse = (pump["reset_up"] + pump["reset_dn"]) / 2
    threshold = detector_threshold(runs["detector"], vdd) - reset_pulse

    # start-up, from the gate levels
    # The bias block's own settling and the oscillator's start keep their nominal figures, since the enable
    # run starts with vdd up and strikes no start kick.
    ready = levels_ready(runs["enable"] / "enable.txt")
    search_start = (sequencer.BIAS_WAIT + sequencer.VCO_WAIT) / REFERENCE_HZ
    vco_start = max(ready - max(sequencer.BIAS_WAIT / REFERENCE_HZ, NOMINAL["bias_settle_s"]), NOMINAL["vco_start_s"])

    # the model, with the oscillator's varactor wells on vctrl beside C2
    parameters = LoopParameters.from_mapping({
        "reference_hz": REFERENCE_HZ, "divide": DIVIDE, "pump_up_a": pump["pump_up"], "pump_dn_a": pump["pump_dn"],
        "r2_ohm": r2, "c1_f": c1, "c2_f": c2 + vco_load, "vmid_v": vmid, "vco_gain_hz_per_v": gain,
        "reset_pulse_s": reset_pulse,
        "slip_threshold_s": threshold, "vctrl_window_v": VCTRL_WINDOW,
        "bias_settle_s": NOMINAL["bias_settle_s"], "vco_start_s": vco_start})
    parameters.to_json(folder / "parameters.json")
    result = sequencer.run_from_reset(parameters, tuning, release_delay_s=dividers["release"])
    if result.failed or not math.isfinite(result.lock_time_s):
        raise ValueError(f"the model did not lock from reset within 60 us (band {result.band}, failed {result.failed})")

    # bring-up code on the same model
    firmware = bringup.Firmware(bringup.build(folder / "bringup"))
    bringup_locks, bringup_beyond = bringup.bench_runs(firmware, parameters, tuning, dividers["release"])

    pump_cycle = bm.duty_noise(pump_frequency, pump_density, reset_pulse * REFERENCE_HZ)
    sources = [noise.Reference(), noise.Pump(lambda f: bm.log_interp(f, pump_frequency, pump_cycle)),
               noise.FilterResistor(corner.temp + 273.15), noise.Dividers(divider_jitter), tuning_node]
    sources += [noise.OpenLoopOscillator(lambda f, curve=curve: bm.log_interp(f, OFFSETS, curve), name=f"vco_{group}")
                for group, curve in vco_levels.items()]
    sources += loop_sources(loop_densities, transfers)
    budget = noise.budget(parameters, sources)
    write_phase_noise(folder / "phase_noise.csv", budget.frequency_hz,
                      {name: share.phase_noise_dbc for name, share in budget.contributions.items()}
                      | {"total": budget.total_dbc})

    figures = {
        "vmid_v": vmid, "vvar_v": level["v(vvar)"], "vdet_v": level["v(vdet)"],
        "disabled_current_ua": bm.supply_current_ua(disabled / "supply.txt"), "disabled_solver": disabled_solver,
        "decks_retried": sum(index > 0 for index in retried.values()),
        "lock_band": lock_band, "vctrl_lock_v": vctrl_lock,
        "vco_gain_mhz_per_v": gain / 1e6, "bank_misfit_pct": misfit * 100,
        "gain_chord_mhz_per_v": reading.chord_gain() / 1e6, "gain_drift_pct": reading.drifts.max() * 100,
        "gain_swing_v": reading.swings[1],
        "f_lock_band_low_ghz": reading.frequencies[0] / 1e9, "f_lock_band_mid_ghz": reading.frequencies[1] / 1e9,
        "f_lock_band_high_ghz": reading.frequencies[2] / 1e9,
        "pump_up_ua": pump["pump_up"] * 1e6, "pump_dn_ua": pump["pump_dn"] * 1e6,
        "reset_pulse_ps": reset_pulse * 1e12, "r2_kohm": r2 / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "vco_load_pf": vco_load * 1e12, "vctrl_capacitance_pf": parameters.c2_f * 1e12,
        "sweep_load_pf": sweep_load * 1e12, "vctrl_load_error_pct": 100 * (parameters.c2_f - c2 - sweep_load) / sweep_load,
        "div1_delay_ps": dividers["div1"] * 1e12, "div2_delay_ps": dividers["div2"] * 1e12,
        "convert_delay_ps": dividers["convert"] * 1e12, "tspc_delay_ps": dividers["tspc"] * 1e12,
        "divider_release_ps": dividers["release"] * 1e12, "divider_jitter_fs": divider_jitter * 1e15,
        "slip_threshold_ps": threshold * 1e12,
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "q_max_fc": q_max * 1e15,
        "gate_levels_ready_us": ready * 1e6, "search_after_levels_us": (search_start - ready) * 1e6,
        "varactor_upper_mhz_per_v": upper / 1e6, "varactor_lower_mhz_per_v": lower / 1e6,
        "vvar_noise_nv_per_rthz": math.sqrt(np.interp(1e6, vvar_frequency, vvar_density)) * 1e9,
        "supply_direct_mhz_per_v": direct / 1e6,
        **{f"pushing_{name}_mhz_per_v": value / 1e6 for name, value in pushing.items()},
        "bandwidth_mhz": transfer.bandwidth_hz(parameters) / 1e6, "peaking_db": transfer.peaking_db(parameters),
        "phase_margin_deg": transfer.phase_margin_deg(parameters),
        **lock_range_figures(parameters, table_vctrl, lock_frequencies, reading),
        "sweep_drift_max_pct": sweep_drifts.max() * 100,
        "lock_time_us": result.lock_time_s * 1e6, "lock_band_model": result.band,
        **bringup.figures(bringup_locks, bringup_beyond),
        "jitter_rms_ps": budget.jitter_s * 1e12,
        "vco_open_loop_1m_dbc_per_hz": 10 * math.log10(sum(np.interp(1e6, OFFSETS, curve) for curve in vco_levels.values())
                                                       + open_loop_level(loop_densities, transfers, 1e6)),
        "tail_reference_fold_1m_dbc_per_hz": 10 * math.log10(np.interp(1e6, OFFSETS, fold)),
        **loop_figures(transfers, loop_densities),
        "pump_noise_on_1m_pa_per_rthz": math.sqrt(np.interp(1e6, pump_frequency, pump_density)) * 1e12,
        "r2_noise_to_thermal": np.interp(1e4, r2_frequency, r2_density) / (4 * bm.BOLTZMANN * (corner.temp + 273.15) * r2),
    }
    for name, share in budget.contributions.items():
        figures[f"jitter_share_{name}_pct"] = 100 * share.jitter_s ** 2 / budget.jitter_s ** 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("blocks", main)
