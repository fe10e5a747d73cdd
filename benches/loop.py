import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

import measure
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
# a window from 42 to 70 ns reads the tank within 0.3 MHz of one from 60 to 100 ns
PROBE_STOP = 70e-9
# a band is 18 MHz apart, so the search needs only a rough frequency
SEARCH_STOP = 30e-9
# the divider's first edge comes within one fb cycle of its reset release
EDGE_PROBE_STOP = RELEASE + 1.3 * PERIOD
PROBE_VCTRL = (0.75, 1.05)
SEARCH_BANDS = (8, 24)
VCTRL_CENTRE = 0.9
VCTRL_GOOD = (0.6, 1.2)
LEAD = 250e-12
# the ref edge crosses mid-supply about 50 ps after its source starts
EDGE_DELAY = 50e-12
WINDOW = 20
COUNTED = 10
MARGIN_CYCLES = 10
PUMP_NOMINAL_A = 200e-6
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


def deck(corner, band, vctrl, ref_delay, pump_on, stop, saved, nodes, output="run.raw", title="loop"):
    vdd = corner.vdd
    lines = [f"* {title} {corner.name}", corner.prelude().rstrip(), f'.include "{ROOT / "circuits" / "slake_pll.spice"}"', ""]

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


class Probes:
    """Open-loop runs of the whole loop."""

    def __init__(self, corner):
        self.corner = corner

    def run(self, runs, stop=PROBE_STOP, nodes=None):
        corner = self.corner
        saved = ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(fb)"]
        decks = {name: deck(corner, band, vctrl, 1.0, pump_on, stop, saved, nodes or {}, "probe.raw", "loop probe")
                 for name, (band, vctrl, pump_on) in runs.items()}
        folders = run_decks(decks, corner.folder, workers=2, outputs=["probe.raw"])
        return {name: probe_figures(measure.read_raw(folder / "probe.raw"), corner.vdd, stop, name)
                for name, folder in folders.items()}

    def tuning(self, band):
        """VCO gain and the vctrl that gives the target frequency in band."""
        runs = {f"band{band:02d}_{level:g}": (band, level, False) for level in PROBE_VCTRL}
        (low, _), (high, _) = self.run(runs).values()
        gain = (high - low) / (PROBE_VCTRL[1] - PROBE_VCTRL[0])
        if gain <= 0:
            raise SimulationError(f"frequency falls with vctrl in band {band} ({gain / 1e6:.1f} MHz/V)")
        return gain, PROBE_VCTRL[0] + (TARGET_HZ - low) / gain

    def first_edge(self, band, vctrl, nodes):
        """First fb edge of the settling run's own start, with the pump enabled and the reference held low.

        The edge moves by hundreds of picoseconds with the start state, so it is not taken from the tuning probes.
        """
        (_, edge), = self.run({"probe_start": (band, vctrl, True)}, EDGE_PROBE_STOP, nodes).values()
        return edge


def probe_figures(vectors, vdd, stop, name="probe"):
    """Tank frequency over the last 40 % of an open-loop run, and the first fb edge."""
    time = vectors["time"]
    edges = measure.crossings(time, vectors["v(fb)"], vdd / 2)
    if edges.size == 0:
        raise SimulationError(f"{name}: the divider gave no edge within {stop:g} s")
    difference = vectors["v(xpll.tank_p)"] - vectors["v(xpll.tank_n)"]
    return measure.frequency(time, difference, 0.0, 0.6 * stop, stop), float(edges[0])


def band_for_target(bands, frequencies, target=TARGET_HZ):
    """Band code whose frequency is nearest the target, interpolated in 1/f squared (linear in the bank's capacitance)."""
    (first, second), (f_first, f_second) = bands, frequencies
    if not f_first > f_second > 0 or not second > first:
        raise ValueError(f"bands {bands} do not slow down with the code ({frequencies})")
    share = (target ** -2 - f_first ** -2) / (f_second ** -2 - f_first ** -2)
    return int(np.clip(round(first + share * (second - first)), 0, 31)), (f_first - f_second) / (second - first)


def search_band(probes):
    found = probes.run({f"band{band:02d}_{VCTRL_CENTRE:g}": (band, VCTRL_CENTRE, False) for band in SEARCH_BANDS}, SEARCH_STOP)
    band, step = band_for_target(SEARCH_BANDS, [frequency for frequency, _ in found.values()])
    tried = set()
    while True:
        tried.add(band)
        gain, vctrl = probes.tuning(band)
        if VCTRL_GOOD[0] <= vctrl <= VCTRL_GOOD[1]:
            break
        shift = int(np.sign(vctrl - VCTRL_CENTRE) * max(1, round(abs(vctrl - VCTRL_CENTRE) * gain / step)))
        if band - shift in tried or not 0 <= band - shift <= 31:
            break
        band -= shift
    if not 0.4 <= vctrl <= 1.4:
        raise SimulationError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz only at vctrl = {vctrl:.3f} V")
    return band, gain, vctrl


