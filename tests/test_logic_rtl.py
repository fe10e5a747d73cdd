import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "slake_registers_pkg.sv"


def sources():
    return [PACKAGE] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != PACKAGE)


def test_rtl_compiles_in_icarus(tmp_path):
    done = subprocess.run(["iverilog", "-g2012", "-s", "slake_ctrl", "-o", str(tmp_path / "slake_ctrl.vvp"),
                           *map(str, sources())], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_rtl_synthesises_without_latches():
    script = "read_slang rtl/*.sv; synth -top slake_ctrl; select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_*"
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
