import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
COPIED = ("benches", "layout", "model", "tests/cases", "tests/conftest.py", "tests/test_bank_open.py",
          "tests/test_merge_fingers.py", "tests/test_model_noise.py", "tests/test_blocks_measure.py")
BANK_OPEN = "tests/test_bank_open.py::test_end_frequency_"
DRIFT = "tests/test_bank_open.py::test_final_drift_"
SWAPPED = "tests/test_merge_fingers.py::test_parallel_fingers_merge_across_other_devices_with_drain_and_source_swapped"
MERGE = "tests/test_merge_fingers.py::test_fingers_that_differ_only_in_"
CASE = "tests/test_merge_fingers.py::test_extracted_case_"
NOISE = "tests/test_model_noise.py::test_"
MEASURE = "tests/test_blocks_measure.py::test_"
SLIPS = {
    "slip_bank_open_window.patch": [f"{BANK_OPEN}reads_the_window_before_the_stop",
                                    f"{BANK_OPEN}reads_the_settled_window_just_before_the_stop"],
    "slip_bank_open_end.patch": [f"{BANK_OPEN}fails_on_a_run_that_ends_early[0.9]"],
    "slip_bank_open_end_late.patch": [f"{BANK_OPEN}fails_on_a_run_that_stops_inside_its_last_window[0.97]",
                                      f"{BANK_OPEN}fails_on_a_run_that_stops_inside_its_last_window[0.999]"],
    "slip_bank_open_drift_end.patch": [f"{DRIFT}fails_on_a_run_that_stops_inside_its_last_window[0.97]",
                                       f"{DRIFT}fails_on_a_run_that_stops_inside_its_last_window[0.999]"],
    "slip_merge_gate.patch": [f"{MERGE}gate_stay_apart", f"{CASE}keeps_apart_fingers_that_differ_only_in_gate",
                              f"{CASE}merges_into_exactly_the_drawn_transistors"],
    "slip_merge_body.patch": [f"{MERGE}body_stay_apart", f"{CASE}keeps_apart_fingers_that_differ_only_in_body",
                              f"{CASE}merges_into_exactly_the_drawn_transistors"],
    "slip_merge_length.patch": [f"{MERGE}length_stay_apart", f"{CASE}keeps_apart_fingers_that_differ_only_in_length",
                                f"{CASE}merges_into_exactly_the_drawn_transistors"],
    "slip_merge_swapped_apart.patch": [SWAPPED, f"{CASE}merges_into_exactly_the_drawn_transistors"],
    "slip_pump_noise_doubled.patch": [f"{NOISE}pump_and_divider_inside_the_loop_bandwidth"],
    "slip_jitter_single_sided.patch": [f"{NOISE}white_phase_noise_integrates_to_its_known_jitter",
                                       f"{NOISE}falling_phase_noise_integrates_to_its_known_jitter"],
    "slip_r2_divider_dropped.patch": [f"{NOISE}filter_resistor_divider_and_pole"],
    "slip_r2_pole_off.patch": [f"{NOISE}filter_resistor_divider_and_pole"],
    "slip_isf_denominator.patch": [f"{MEASURE}phase_noise_of_a_white_source"],
    "slip_duty_floor_doubled.patch": [f"{MEASURE}duty_keeps_white_noise_at_duty_times_its_density"],
    "slip_flicker_fold_doubled.patch": [f"{MEASURE}flicker_folds_with_the_sign_of_its_path"],
}


def copy(folder):
    for name in COPIED:
        source, target = ROOT / name, folder / name
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, target)


def start(folder, tests):
    environment = os.environ | {"PYTHONPATH": os.pathsep.join(str(folder / part) for part in ("benches", "layout")),
                                "PYTHONDONTWRITEBYTECODE": "1"}
    return subprocess.Popen([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir", str(folder),
                             *tests], cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def finish(run):
    try:
        output, _ = run.communicate(timeout=120)
    except subprocess.TimeoutExpired:
        run.kill()
        raise
    return run.returncode, output


def test_every_slip_patch_has_its_tests():
    assert sorted(path.name for path in FAULTS.glob("slip_*.patch")) == sorted(SLIPS)


@pytest.mark.parametrize("patch", sorted(SLIPS))
def test_slip_is_caught_by_the_tests_it_names(tmp_path, patch):
    text = (FAULTS / patch).read_text()
    assert text.startswith("# deliberate test bug: ")
    target = re.search(r"^\+\+\+ b/(\S+)", text, re.M).group(1)
    tests = SLIPS[patch]
    pristine, patched = tmp_path / "pristine", tmp_path / "patched"
    copy(pristine)
    copy(patched)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(patched), "-i",
                              str(FAULTS / patch)], capture_output=True, text=True, timeout=30)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (patched / target).read_text() != (pristine / target).read_text()

    # both runs at once, which halves the time
    runs = start(pristine, tests), start(patched, tests)
    (code, output), (slipped_code, slipped_output) = (finish(run) for run in runs)
    assert code == 0 and f"{len(tests)} passed" in output, output[-3000:]
    summary = slipped_output.strip().splitlines()[-1]
    failed = re.fullmatch(rf"{len(tests)} failed(, [0-9]+ warnings?)? in [0-9.]+s", summary)
    assert slipped_code == 1 and failed, slipped_output[-3000:]
