import pytest

import tuning_cases
from model.parameters import ParameterError

ROWS = "band,vctrl_v,frequency_hz\n" + "".join(
    f"{band},{level},{3.5e9 - 20e6 * band + 70e6 * (level - 0.9):.6e}\n" for band in range(4) for level in (0.4, 1.4))


def run_folder(tmp_path, text=ROWS, corner="ss"):
    folder = tmp_path / "run" / "spec" / "vco" / corner
    folder.mkdir(parents=True)
    (folder / "tuning.csv").write_text(text)
    return tmp_path / "run"


def test_case_file_names_its_run_and_keeps_the_table(tmp_path):
    output = tuning_cases.write_case(run_folder(tmp_path), "e2f457f", tmp_path / "case.csv")
    lines = output.read_text().splitlines()
    assert lines[0] == "# vco bench, corner ss, commit e2f457f"
    assert "\n".join(lines[1:]) + "\n" == ROWS
    table = tuning_cases.read_case(output)
    assert table.bands == (0, 1, 2, 3)
    assert table.frequency(2, 0.9) == pytest.approx(3.46e9)


def test_missing_tuning_file_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(ParameterError):
        tuning_cases.write_case(tmp_path / "run", "e2f457f", tmp_path / "case.csv")


def test_two_tuning_files_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "tuning.csv").write_text(ROWS)
    with pytest.raises(ParameterError):
        tuning_cases.write_case(folder, "e2f457f", tmp_path / "case.csv")


@pytest.mark.parametrize("text", [ROWS.replace("e+09", "e+0x9", 1), ROWS.replace("band,", "code,"),
                                  ROWS.replace("0,0.4,", "0,", 1), "band,vctrl_v,frequency_hz\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(ParameterError):
        tuning_cases.write_case(run_folder(tmp_path, text), "e2f457f", tmp_path / "case.csv")


def test_case_without_its_comment_line_fails(tmp_path):
    path = tmp_path / "case.csv"
    path.write_text(ROWS)
    with pytest.raises(ParameterError):
        tuning_cases.read_case(path)
