import numpy as np
import pytest

import pushing

HI, LO, WELL, DIRECT, DRIFT = -30e6, -20e6, 50e6, 5e6, 2e12


def dwell_rows(gate_moves):
    """Dwell figures from known sensitivities, with each dwell's gate shifts as given."""
    figures = {}
    for name, end in zip(pushing.DWELLS, pushing.dwell_ends()):
        hi, lo = gate_moves.get(name, (0.0, 0.0))
        frequency = 3.2e9 + DRIFT * (end - pushing.dwell_ends()[0]) + HI * hi + LO * lo
        frequency += WELL * pushing.STEP_V * (name == "well") + DIRECT * pushing.STEP_V * (name == "supply")
        figures[name] = {"frequency": frequency, "hi": 1.5 + hi, "lo": 0.69 + lo}
    return figures


MOVES = {"gate_hi": (0.048, 0.004), "gate_lo": (0.011, 0.046), "well": (0.006, 0.009), "supply": (0.03, 0.02),
         "nominal_end": (0.003, 0.001)}


def test_sensitivities_of_known_answer():
    raised = {"nominal": {"frequency": 3.2e9 - 1.5e6, "hi": 1.54, "lo": 0.71}}
    found = pushing.sensitivities(dwell_rows(MOVES), raised)
    assert found["hi"] == pytest.approx(HI, rel=1e-9)
    assert found["lo"] == pytest.approx(LO, rel=1e-9)
    assert found["well"] == pytest.approx(WELL, rel=1e-9)
    assert found["direct"] == pytest.approx(DIRECT, rel=1e-9)
    assert found["drift"] == pytest.approx(DRIFT, rel=1e-9)
    assert found["supply"] == pytest.approx(-1.5e6 / pushing.STEP_V)


def test_sensitivities_keep_the_gate_groups_apart():
    # strong coupling between the groups in both gate dwells must not leak one group into the other
    moves = dict(MOVES, gate_hi=(0.048, 0.03), gate_lo=(0.025, 0.046))
    found = pushing.sensitivities(dwell_rows(moves), {"nominal": {"frequency": 3.2e9}})
    assert found["hi"] == pytest.approx(HI, rel=1e-9)
    assert found["lo"] == pytest.approx(LO, rel=1e-9)


def test_sensitivities_fail_when_the_gates_did_not_move():
    moves = dict(MOVES, gate_lo=(0.0, 0.001))
    with pytest.raises(ValueError):
        pushing.sensitivities(dwell_rows(moves), {"nominal": {"frequency": 3.2e9}})


def test_sensitivities_fail_on_a_missing_dwell():
    figures = dwell_rows(MOVES)
    del figures["well"]
    with pytest.raises(ValueError):
        pushing.sensitivities(figures, {"nominal": {"frequency": 3.2e9}})