def filter_deck(corner):
    lines = [f"* loop filter impedance {corner.name}", corner.prelude().rstrip(), "",
             "vmid vmid 0 0.9", "vhold hold 0 0", f"vholdb holdb 0 {corner.vdd:g}", "iin 0 vctrl dc 0 ac 1",
             "xfilter 0 vctrl vmid hold holdb loop_filter", "", ".ac dec 10 1k 100meg", ".control", "run"]
    for frequency in FILTER_FREQUENCIES:
        lines += [f"meas ac zr_{frequency:.0f} find vr(vctrl) at={frequency:g}",
                  f"meas ac zi_{frequency:.0f} find vi(vctrl) at={frequency:g}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


FILTER_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)


def filter_values(log, frequencies=FILTER_FREQUENCIES):
    """R2, C1 and C2 fitted to the filter impedance at each frequency, read from meas lines."""
    impedance = []
    for frequency in frequencies:
        parts = []
        for kind in ("zr", "zi"):
            found = re.search(rf"^{kind}_{frequency:.0f}\s*=\s*(\S+)", log, re.M)
            if not found:
                raise ValueError(f"no {kind}_{frequency:.0f} in the filter run")
            parts.append(float(found.group(1)))
        impedance.append(complex(*parts))
    admittance = 1 / np.array(impedance)
    omega = 2 * np.pi * np.array(frequencies)

    def residual(logs):
        r2, c1, c2 = np.exp(logs)
        model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r2 * c1)
        gap = (model - admittance) / np.abs(admittance)
        return np.concatenate((gap.real, gap.imag))

    fit = optimize.least_squares(residual, np.log([20e3, 36e-12, 1e-12]))
    if np.abs(residual(fit.x)).max() > 0.05:
        raise ValueError("the filter impedance does not fit R2 with C1 in series, shunted by C2")
    return dict(zip(("r2_ohm", "c1_f", "c2_f"), np.exp(fit.x)))


def measure_filter(corner):
    folder = run_decks({"filter": filter_deck(corner)}, corner.folder, workers=1)["filter"]
    return filter_values((folder / "run.log").read_text(errors="replace"))


def loop_parameters(filter_, gain, pump_a=PUMP_NOMINAL_A):
    return parameters.nominal(**filter_, vco_gain_hz_per_v=gain, pump_up_a=pump_a, pump_dn_a=pump_a)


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
# delay of the kit buffer that sharpens that edge for the PFD (89 to 90 ps at tt)
BUFFER_DELAY = 90e-12
BEHAVIOURAL_SAVED = ["v(ref)", "v(fb)", "v(vctrl)"] + [f"@m.{device}[id]" for device in PUMP_SWITCHES.values()]
# the plan's CPU budget of one settling bench, loop or loop_tt at one corner
CPU_BUDGET_S = 1400
# the deck's transient ends at this multiple of the planned run, which the budget reaches first
LONGEST_RUN = 3


def loop_blocks(path=ROOT / "circuits" / "slake_pll.spice"):
    """The top level's instances other than the oscillator and the dividers, with vss on ground."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] not in OSCILLATOR_CELLS:
            lines.append(" ".join("0" if field == "vss" else field for field in fields))
    return lines


def edge_width(rise):
    """Scale of the tanh on the divider's sine that gives a 10 to 90 % rise time."""
    return rise * np.pi * REFERENCE_HZ / np.arctanh(0.8)


