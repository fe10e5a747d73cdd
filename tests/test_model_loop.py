import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import transfer
from model.loop import Filter, Loop
from model.parameters import nominal
from model.tuning import TuningTable

# band 16 runs at 3.2 GHz at vmid, with the gain of the parameters
TABLE = TuningTable.linear(3.2e9 + 16 * 20e6, 20e6, 70e6)


def run(loop, cycles, band=16, hold=False, pump_en=True, div_reset=False):
    return [loop.cycle(band, hold, pump_en, div_reset) for _ in range(cycles)]


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_phase_step_follows_the_transfer_function(step):
    parameters = nominal()
    cycles = run(Loop(parameters, TABLE, phase_error_s=step), 400)
    time = np.array([cycle.time_s for cycle in cycles])
    error = np.array([cycle.phase_error_s for cycle in cycles]) / step
    expected = transfer.phase_step_response(parameters, time)
    assert np.max(np.abs(error - expected)) < 0.04
    assert error.min() == pytest.approx(expected.min(), abs=0.01)


def test_phase_step_follows_a_changed_gain():
    parameters = nominal(vco_gain_hz_per_v=35e6)
    table = TuningTable.linear(3.2e9 + 16 * 20e6, 20e6, 35e6)
    cycles = run(Loop(parameters, table, phase_error_s=20e-12), 400)
    time = np.array([cycle.time_s for cycle in cycles])
    error = np.array([cycle.phase_error_s for cycle in cycles]) / 20e-12
    assert np.max(np.abs(error - transfer.phase_step_response(parameters, time))) < 0.04
    assert np.max(np.abs(error - transfer.phase_step_response(nominal(), time))) > 0.1


def test_filter_charge_and_settled_difference():
    parameters = nominal(c1_f=36e-12, c2_f=1e-12)
    one = Filter(parameters, 0.9)
    one.advance(100e-6, 1e-6)
    many = Filter(parameters, 0.9)
    for _ in range(1000):
        many.advance(100e-6, 1e-9)
    assert one.vctrl == pytest.approx(many.vctrl, abs=1e-12)
    assert one.v1 == pytest.approx(many.v1, abs=1e-12)

    capacitance = 37e-12
    charge = 36e-12 * one.v1 + 1e-12 * one.vctrl
    assert charge == pytest.approx(37e-12 * 0.9 + 100e-6 * 1e-6, rel=1e-12, abs=0)
    assert one.vctrl - one.v1 == pytest.approx(100e-6 * 20e3 * 36 / 37, rel=1e-9, abs=0)
    assert one.excursion(100e-6, 1e-3) == pytest.approx(100e-6 * 1e-3 / capacitance, rel=1e-3, abs=0)


def test_hold_ties_vctrl_to_vmid():
    loop = Loop(nominal(c1_f=36e-12), TABLE, vctrl_v=1.2)
    cycles = run(loop, 3, hold=True)
    assert all(cycle.vctrl_v == 0.9 for cycle in cycles)
    assert loop.filter.v1 == pytest.approx(0.9 + 0.3 * math.exp(-30e-9 / (20e3 * 36e-12)), rel=1e-9, abs=0)


@pytest.mark.parametrize("start", [100e-12, -100e-12])
def test_pulse_widths_and_correction_sign(start):
    parameters = nominal()
    first = Loop(parameters, TABLE, phase_error_s=start).cycle(16, False, True, False)
    late, early = (first.up_s, first.dn_s) if start > 0 else (first.dn_s, first.up_s)
    # the pump moves the fb edge of its own cycle by some tens of femtoseconds
    assert late == pytest.approx(abs(start) + parameters.reset_pulse_s, abs=0.1e-12)
    assert early == pytest.approx(parameters.reset_pulse_s, abs=1e-15)
    assert first.phase_error_s == pytest.approx(start, abs=0.1e-12)
    # a lagging fb pumps vctrl up, which speeds the VCO up
    assert np.sign(first.vctrl_v - 0.9) == np.sign(start)
    assert not first.slip


def test_static_offset_from_pump_mismatch():
    parameters = nominal(pump_up_a=210e-6, pump_dn_a=190e-6)
    last = run(Loop(parameters, TABLE, phase_error_s=50e-12), 2000)[-1]
    # the stronger up current must be balanced by a dn pulse outlasting the reset pulse, so fb leads
    assert last.phase_error_s == pytest.approx(-0.21e-9 * 20 / 190, rel=1e-3, abs=0)


def test_slip_on_a_wide_pulse_or_outside_the_window():
    parameters = nominal()
    assert Loop(parameters, TABLE, phase_error_s=0.8e-9).cycle(16, False, True, False).slip
    assert not Loop(parameters, TABLE, phase_error_s=0.4e-9).cycle(16, False, True, False).slip
    assert Loop(parameters, TABLE, phase_error_s=-0.8e-9).cycle(16, False, True, False).slip
    assert Loop(parameters, TABLE, vctrl_v=0.3).cycle(16, False, False, False).slip
    assert Loop(parameters, TABLE, vctrl_v=1.5).cycle(16, False, False, False).slip


def test_frequency_offset_walks_fb_ahead():
    cycles = run(Loop(nominal(), TABLE, frequency_offset_hz=10e6), 5, hold=True, pump_en=False)
    walk = np.diff([cycle.phase_error_s for cycle in cycles])
    assert np.allclose(walk, 32 / 3.21e9 - 10e-9, rtol=1e-9)
    assert cycles[-1].vco_hz == pytest.approx(3.21e9, rel=1e-6, abs=0)
    assert cycles[-1].tap_hz == pytest.approx(3.21e9 / 16, rel=1e-6, abs=0)


def test_divider_release_restarts_fb_after_its_delay():
    loop = Loop(nominal(), TABLE, release_delay_s=0.4e-9, phase_error_s=3e-9)
    pattern = (False, True, True, False, False)
    cycles = [loop.cycle(16, True, False, held) for held in pattern]
    assert all(math.isnan(cycles[index].phase_error_s) for index in (1, 2, 3))
    assert cycles[4].phase_error_s == pytest.approx(0.4e-9, rel=1e-9, abs=0)


def test_vctrl_limits_pin_a_loop_that_cannot_reach():
    loop = Loop(nominal(), TABLE, frequency_offset_hz=-50e6, vctrl_limits=(0.35, 1.0))
    cycles = run(loop, 2000)
    assert max(cycle.vctrl_v for cycle in cycles) <= 1.0
    assert np.mean([cycle.slip for cycle in cycles[-500:]]) > 0.8


def test_fast_vco_gives_more_than_one_fb_edge_a_cycle():
    table = TuningTable.linear(7.0e9, 20e6, 70e6)
    cycles = run(Loop(nominal(), table), 20, band=0, hold=True, pump_en=False)
    assert cycles[-1].vco_hz == pytest.approx(7.0e9, rel=1e-6, abs=0)
    assert all(cycle.up_s < 1e-9 for cycle in cycles[1:])
    assert any(cycle.dn_s > 1e-9 for cycle in cycles[1:])


def test_unknown_band_fails():
    with pytest.raises(ValueError, match="band 40"):
        Loop(nominal(), TABLE).cycle(40, True, False, False)
