import pytest

import plot_noise


def test_read_phase_noise(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,pump_dbc_per_hz,total_dbc_per_hz\n1.0e4,-110.0,-100.0\n1.0e6,-120.5,-115.0\n")
    offsets, levels = plot_noise.read_phase_noise(path)
    assert offsets == [1e4, 1e6]
    assert levels == {"pump": [-110.0, -120.5], "total": [-100.0, -115.0]}


def test_read_phase_noise_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,pump_dbc_per_hz\n1.0e4,oops\n")
    with pytest.raises(ValueError):
        plot_noise.read_phase_noise(path)
    path.write_text("frequency,pump\n1,2\n")
    with pytest.raises(ValueError):
        plot_noise.read_phase_noise(path)