def behavioural_deck(corner, tuning, vctrl, fb_start, ref_delay, stop, nodes, step=BEHAVIOURAL_STEP):
    """Every block but the oscillator and dividers on transistors. tuning is (vctrl, frequency) and the gain.

    The deck runs in a Session, which pauses and resumes its transient, so it has no run or write of its own.
    """
    (level, frequency), gain = tuning
    vdd = corner.vdd
    lines = [f"* loop behavioural oscillator {corner.name}", corner.prelude().rstrip(), ""]

    lines += ["* supplies and controls", f"vdd vdd 0 {vdd}"]
    for name, value in {"bias_en": vdd, "pump_en": vdd, "hold": 0, "holdb": vdd}.items():
        lines += [f"v{name} {name}_drive 0 {value:g}", f"r{name} {name}_drive {name} 1k"]
    lines += [f"vref ref_drive 0 pulse(0 {vdd} {ref_delay:g} 100p 100p {0.5 * PERIOD - 100e-12:g} {PERIOD:g})",
              "rref ref_drive ref 50"]

    lines += ["", "* bias currents into the diodes of the blocks left out"]
    lines += [f"xsink_{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1" for node in BIAS_OUTPUTS]

    lines += ["", "* oscillator and dividers, fitted to the open-loop probes at this corner",
              "* The excess phase is kept in reference cycles so that the node stays small and reltol keeps its meaning.",
              f"bexcess 0 excess i = {(gain / DIVIDE):.6g}*(v(vctrl)-{level:.6g}) + {(frequency / DIVIDE - REFERENCE_HZ):.6g}",
              "cexcess excess 0 1",
              f"bdivider fb_slow 0 v = {vdd / 2:g}*(1+tanh(sin(2*pi*({REFERENCE_HZ:g}*(time-{fb_start - BUFFER_DELAY:.6g})+v(excess)))/{edge_width(EDGE_RISE):.4g}))",
              "xdivider_out fb_slow 0 0 vdd vdd fb sky130_fd_sc_hd__buf_1"]

    lines += ["", "* loads", "xload_up up 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2", "xload_dn dn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]
    if "slip" in pll_ports():
        lines.append("xload_slip slip 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
    lines += [""] + loop_blocks()
    initial = {"vctrl": vctrl, "xfilter.c1_top": vctrl, "excess": 0, "up": 0, "dn": 0}
    initial |= {node.removeprefix("xpll."): value for node, value in nodes.items()}
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items())]

    lines += ["", ".option method=trap", ".save " + " ".join(BEHAVIOURAL_SAVED), f".tran {step:.4g} {stop:g} 0 {step:.4g}",
              ".control", "set num_threads=1", "set filetype=binary", ".endc", ".end"]
    return "\n".join(lines) + "\n"


COUNT_SAVED = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vdd)", "v(xpll.tank_p)", "v(xpll.tank_n)"]


def count_stop(ref_delay):
    """End of the ten-cycle run, a quarter cycle past the last counted reference edge."""
    return ref_delay + (COUNTED + 0.25) * PERIOD


def count_deck(corner, band, vctrl, ref_delay, nodes):
    return deck(corner, band, vctrl, ref_delay, True, count_stop(ref_delay), COUNT_SAVED, nodes)


def count_trace(corner, vectors):
    return Trace(corner, vectors["time"], vectors["v(ref)"], vectors["v(fb)"], vectors["v(xpll.vctrl)"],
                 supply=vectors["i(vdd)"], tank=vectors["v(xpll.tank_p)"] - vectors["v(xpll.tank_n)"])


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

    def __init__(self, corner, time, ref, fb, vctrl, pump=None, supply=None, tank=None):
        self.corner, self.time, self.vctrl, self.pump, self.supply, self.tank = corner, time, vctrl, pump, supply, tank
        self.edges, self.errors = measure.phase_errors(time, ref, fb, corner.vdd / 2)

    def start_error(self):
        return float(self.errors[0])

    def correction_sign(self, gain):
        if self.edges.size < 5:
            raise SimulationError(f"only {self.edges.size} reference edges in the run")
        before = np.interp(self.edges[0] - PERIOD / 2, self.time, self.vctrl)
        after = np.interp(self.edges[3] + PERIOD / 2, self.time, self.vctrl)
        return measure.correction_sign(self.start_error(), before, after, gain)

    def divide_ratio(self, first):
        return measure.divide_ratio(self.time, self.tank, self.edges, first, COUNTED)

    def power(self, cycles):
        """Supply power over the last whole reference cycles of the run."""
        if self.supply is None or self.edges.size < cycles + 1:
            raise SimulationError("no supply current or too few reference edges for the power")
        return measure.average_power(self.time, self.supply, self.corner.vdd, self.edges[-cycles - 1], self.edges[-1])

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

    def step_error(self, model):
        """Model with the measured pump current against the run, after the phase step at its first edge."""
        trace = self.trace
        pump = trace.pump_current(self.final_error())
        measured = dataclasses.replace(model, pump_up_a=pump, pump_dn_a=pump)
        error = measure.step_error_pct(trace.edges, trace.errors, lambda time: transfer.phase_step_response(measured, time),
                                       trace.start_error(), self.final_error())
        return error, pump