def steps_file(path, frequencies, gates, stop_at=None):
    """A tank pair stepping through the dwell frequencies, with every gate node at its dwell level."""
    step = 4e-12
    ends = pushing.dwell_ends()
    time = np.arange(0, ends[-1] + step / 2, step)
    index = np.searchsorted(ends, time, side="left").clip(max=len(ends) - 1)
    phase = 2 * np.pi * np.cumsum(np.array(frequencies)[index]) * step
    amplitude = np.where(time > stop_at, 0.0, 0.4) if stop_at else 0.4
    columns = [1.8 + amplitude * np.sin(phase), 1.8 - amplitude * np.sin(phase)]
    for group in pushing.GROUPS:
        level = np.array([row[group] for row in gates])[index]
        columns += [level + 0.3 * np.sin(phase), level - 0.3 * np.sin(phase)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    return path


def test_dwell_figures_of_a_stepped_sine(tmp_path):
    frequencies = [3.20e9, 3.19e9, 3.21e9, 3.23e9, 3.18e9, 3.201e9]
    gates = [{"hi": 1.5 + 0.01 * index, "lo": 0.69 - 0.02 * index} for index in range(len(frequencies))]
    figures = pushing.dwell_figures(steps_file(tmp_path / "steps.txt", frequencies, gates))
    assert list(figures) == list(pushing.DWELLS)
    for name, frequency, levels in zip(pushing.DWELLS, frequencies, gates):
        assert figures[name]["frequency"] == pytest.approx(frequency, rel=2e-5)
        assert figures[name]["hi"] == pytest.approx(levels["hi"], abs=2e-3)
        assert figures[name]["lo"] == pytest.approx(levels["lo"], abs=2e-3)


def test_dwell_figures_fail_when_the_oscillator_stops(tmp_path):
    frequencies = [3.2e9] * len(pushing.DWELLS)
    gates = [{"hi": 1.5, "lo": 0.69}] * len(frequencies)
    path = steps_file(tmp_path / "steps.txt", frequencies, gates, stop_at=pushing.dwell_ends()[-1] - 5e-9)
    with pytest.raises(ValueError):
        pushing.dwell_figures(path)


def transfer_file(path, frequency, hi, lo, tank):
    columns = []
    for value in (hi, hi, lo, lo, tank, tank):
        columns += [frequency, np.real(value) * np.ones_like(frequency), np.imag(value) * np.ones_like(frequency)]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_supply_pushing_of_known_transfers(tmp_path):
    frequency = np.logspace(0, 9, 91)
    path = transfer_file(tmp_path / "transfer.txt", frequency, 0.5, 0.25j, 1.0)
    found_frequency, transfers = pushing.read_transfers(path)
    found = {"hi": HI, "lo": LO, "direct": DIRECT}
    # -15 MHz/V through the upper gates, -5j through the lower, 5 MHz/V direct
    assert pushing.supply_pushing(found_frequency, transfers, found, 1e6) == pytest.approx(-10e6 - 5e6j)
    assert transfers["tank"] == pytest.approx(np.ones_like(frequency))


def test_pushing_reports_each_frequency(tmp_path, monkeypatch):
    frequency = np.logspace(0, 9, 91)
    hi = 1 / (1 + 1j * frequency / 1e7)
    path = transfer_file(tmp_path / "transfer.txt", frequency, 0.0, 0.0, 1.0)
    _, transfers = pushing.read_transfers(path)
    transfers["hi"] = hi
    found = {"hi": HI, "lo": LO, "well": WELL, "direct": 0.0, "supply": -29e6}
    monkeypatch.setattr(pushing, "measured", lambda *arguments, **options: (found, (frequency, transfers)))
    result = pushing.pushing(None, tmp_path, 13, 0.9)
    assert result["pushing_100k_mhz_per_v"] == pytest.approx(30 / abs(1 + 0.01j), rel=1e-6)
    assert result["pushing_10m_mhz_per_v"] == pytest.approx(30 / abs(1 + 1j), rel=1e-6)
    assert result["pushing_100m_mhz_per_v"] == pytest.approx(30 / abs(1 + 10j), rel=1e-6)
    assert result["pushing_dc_model_mhz_per_v"] == pytest.approx(-30, rel=1e-6)
    assert result["pushing_dc_measured_mhz_per_v"] == pytest.approx(-29)
    assert result["gain_mhz_per_v"] == pytest.approx(50)


def test_transfers_fail_on_a_garbled_file(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("1 0.5 0\n10 oops\n")
    with pytest.raises(ValueError):
        pushing.read_transfers(path)


def test_transfers_fail_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        pushing.read_transfers(tmp_path / "transfer.txt")


def test_a_frequency_that_was_not_computed_fails(tmp_path):
    frequency = np.logspace(0, 6, 7)
    _, transfers = pushing.read_transfers(transfer_file(tmp_path / "transfer.txt", frequency, 0.5, 0.5, 1.0))
    with pytest.raises(ValueError):
        pushing.transfer_at(frequency, transfers["hi"], 1e8)


def test_noise_is_read_as_a_power_density(tmp_path):
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([[1e3, 1e4, 1e5], [4e-9, 2e-9, 1e-9]]))
    frequency, psd = pushing.read_noise(path)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert psd == pytest.approx([16e-18, 4e-18, 1e-18])


def test_noise_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 4e-9\n1e4 nan\n")
    with pytest.raises(ValueError):
        pushing.read_noise(path)


def test_pwl_steps_only_in_the_named_dwells():
    text = pushing.stepped(0.9, 0.05, ("well",))
    ends = pushing.dwell_ends()
    well = pushing.DWELLS.index("well")
    assert text.startswith("pwl(0 0.9 ")
    assert f"{ends[well - 1]:.4g} 0.9 {ends[well - 1] + 0.2e-9:.4g} 0.95" in text
    assert f"{ends[well]:.4g} 0.95 {ends[well] + 0.2e-9:.4g} 0.9" in text
    assert text.count(" 0.95") == 2
