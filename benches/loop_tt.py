import loop
from simulate import Corner, SimulationError, cpu_seconds, run_bench

LEAD = 300e-12

# band code from the vco bench and the pump trims as they settle at vctrl = 0.9 V
PRESET = {
    "tt": {"band": 13, "nodes": {"xpll.xpump.trim_n": 0.719, "xpll.xpump.comp_n": 0.719,
                                 "xpll.xpump.trim_p": 1.277, "xpll.xpump.comp_p": 1.277}},
}


def main():
    corner = Corner.from_environment()
    if corner.name not in PRESET:
        raise SimulationError(f"no preset band at {corner.name}")
    band = PRESET[corner.name]["band"]

    probes = loop.Probes(corner)
    gain, vctrl = probes.tuning(band)
    if not 0.4 <= vctrl <= 1.4:
        raise SimulationError(f"band {band} reaches {loop.TARGET_HZ / 1e9:g} GHz only at vctrl = {vctrl:.3f} V")
    nodes = PRESET[corner.name]["nodes"] | {"xpll.xpump.dummy": vctrl}
    ref_delay = probes.first_edge(band, vctrl, nodes) - LEAD

    filter_ = loop.measure_filter(corner)
    length, tau = loop.run_length(loop.loop_parameters(filter_, gain), LEAD - loop.EDGE_DELAY)
    stop = ref_delay + length
    trace = loop.transistor_run(corner, "loop", band, vctrl, ref_delay, stop, nodes)
    rule = loop.Settling(trace, tau)

    print(f"band = {band}")
    print(f"gain_mhz_per_v = {gain / 1e6:.4g}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"vctrl_final_v = {rule.vctrl():.4f}")
    print(f"slow_tail_us = {tau * 1e6:.3f}")
    print(f"run_us = {stop * 1e6:.3f}")
    print(f"start_error_ps = {abs(trace.start_error()) * 1e12:.1f}")
    print(f"phase_error_ps = {rule.phase_error() * 1e12:.2f}")
    print(f"mean_error_ps = {rule.final_error() * 1e12:.2f}")
    print(f"settle_drift_ps = {abs(rule.drift) * 1e12:.3f}")
    print(f"settled = {int(rule.settled)}")
    print(f"power_mw = {rule.power() * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("loop_tt", main)
