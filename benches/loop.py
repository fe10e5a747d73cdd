import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks
import blocks_measure
import measure
import supplies
import vco
from simulate import Corner, ROOT, Session, SimulationError, cpu_seconds, run_bench, run_deck, run_decks

sys.path.insert(0, str(ROOT))
from model import parameters, transfer  # noqa: E402

REFERENCE_HZ = 100e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
PERIOD = 1 / REFERENCE_HZ
STEP = 1 / TARGET_HZ / 50
RELEASE = 2e-9
# the divider's first edge comes within one fb cycle of its reset release
EDGE_PROBE_STOP = RELEASE + 1.3 * PERIOD
LEAD = 250e-12
# the ref edge crosses mid-supply about 50 ps after its source starts
EDGE_DELAY = 50e-12
WINDOW = 20
COUNTED = 10
MARGIN_CYCLES = 10
PUMP_FIT_CYCLES = 12
POWER_CYCLES = 5

PUMP_SWITCHES = {"up": "xpump.xsw_up.msky130_fd_pr__pfet_01v8_lvt", "dn": "xpump.xsw_dn.msky130_fd_pr__nfet_01v8"}


def pll_ports(path=ROOT / "circuits" / "slake_pll.spice"):
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "slake_pll":
            return fields[2:]
    raise SimulationError(f"no .subckt slake_pll line in {path}")


