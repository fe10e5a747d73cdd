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


def test_amplitude_loop_sources_are_drawn_dashed(tmp_path):
    names = ["pump", "vco_tank", "vco_vdet", "vco_detector", "vco_tail_reference", "total"]
    rows = ["offset_hz," + ",".join(f"{name}_dbc_per_hz" for name in names)]
    rows += [f"{offset:.1e}," + ",".join(f"{-100.0 - index - offset / 1e6:.1f}" for index in range(len(names)))
             for offset in (1e4, 1e6, 5e7)]
    (tmp_path / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    assert [plot_noise.line_style(name) for name in names] == ["-", "-", "--", "--", "--", "-"]
    plot_noise.main(tmp_path, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000
