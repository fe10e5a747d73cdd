import dataclasses
import itertools

from . import transfer
from .parameters import nominal

# lock-point gains of the vco bench (tt, ss, ff) and the ends of the gain window
GAINS_HZ_PER_V = (56e6, 64.7e6, 78.9e6, 89.0e6, 90e6)
PUMP_SPREAD = 0.05
MIM_SPREAD = 0.115


def corners(parameters, gains=GAINS_HZ_PER_V, pump_spread=PUMP_SPREAD, mim_spread=MIM_SPREAD):
    """Every combination of gain, Icp R2 product and MIM capacitance, with R2 itself at its nominal value."""
    for gain, pump, mim in itertools.product(gains, (1 - pump_spread, 1, 1 + pump_spread),
                                             (1 - mim_spread, 1, 1 + mim_spread)):
        yield dataclasses.replace(parameters, c1_f=parameters.c1_f * mim, c2_f=parameters.c2_f * mim,
                                  pump_up_a=parameters.pump_up_a * pump, pump_dn_a=parameters.pump_dn_a * pump,
                                  vco_gain_hz_per_v=gain)


def figures(parameters):
    return {
        "bandwidth_mhz": transfer.bandwidth_hz(parameters) / 1e6,
        "peaking_db": transfer.peaking_db(parameters),
        "phase_margin_deg": transfer.phase_margin_deg(parameters),
        "slow_tail_us": transfer.slow_time_constant_s(parameters) * 1e6,
    }


def spread(parameters, **options):
    rows = [figures(corner) for corner in corners(parameters, **options)]
    return {name: (min(row[name] for row in rows), max(row[name] for row in rows)) for name in rows[0]}


def main():
    print("# model estimates over the gain, Icp R2 and MIM spread")
    for name, (low, high) in spread(nominal()).items():
        print(f"{name}_min = {low:.3f}")
        print(f"{name}_max = {high:.3f}")


if __name__ == "__main__":
    main()