def instance(ports):
    lines = ["xpll " + " ".join("0" if port == "vss" else port for port in ports) + " slake_pll"]
    if "slip" in ports:
        lines.append("xload_slip slip 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
    return lines


def deck(corner, band, vctrl, ref_delay, pump_on, stop, saved, nodes, output="run.raw", title="loop", top=None):
    """The whole loop on transistors. top is the text of the top level's subcircuit in place of its file."""
    vdd = corner.vdd
    lines = [f"* {title} {corner.name}", corner.prelude().rstrip()]
    if top is None:
        lines += [f'.include "{ROOT / "circuits" / "slake_pll.spice"}"', ""]
    else:
        lines += ["", "* top level with each block on its own supply source", top.rstrip(), ""]

    lines += ["* supplies and controls", f"vdd vdd 0 {vdd}"]
    controls = {f"band{bit}": vdd * (band >> bit & 1) for bit in range(5)}
    controls |= {"bias_en": vdd, "vco_en": vdd, "pump_en": vdd if pump_on else 0, "hold": 0, "holdb": vdd}
    for name, level in controls.items():
        lines += [f"v{name} {name}_drive 0 {level:g}", f"r{name} {name}_drive {name} 1k"]
    lines += [f"vdiv_rst div_rst_drive 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {vdd})", "rdiv_rst div_rst_drive div_rst_n 1k"]

    lines += ["", "* reference through 50 ohm with 100 ps edges",
              f"vref ref_drive 0 pulse(0 {vdd} {ref_delay:g} 100p 100p {0.5 * PERIOD - 100e-12:g} {PERIOD:g})",
              "rref ref_drive ref 50"]

    lines += ["", "* start-up kick across the tank", "ikick xpll.tank_n xpll.tank_p pulse(0 2m 0 50p 50p 200p 1)"]

    lines += ["", "* loads", "xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
              "xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7"]
    for node in ("tap", "up", "dn"):
        lines.append(f"xload_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2")

    lines += [""] + instance(pll_ports())
    initial = {"xpll.vctrl": vctrl, "xpll.xfilter.c1_top": vctrl, "up": 0, "dn": 0}
    initial |= pfd_reset(vdd)
    initial |= {f"xpll.xvco.{node}": value for node, value in vco.PRESET[corner.process].items()}
    initial |= nodes
    lines += [vco.nodeset("xpll.xvco"), ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items())]

    lines += ["", ".option method=trap", ".save " + " ".join(saved), f".tran {STEP:.4g} {stop:g} 0 {STEP:.4g}",
              ".control", "set num_threads=1", "run", "set filetype=binary", f"write {output} " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_reset(vdd):
    """Both pfd flops held cleared at the start. With up and dn alone set low, the dn flop came out of the
    operating point set and the pump sank up to 0.9 mA before the first reference edge."""
    state = {"xpll.xpfd.reset_n": vdd}
    for flop, output in (("xff_up", "q_up"), ("xff_dn", "q_dn")):
        state |= {f"xpll.xpfd.{output}": 0, f"xpll.xpfd.{flop}.q_n": vdd, f"xpll.xpfd.{flop}.slave": 0}
    return state


def first_edge(corner, band, vctrl, nodes):
    """First fb edge of the settling run's own start, from an open-loop run of the whole loop with the pump
    enabled and the reference held low. The edge moves by hundreds of picoseconds with the start state."""
    saved = ["v(fb)"]
    text = deck(corner, band, vctrl, 1.0, True, EDGE_PROBE_STOP, saved, nodes, "probe.raw", "loop edge probe")
    folder = run_decks({"probe_start": text}, corner.folder, workers=1, outputs=["probe.raw"])["probe_start"]
    return probe_edge(measure.read_raw(folder / "probe.raw"), corner.vdd, EDGE_PROBE_STOP)


def probe_edge(vectors, vdd, stop, name="probe_start"):
    edges = measure.crossings(vectors["time"], vectors["v(fb)"], vdd / 2)
    if edges.size == 0:
        raise SimulationError(f"{name}: the divider gave no edge within {stop:g} s")
    return float(edges[0])


def loop_parameters(inputs):
    """The model on the blocks bench's measurements at the corner (blocks.loop_inputs), with the oscillator's
    load on vctrl beside C2."""
    return parameters.nominal(r2_ohm=inputs["r2"], c1_f=inputs["c1"], c2_f=inputs["c2"] + inputs["vco_load"],
                              vco_gain_hz_per_v=inputs["gain"], pump_up_a=inputs["pump_up"], pump_dn_a=inputs["pump_dn"])


def run_length(model, start_error):
    """Run time from the first reference edge: three slow-tail constants, two windows, and as long as the model needs to settle."""
    tau = transfer.slow_time_constant_s(model)
    edges = np.arange(0, 20 * tau, PERIOD)
    # the model starts 15 % above the asked error, for the gap between model and circuit
    errors = 1.15 * abs(start_error) * transfer.phase_step_response(model, edges)
    last = measure.settled_at(edges, errors, 3 * tau)
    if last is None:
        raise ValueError("the model does not settle within 20 slow-tail constants")
    return max(3 * tau + 2 * WINDOW * PERIOD, edges[last]) + MARGIN_CYCLES * PERIOD, tau


OSCILLATOR_CELLS = {"coil", "vco_core", "cml_buffer", "cml_div2", "cml_to_cmos", "tspc_div8"}
BIAS_OUTPUTS = ("ibn_vco", "ibn_amp", "ibn_div1", "ibn_div2", "ibn_conv", "ibn_buf")
# At a 50 ps step the settled error froze wherever it entered a band about one step wide, so the
# up and down pulses are resolved to 10 ps.
BEHAVIOURAL_STEP = 10e-12
# The divider source has no state, so the step control cannot see its edge coming. The edge spans
# seven steps from 10 to 90 %, which a 50 ps step showed to be enough.
EDGE_RISE = 7 * BEHAVIOURAL_STEP
# The stand-in's fb runs through the divider's own output stage, measured at the corner for the delay by
# which its source leads. With a lone kit buffer fb rose in 150 ps at the PFD against the divider's 66 ps, and
# the settled error sat 19 ps from the pump bench's at ss.
STAGE_START = 1e-9
STAGE_STOP = 2.5e-9
BEHAVIOURAL_SAVED = ["v(ref)", "v(fb)", "v(vctrl)"] + [f"@m.{device}[id]" for device in PUMP_SWITCHES.values()]
# windows of 20 reference cycles by which a settling run may be carried on past its planned stop
ADDED_WINDOWS = 10
# The pump's reference is sunk through an nfet copy of a diode, 40 units of w=1 l=2 for about 20 uA,
# so that ibp_cp sees a sink's resistance and capacitance, as vco.mirror sources the oscillator's
# references.
SINK_UNITS = 40
SINK_COPY = "sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
# A copy with its drain at ibp_cp sinks some 5 % more than its diode, so the bias deck runs a trial
# copy at this reference and the stand-in's reference is scaled by what it sank.
SINK_TRIAL_A = 20e-6
# lock_detect made up more than half of each time step of the settling deck at tt (300 ns: 61 CPU-s with
# it, 27 without), while it only loads up, dn and vctrl there. The settling deck therefore holds the
# capacitance that it shows at each of those inputs, from an .ac run at this frequency at the lock point.
DETECTOR_INPUTS = ("up", "dn", "vctrl")
DETECTOR_HZ = 1e9


def loop_blocks(path=ROOT / "circuits" / "slake_pll.spice", stand_ins=False):
    """The top level's instances other than the oscillator and the dividers, with vss on ground, and without
    the bias block and lock_detect where stand_ins is true."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] not in OSCILLATOR_CELLS:
            if not (stand_ins and fields[-1] in ("bias", "lock_detect")):
                lines.append(" ".join("0" if field == "vss" else field for field in fields))
    return lines


def edge_width(rise):
    """Scale of the tanh on the divider's sine that gives a 10 to 90 % rise time."""
    return rise * np.pi * REFERENCE_HZ / np.arctanh(0.8)


def output_stage(drive):
    """fb as tspc_div8 makes it: the TSPC output's edge from a kit buffer, its wire estimate, and the kit
    clkbuf_2 that drives fb into the PFD."""
    return [f"xfb_edge {drive} 0 0 vdd vdd div8 sky130_fd_sc_hd__buf_1", "cwdiv8 div8 0 3f",
            "xfb_out div8 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2"]


def stage_deck(corner):
    """Delay of the output stage from the divider source's mid-supply crossing to fb's, with the PFD as its load."""
    vdd = corner.vdd
    lines = [f"* divider output stage {corner.name}", corner.prelude().rstrip(), "", f"vdd vdd 0 {vdd:g}",
             f"bdrive drive 0 v = {vdd / 2:g}*(1+tanh(sin(2*pi*{REFERENCE_HZ:g}*(time-{STAGE_START:g}))/{edge_width(EDGE_RISE):.4g}))",
             *output_stage("drive"), "vref ref 0 0", "xpfd vdd 0 ref fb up upb dn dnb pfd", "",
             ".option method=trap", ".control", "set num_threads=1",
             f"tran {BEHAVIOURAL_STEP:g} {STAGE_STOP:g} 0 {BEHAVIOURAL_STEP:g}",
             f"meas tran stage_fb when v(fb)={vdd / 2:g} rise=1", f"let stage_delay = stage_fb - {STAGE_START:g}",
             "print stage_delay > stage.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_delay(corner):
    folder = run_decks({"loop_stage": stage_deck(corner)}, corner.folder, workers=1, outputs=["stage.txt"])["loop_stage"]
    delay = blocks_measure.values_file(folder / "stage.txt", ["stage_delay"])["stage_delay"]
    if not 20e-12 < delay < 1e-9:
        raise SimulationError(f"the divider's output stage delays fb by {delay * 1e12:.4g} ps, out of range")
    return delay


def sink(name, drain, reference):
    diode = f"{name}_diode"
    return [f"iref_{name} vdd {diode} {reference:.6g}", f"xdiode_{name} {diode} {diode} 0 0 {SINK_COPY} m={SINK_UNITS}",
            f"xcopy_{name} {drain} {diode} 0 0 {SINK_COPY} m={SINK_UNITS}"]


def bias_sink(reference, vmid):
    """The bias block's outputs as the pump and filter see them: the pump's reference current sunk through
    a copy of a diode fed with reference, and vmid from a source."""
    return ["* bias block's outputs at their measured levels", *sink("ibp_cp", "ibp_cp", reference), f"vmid vmid 0 {vmid:.6g}"]


def detector_loads(loads):
    """lock_detect as its inputs load up, dn and vctrl: a capacitor at each ({input: farads})."""
    return ["* lock_detect's input capacitance"] + [f"cdetect_{node} {node} 0 {loads[node]:.6g}" for node in DETECTOR_INPUTS]


def loop_section(corner, stand_in=None):
    """Supplies, controls, loads and the blocks of the settling deck. stand_in is None for the bias block and
    lock_detect on transistors, or the measured ports (measure_stand_in) that stand in for them."""
    vdd = corner.vdd
    controls = {"pump_en": vdd, "hold": 0, "holdb": vdd} | ({"bias_en": vdd} if stand_in is None else {})
    lines = ["* supplies and controls", f"vdd vdd 0 {vdd}"]
    for name, value in controls.items():
        lines += [f"v{name} {name}_drive 0 {value:g}", f"r{name} {name}_drive {name} 1k"]
    if stand_in is None:
        lines += ["", "* bias currents into the diodes of the blocks left out"]
        lines += [f"xsink_{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" for node in BIAS_OUTPUTS]
    else:
        lines += ["", *bias_sink(stand_in["reference"], stand_in["vmid"]), "", *detector_loads(stand_in["detector"])]
    lines += ["", "* loads", "xload_up up 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2", "xload_dn dn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]
    if stand_in is None and "slip" in pll_ports():
        lines.append("xload_slip slip 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
    return lines + [""] + loop_blocks(stand_ins=stand_in is not None)


BIAS_PRINTED = ("i(vsense_ibp_cp)", "v(vmid)", "i(etrial)")
DETECTOR_PRINTED = tuple(f"detector_{node}_f" for node in DETECTOR_INPUTS)


def detector_copies(vctrl):
    """A copy of lock_detect for each of its inputs, that input driven with an ac source and the others
    held at the lock point's levels (up and dn low, vctrl at its lock value)."""
    lines = ["* lock_detect copies, one input of each driven for its capacitance"]
    for driven in DETECTOR_INPUTS:
        levels = {"up": 0.0, "dn": 0.0, "vctrl": vctrl}
        nets = {node: f"det_{driven}_{node}" for node in DETECTOR_INPUTS}
        for node, level in levels.items():
            lines.append(f"vdet_{driven}_{node} {nets[node]} 0 dc {level:.6g}" + (" ac 1" if node == driven else ""))
        lines += [f"xdet_{driven} vdd 0 pump_en {nets['up']} {nets['dn']} {nets['vctrl']} det_{driven}_slip lock_detect",
                  f"xdet_{driven}_slip det_{driven}_slip 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]
    return lines


def detector_measures():
    """Control lines that print each input's capacitance from the current of its ac source."""
    lines = [f"ac lin 1 {DETECTOR_HZ:g} {DETECTOR_HZ:g}"]
    for node, name in zip(DETECTOR_INPUTS, DETECTOR_PRINTED):
        lines.append(f"let {name} = -imag(i(vdet_{node}_{node})) / (2 * pi * {DETECTOR_HZ:g})")
    return lines + [f"print {' '.join(DETECTOR_PRINTED)} > detector.txt"]


def bias_deck(corner, vctrl):
    """Operating point of the settling deck's blocks with the bias block on transistors and vctrl held at
    its lock value, with the pump's reference current through a sense source, and a trial copy of the
    stand-in's sink with its drain held at ibp_cp; then lock_detect's input capacitances at that point."""
    lines = [f"* loop bias outputs {corner.name}", corner.prelude().rstrip(), ""]
    for line in loop_section(corner):
        fields = line.split()
        if fields and fields[0] == "xbias":
            line = " ".join("bias_ibp_cp" if field == "ibp_cp" else field for field in fields)
            lines += [line, "vsense_ibp_cp ibp_cp bias_ibp_cp 0"]
        else:
            lines.append(line)
    lines += ["", "* clocks low and vctrl at its lock value", "vref ref 0 0", "vfb fb 0 0", f"vctrl_hold vctrl 0 {vctrl:.6g}"]
    lines += ["", "* trial sink", *sink("trial", "trial_drain", SINK_TRIAL_A), "etrial trial_drain 0 ibp_cp 0 1"]
    lines += ["", *detector_copies(vctrl)]
    return "\n".join(lines + [".control", "set num_threads=1", "op", f"print {' '.join(BIAS_PRINTED)} > bias.txt",
                              *detector_measures(), ".endc", ".end"]) + "\n"


def bias_levels(path):
    """The current that the bias block sinks from the pump's reference, vmid, and the reference that makes
    the stand-in's copy sink that current, from the bias deck's printout."""
    found = blocks_measure.values_file(path, list(BIAS_PRINTED))
    current, vmid, trial = found["i(vsense_ibp_cp)"], found["v(vmid)"], -found["i(etrial)"]
    if not 1e-6 < current < 1e-4:
        raise SimulationError(f"the bias block sinks {current * 1e6:.3g} uA from the pump's reference, out of range")
    if not 0.5 * SINK_TRIAL_A < trial < 2 * SINK_TRIAL_A:
        raise SimulationError(f"the trial copy sinks {trial * 1e6:.3g} uA at a {SINK_TRIAL_A * 1e6:g} uA reference")
    if not 0.5 < vmid < 1.3:
        raise SimulationError(f"vmid is {vmid:.4g} V, out of range")
    return {"current": current, "vmid": vmid, "reference": current * SINK_TRIAL_A / trial}


def detector_levels(path):
    """lock_detect's input capacitance at up, dn and vctrl ({input: farads}) from the bias deck's printout."""
    found = blocks_measure.values_file(path, list(DETECTOR_PRINTED))
    loads = {node: found[name] for node, name in zip(DETECTOR_INPUTS, DETECTOR_PRINTED)}
    for node, value in loads.items():
        if not 0 < value < 1e-12:
            raise SimulationError(f"lock_detect shows {value * 1e15:.4g} fF at {node}, out of range")
    return loads


def measure_stand_in(corner, vctrl):
    """The ports of the bias block and lock_detect that stand in for them in the settling deck."""
    folder = run_decks({"loop_bias": bias_deck(corner, vctrl)}, corner.folder, workers=1,
                       outputs=["bias.txt", "detector.txt"])["loop_bias"]
    return bias_levels(folder / "bias.txt") | {"detector": detector_levels(folder / "detector.txt")}


def behavioural_deck(corner, tuning, vctrl, fb_start, ref_delay, stop, nodes, delay, step=BEHAVIOURAL_STEP,
                     stand_in=None):
    """The oscillator and dividers fitted, and every other block on transistors or, with stand_in, the
    bias block and lock_detect as their measured ports (see loop_section). tuning is (vctrl, frequency), the
    gain and the oscillator's load on vctrl, and delay that of the divider's output stage (stage_delay).

    The deck runs in a Session, which pauses and resumes its transient, so it has no run or write of its own.
    """
    (level, frequency), gain, load = tuning
    vdd = corner.vdd
    lines = [f"* loop behavioural oscillator {corner.name}", corner.prelude().rstrip(), ""]
    lines += loop_section(corner, stand_in)
    lines += ["", "* reference through 50 ohm with 100 ps edges",
              f"vref ref_drive 0 pulse(0 {vdd} {ref_delay:g} 100p 100p {0.5 * PERIOD - 100e-12:g} {PERIOD:g})",
              "rref ref_drive ref 50"]

    lines += ["", "* oscillator and dividers, fitted to the blocks bench's settled reading at this corner, with the",
              "* oscillator's load on vctrl",
              "* The excess phase is kept in reference cycles so that the node stays small and reltol keeps its meaning.",
              f"bexcess 0 excess i = {(gain / DIVIDE):.6g}*(v(vctrl)-{level:.6g}) + {(frequency / DIVIDE - REFERENCE_HZ):.6g}",
              "cexcess excess 0 1",
              f"cvco_load vctrl 0 {load:.6g}",
              f"bdivider fb_slow 0 v = {vdd / 2:g}*(1+tanh(sin(2*pi*({REFERENCE_HZ:g}*(time-{fb_start - delay:.6g})+v(excess)))/{edge_width(EDGE_RISE):.4g}))",
              *output_stage("fb_slow")]

    # With the pfd's flops left to the operating point, the dn flop came out set at ss once fb ran through
    # the divider's output stage, and dn pulled vctrl to 0.07 V before the first reference edge.
    initial = {"vctrl": vctrl, "xfilter.c1_top": vctrl, "excess": 0, "up": 0, "dn": 0, "fb": 0}
    initial |= {node.removeprefix("xpll."): value for node, value in pfd_reset(vdd).items()}
    initial |= {node.removeprefix("xpll."): value for node, value in nodes.items()}
    lines += ["", ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items())]

    lines += ["", ".option method=trap", ".save " + " ".join(BEHAVIOURAL_SAVED), f".tran {step:.4g} {stop:g} 0 {step:.4g}",
              ".control", "set num_threads=1", "set filetype=binary", ".endc", ".end"]
    return "\n".join(lines) + "\n"


COUNT_SAVED = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vdd)", "v(xpll.tank_p)", "v(xpll.tank_n)"]
TOP_LEVEL = ROOT / "circuits" / "slake_pll.spice"


def divide_ratio(time, tank, fb, level, cycles=COUNTED):
    """Rising zero crossings of the tank difference per fb cycle, from the run's first fb edge over cycles fb cycles.

    Counted between reference edges, a loop still pulling in read 31.7 to 31.9. Between fb edges the count is
    the dividers' own ratio.
    """
    if tank is None or fb is None:
        raise SimulationError("no tank difference or no fb in the run for the count")
    edges = measure.crossings(time, fb, level)
    if edges.size < cycles + 1:
        raise SimulationError(f"{edges.size} fb edges in the run, {cycles + 1} needed to count {cycles} cycles")
    rises = measure.crossings(time, tank, 0.0)
    return float(np.count_nonzero((rises >= edges[0]) & (rises < edges[cycles])) / cycles)


def count_stop(ref_delay):
    """End of the ten-cycle run, a quarter cycle past the last counted reference edge."""
    return ref_delay + (COUNTED + 0.25) * PERIOD


def count_saved(sources):
    return COUNT_SAVED + [supplies.source_vector(instance, sources, "xpll") for instance in sources]


def count_deck(corner, band, vctrl, ref_delay, nodes, path=TOP_LEVEL):
    """The ten-cycle run, on a copy of the top level that feeds each block from a supply source of its own.
    Returns the deck and {instance: source}."""
    top, sources = supplies.top_level(path)
    text = deck(corner, band, vctrl, ref_delay, True, count_stop(ref_delay), count_saved(sources), nodes, top=top)
    return text, sources


def count_trace(corner, vectors, sources=None):
    return Trace(corner, vectors["time"], vectors["v(ref)"], vectors["v(fb)"], vectors["v(xpll.vctrl)"],
                 supply=vectors["i(vdd)"], tank=vectors["v(xpll.tank_p)"] - vectors["v(xpll.tank_n)"],
                 vectors=vectors, sources=sources)


def behavioural_trace(corner, vectors):
    return Trace(corner, vectors["time"], vectors["v(ref)"], vectors["v(fb)"], vectors["v(vctrl)"],
                 pump_output(vectors, ""))


def pump_output(vectors, prefix):
    """Net pump current into vctrl from the drain currents of the two output switches.

    ngspice gives a conducting pmos a positive id flowing out of its drain, and an nmos a positive
    id flowing into it, so the source adds to vctrl and the sink takes from it.
    """
    currents = []
    for side in ("up", "dn"):
        # ngspice writes i(@m...[id]) after a finished run and the bare @m...[id] from a paused one
        name = f"@m.{prefix}{PUMP_SWITCHES[side]}[id]"
        found = [vectors[key] for key in (f"i({name})", name) if key in vectors]
        if not found:
            raise SimulationError(f"no {name} in the run")
        currents.append(found[0])
    return currents[0] - currents[1]


class Trace:
    """Phase error at every reference edge of a closed-loop run, with the waveforms it came from."""

    def __init__(self, corner, time, ref, fb, vctrl, pump=None, supply=None, tank=None, vectors=None, sources=None):
        self.corner, self.time, self.vctrl, self.pump, self.supply, self.tank = corner, time, vctrl, pump, supply, tank
        self.vectors, self.sources = vectors, sources
        self.fb = fb
        self.edges, self.errors = measure.phase_errors(time, ref, fb, corner.vdd / 2)

    def start_error(self):
        return float(self.errors[0])

    def correction_sign(self, gain):
        if self.edges.size < 5:
            raise SimulationError(f"only {self.edges.size} reference edges in the run")
        before = np.interp(self.edges[0] - PERIOD / 2, self.time, self.vctrl)
        after = np.interp(self.edges[3] + PERIOD / 2, self.time, self.vctrl)
        return measure.correction_sign(self.start_error(), before, after, gain)

    def divide_ratio(self):
        return divide_ratio(self.time, self.tank, self.fb, self.corner.vdd / 2)

    def power(self, cycles):
        """Supply power over the last whole reference cycles of the run."""
        if self.supply is None or self.edges.size < cycles + 1:
            raise SimulationError("no supply current or too few reference edges for the power")
        return measure.average_power(self.time, self.supply, self.corner.vdd, self.edges[-cycles - 1], self.edges[-1])

    def block_powers(self, cycles):
        """Each block's supply power over the same cycles as power, and their sum, checked against it."""
        if self.sources is None:
            raise SimulationError("no supply source of each block in the run")
        total = self.power(cycles)
        powers = supplies.block_powers(self.vectors, self.sources, "xpll", self.corner.vdd, self.edges[-cycles - 1],
                                       self.edges[-1])
        return powers, supplies.checked_sum(powers, total)

    def pump_current(self, settled):
        if self.pump is None:
            raise SimulationError("no pump current in the run")
        return measure.pump_current(self.time, self.pump, self.edges, self.errors, PUMP_FIT_CYCLES, settled)


class Settling:
    """The settling rule and the lock figures of a run, judged from three slow-tail constants past its first edge."""

    def __init__(self, trace, tau):
        self.trace = trace
        if trace.edges.size < 2 * WINDOW + PUMP_FIT_CYCLES:
            raise SimulationError(f"only {trace.edges.size} reference edges in the run")
        self.drift, self.settled = measure.settling(trace.edges, trace.errors, trace.edges[0] + 3 * tau)
        self.window = trace.edges[-WINDOW - 1], trace.edges[-1]

    def phase_error(self):
        return float(np.abs(self.trace.errors[-WINDOW:]).max())

    def final_error(self):
        return float(self.trace.errors[-WINDOW:].mean())

    def vctrl(self):
        return measure.average(self.trace.time, self.trace.vctrl, *self.window)

    def power(self):
        return measure.average_power(self.trace.time, self.trace.supply, self.trace.corner.vdd, *self.window)

    def pump_current(self):
        """Pump current fitted to the run's first cycles against the settled error."""
        return self.trace.pump_current(self.final_error())

    def step_error(self, model):
        """Model against the run, after the phase step at its first edge."""
        trace = self.trace
        return measure.step_error_pct(trace.edges, trace.errors, lambda time: transfer.phase_step_response(model, time),
                                      trace.start_error(), self.final_error())


def last_stop(stop, windows=ADDED_WINDOWS):
    return stop + windows * WINDOW * PERIOD


def settle(advance, stop, tau, windows=ADDED_WINDOWS):
    """Carry a settling run on, one window of reference cycles at a time, until its own rule finds it settled,
    for at most windows added windows.

    advance(stop) runs it on to stop and returns its Trace. Returns the Settling of the run and the number
    of windows added.
    """
    trace = advance(stop)
    added = 0
    while not (rule := Settling(trace, tau)).settled:
        if added == windows:
            raise SimulationError(f"the settling run is not settled at {last_stop(stop, added) * 1e6:.3f} us (drift "
                                  f"{abs(rule.drift) * 1e12:.2f} ps between its last two windows, judged from "
                                  f"{3 * tau * 1e6:.3f} us after its first edge), with all {windows} windows added")
        added += 1
        trace = advance(last_stop(stop, added))
    return rule, added


def run(corner, lead, step=BEHAVIOURAL_STEP, vctrl_offset=0.0, transistors=False):
    """Figures of the settling run and the ten-cycle run. lead > 0 starts with fb leading.

    The settling run starts vctrl_offset from the lock value and runs at a maximum time step of step. With
    transistors, it has the bias block and lock_detect on transistors in place of their measured ports.
    """
    inputs = blocks.loop_inputs(corner)
    band, gain, vctrl = inputs["band"], inputs["gain"], inputs["vctrl"]
    if not 0.4 <= vctrl <= 1.4:
        raise SimulationError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz only at vctrl = {vctrl:.3f} V")
    # the operating point settles the pump trims at the preset vctrl
    nodes = {}
    edge = first_edge(corner, band, vctrl, nodes)
    ref_delay = edge + lead

    model = loop_parameters(inputs)
    length, tau = run_length(model, abs(lead) + EDGE_DELAY)
    stop = ref_delay + length

    figures = {"band": band, "blocks_gain_mhz_per_v": f"{gain / 1e6:.4g}", "blocks_vctrl_v": f"{vctrl:.4f}",
               "blocks_pump_up_ua": f"{inputs['pump_up'] * 1e6:.1f}", "blocks_pump_dn_ua": f"{inputs['pump_dn'] * 1e6:.1f}",
               "blocks_r2_kohm": f"{inputs['r2'] / 1e3:.4g}", "blocks_c1_pf": f"{inputs['c1'] * 1e12:.4g}",
               "blocks_c2_pf": f"{inputs['c2'] * 1e12:.4g}", "blocks_vco_load_pf": f"{inputs['vco_load'] * 1e12:.4g}",
               "slow_tail_us": f"{tau * 1e6:.3f}", "run_planned_us": f"{stop * 1e6:.3f}",
               "run_longest_us": f"{last_stop(stop) * 1e6:.3f}"}

    # A whole transistor settling run of 2.14 us took 7,019 CPU-s at tt, over the 30 minutes allowed
    # a run, so the settling run has the fitted oscillator and dividers at every corner, and ten
    # reference cycles of the whole loop on transistors give the count, the sign and the power.
    stand_in = None if transistors else measure_stand_in(corner, vctrl)
    if stand_in is not None:
        figures |= {"bias_ibp_cp_ua": f"{stand_in['current'] * 1e6:.3f}",
                    "bias_sink_reference_ua": f"{stand_in['reference'] * 1e6:.3f}", "bias_vmid_v": f"{stand_in['vmid']:.4f}"}
        figures |= {f"detector_{node}_ff": f"{value * 1e15:.2f}" for node, value in stand_in["detector"].items()}
    delay = stage_delay(corner)
    figures["output_stage_ps"] = f"{delay * 1e12:.1f}"
    oscillator = ((vctrl, TARGET_HZ), gain, inputs["vco_load"])
    settling_deck = behavioural_deck(corner, oscillator, vctrl + vctrl_offset, edge, ref_delay,
                                     last_stop(stop), nodes, delay, step, stand_in)
    with ThreadPoolExecutor(max_workers=1) as pool:
        count_text, sources = count_deck(corner, band, vctrl, ref_delay, nodes)
        counting = pool.submit(run_deck, "loop_count", count_text, corner.folder, ["run.raw"])
        with Session("loop_behavioural", settling_deck, corner.folder) as session:

            def advance(until):
                path = session.run_to(until, "run.raw", BEHAVIOURAL_SAVED)
                return behavioural_trace(corner, measure.read_raw(path))

            rule, added = settle(advance, stop, tau)
        count = count_trace(corner, measure.read_raw(counting.result() / "run.raw"), sources)
    settling = rule.trace
    names = {"settling": "behavioural", "bias": "transistors" if stand_in is None else "measured_ports",
             "lock_detect": "transistors" if stand_in is None else "measured_ports",
             "count": "transistors", "sign": "transistors", "power": "transistors"}

    figures |= {f"run_{key}": value for key, value in names.items()}
    figures |= {"start_error_ps": f"{abs(settling.start_error()) * 1e12:.1f}",
                "start_error_signed_ps": f"{settling.start_error() * 1e12:.1f}",
                "phase_error_ps": f"{rule.phase_error() * 1e12:.2f}",
                "mean_error_ps": f"{rule.final_error() * 1e12:.2f}",
                "settle_drift_ps": f"{abs(rule.drift) * 1e12:.3f}",
                "settled": int(rule.settled),
                "run_us": f"{settling.time[-1] * 1e6:.3f}",
                "windows_added": added,
                "step_ps": f"{step * 1e12:g}",
                "vctrl_start_v": f"{vctrl + vctrl_offset:.4f}",
                "vctrl_final_v": f"{rule.vctrl():.4f}",
                "divide_ratio": f"{count.divide_ratio():.3f}",
                "correction_sign": count.correction_sign(gain),
                "power_mw": f"{count.power(POWER_CYCLES) * 1e3:.3f}"}
    powers, total = count.block_powers(POWER_CYCLES)
    figures |= {f"power_{block}_mw": f"{power * 1e3:.3f}" for block, power in powers.items()}
    figures["power_blocks_sum_mw"] = f"{total * 1e3:.3f}"

    # A start away from the lock value adds a frequency step, which the model's phase step leaves out.
    if vctrl_offset == 0:
        pump = rule.pump_current()
        own = dataclasses.replace(model, pump_up_a=pump, pump_dn_a=pump)
        figures |= {"run_model_agreement": names["settling"], "step_error_pct": f"{rule.step_error(model):.1f}",
                    "standin_gain_mhz_per_v": f"{gain / 1e6:.4g}", "standin_pump_ua": f"{pump * 1e6:.1f}",
                    "step_error_standin_pump_pct": f"{rule.step_error(own):.1f}"}
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=BEHAVIOURAL_STEP, help="maximum time step of the settling run (s)")
    parser.add_argument("--vctrl-offset", type=float, default=0.0, help="start of the settling run from the lock value (V)")
    parser.add_argument("--transistors", action="store_true",
                        help="the settling run with the bias block and lock_detect on transistors")
    arguments = parser.parse_args()
    corner = Corner.from_environment()
    figures = run(corner, LEAD, step=arguments.step, vctrl_offset=arguments.vctrl_offset, transistors=arguments.transistors)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("loop", main)