def settle(advance, stop, longest, tau, spent, budget=CPU_BUDGET_S):
    """Carry a settling run on, one window of reference cycles at a time, until its own rule finds it settled.

    advance(stop) runs it on to stop and returns its Trace and the CPU seconds of the run so far. spent()
    gives the bench's CPU seconds so far. Returns the Settling of the run and the number of windows added.
    """
    trace, cost = advance(stop)
    added = 0
    while not (rule := Settling(trace, tau)).settled:
        following = stop + WINDOW * PERIOD
        projected = spent() + cost / stop * (following - stop)
        if following > longest or projected > budget:
            limit = (f"past the end of its transient at {longest * 1e6:.3f} us" if following > longest
                     else f"to about {projected:.0f} CPU-s, over its budget of {budget:.0f}")
            raise SimulationError(f"the settling run is not settled at {stop * 1e6:.3f} us (drift {abs(rule.drift) * 1e12:.2f} ps "
                                  f"between its last two windows, judged from {3 * tau * 1e6:.3f} us after its first edge), and "
                                  f"running on to {following * 1e6:.3f} us would take the bench {limit}")
        stop = following
        trace, cost = advance(stop)
        added += 1
    return rule, added


def run(corner, lead, band=None, step=BEHAVIOURAL_STEP, vctrl_offset=0.0, budget=CPU_BUDGET_S):
    """Figures of the settling run and the ten-cycle run. lead > 0 starts with fb leading.

    The settling run starts vctrl_offset from the lock value and runs at a maximum time step of step.
    """
    probes = Probes(corner)
    if band is None:
        band, gain, vctrl = search_band(probes)
    else:
        gain, vctrl = probes.tuning(band)
        if not 0.4 <= vctrl <= 1.4:
            raise SimulationError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz only at vctrl = {vctrl:.3f} V")
    filter_ = measure_filter(corner)
    # the operating point settles the pump trims at the preset vctrl
    nodes = {}
    first_edge = probes.first_edge(band, vctrl, nodes)
    ref_delay = first_edge + lead

    model = loop_parameters(filter_, gain)
    length, tau = run_length(model, abs(lead) + EDGE_DELAY)
    stop = ref_delay + length

    figures = {"band": band, "gain_mhz_per_v": f"{gain / 1e6:.4g}", "vctrl_preset_v": f"{vctrl:.4f}"}
    figures |= {f"filter_{key}": f"{value:.4g}" for key, value in filter_.items()}
    figures |= {"slow_tail_us": f"{tau * 1e6:.3f}", "run_planned_us": f"{stop * 1e6:.3f}"}

    # A whole transistor settling run of 2.14 us took 7,019 CPU-s at tt, over the 30 minutes allowed
    # a run, so the settling run has the fitted oscillator and dividers at every corner, and ten
    # reference cycles of the whole loop on transistors give the count, the sign and the power.
    tuning = ((vctrl, TARGET_HZ), gain)
    longest = ref_delay + LONGEST_RUN * length
    settling_deck = behavioural_deck(corner, tuning, vctrl + vctrl_offset, first_edge, ref_delay, longest, nodes, step)
    with ThreadPoolExecutor(max_workers=1) as pool:
        counting = pool.submit(run_deck, "loop_count", count_deck(corner, band, vctrl, ref_delay, nodes), corner.folder, ["run.raw"])
        with Session("loop_behavioural", settling_deck, corner.folder) as session:

            def advance(until):
                path = session.run_to(until, "run.raw", BEHAVIOURAL_SAVED)
                # the count run's CPU time is counted only once it has ended
                counting.result()
                return behavioural_trace(corner, measure.read_raw(path)), session.cpu_seconds()

            rule, added = settle(advance, stop, longest, tau, lambda: cpu_seconds() + session.cpu_seconds(), budget)
        count = count_trace(corner, measure.read_raw(counting.result() / "run.raw"))
    settling = rule.trace
    names = {"settling": "behavioural", "count": "transistors", "sign": "transistors", "power": "transistors"}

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
                "divide_ratio": f"{count.divide_ratio(0):.3f}",
                "correction_sign": count.correction_sign(gain),
                "power_mw": f"{count.power(POWER_CYCLES) * 1e3:.3f}"}

    # A start away from the lock value adds a frequency step, which the model's phase step leaves out.
    if vctrl_offset == 0:
        step_error, pump = rule.step_error(model)
        figures |= {"run_model_agreement": names["settling"], "pump_current_ua": f"{pump * 1e6:.1f}",
                    "step_error_pct": f"{step_error:.1f}"}
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=BEHAVIOURAL_STEP, help="maximum time step of the settling run (s)")
    parser.add_argument("--vctrl-offset", type=float, default=0.0, help="start of the settling run from the lock value (V)")
    parser.add_argument("--budget", type=float, default=CPU_BUDGET_S, help="CPU seconds that the bench may spend")
    arguments = parser.parse_args()
    corner = Corner.from_environment()
    for name, value in run(corner, LEAD, step=arguments.step, vctrl_offset=arguments.vctrl_offset, budget=arguments.budget).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("loop", main)
