import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

import blocks

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "cases"))
import make_amplitude_case as case  # noqa: E402
from model import noise  # noqa: E402
from model.parameters import nominal  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "circuits" / "vco_core.spice").read_text()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("amplitude_loop")
    case.write_case(folder)
    return folder


def runs(folder):
    return {name: folder / f"loop_{name}" for name in ("reference", *blocks.LOOP_SOURCES)}


def assembled(folder):
    transfers = blocks.loop_transfers(runs(folder), case.PORTS)
    densities = blocks.loop_noise(folder / "tail_noise", folder / "set_point_noise", blocks.core_roles(SCHEMATIC),
                                  blocks.loop_roles(SCHEMATIC))
    return transfers, densities


@pytest.mark.parametrize("source", blocks.LOOP_SOURCES)
def test_fitted_transfers_of_the_case(source, written):
    transfers, _ = assembled(written)
    transfer, misfit, size, _ = transfers[source]
    known = case.TRANSFERS[source]
    assert size == pytest.approx(case.STEPS[source], rel=1e-3)
    assert misfit < 0.01
    for offset in (1e4, 1e5, 1e6, 1e7, 5e7):
        assert abs(transfer.response(offset)) == pytest.approx(abs(known.response(offset)), rel=0.03)


def test_densities_of_the_case_are_referred_and_grouped(written):
    _, densities = assembled(written)
    flicker = case.flicker(1.0) ** 2
    tail = (case.TAIL_DEVICES["onoise.m.xbias.xref.msky130_fd_pr__nfet_01v8"] ** 2
            + case.TAIL_DEVICES["onoise.m.xvco.xbias_main.msky130_fd_pr__nfet_01v8"] ** 2) / case.TAIL_GAIN ** 2
    assert densities["tail_reference"] == pytest.approx(tail * flicker, rel=1e-9, abs=0)
    assert densities["vdet"] == pytest.approx(case.VDET_DENSITY ** 2 * flicker, rel=1e-9, abs=0)
    for group, name in (("detector", "onoise.m.xvco.xdet_p.msky130_fd_pr__nfet_01v8_lvt"),
                        ("amplifier", "onoise.m.xvco.xota_a.msky130_fd_pr__nfet_01v8"),
                        ("set_point_divider", "onoise_r.xvco.xra.x0.rbody")):
        expected = (case.SET_POINT_DEVICES[name] / case.SET_POINT_GAIN) ** 2 * flicker
        assert densities[group] == pytest.approx(expected, rel=1e-9, abs=0)


def test_jitter_of_the_case_against_the_known_transfers(written):
    transfers, densities = assembled(written)
    parameters = nominal()
    found = noise.budget(parameters, blocks.loop_sources(densities, transfers))
    expected = [noise.ShapedNode(f"vco_{group}", lambda f, density=density: blocks.bm.log_interp(f, blocks.OFFSETS, density),
                                 case.TRANSFERS[blocks.LOOP_SOURCE_OF[group]].response)
                for group, density in densities.items()]
    known = noise.budget(parameters, expected)
    assert known.jitter_s > 10e-15
    assert found.jitter_s == pytest.approx(known.jitter_s, rel=0.03)
    for name, share in known.contributions.items():
        assert found.contributions[name].jitter_s == pytest.approx(share.jitter_s, rel=0.03)


def test_case_fails_without_a_run_or_a_noise_file(tmp_path, written):
    folder = tmp_path / "case"
    shutil.copytree(written, folder)
    (folder / "loop_reference" / "step.raw").unlink()
    with pytest.raises(ValueError):
        blocks.loop_transfers(runs(folder), case.PORTS)
    shutil.rmtree(folder)
    shutil.copytree(written, folder)
    (folder / "set_point_noise" / "gain.raw").write_bytes(b"garbled")
    with pytest.raises(ValueError):
        assembled(folder)


def test_case_fails_when_the_amplifier_did_not_balance(tmp_path, written):
    folder = tmp_path / "case"
    shutil.copytree(written, folder)
    (folder / "set_point_noise" / "balance.txt").write_text(
        "v(xvco.amp_out) = 1.2e+00\nv(xvco.hold) = 1.71e+00\nv(xvco.replica) = 1.30e+00\n")
    with pytest.raises(ValueError, match="did not balance"):
        assembled(folder)


def test_the_tail_suppression_is_the_closed_loop_over_the_plateau(written):
    transfers, densities = assembled(written)
    figures = blocks.loop_figures(transfers, densities)
    tail = case.TRANSFERS["tail"]
    for name, offset in blocks.SUPPRESSION_HZ.items():
        assert figures[f"tail_closed_to_open_{name}"] == pytest.approx(abs(tail.response(offset)) / tail.high, rel=0.03)
    assert figures["loop_tail_high_khz_per_ua"] == pytest.approx(tail.high * 1e-9, rel=0.03)
    assert math.isfinite(figures["vdet_noise_1m_nv_per_rthz"])
