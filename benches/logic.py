import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from simulate import cpu_seconds, run_bench

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
HARNESS_FOLDER = ROOT / "tests" / "logic"
TOOLS = ("iverilog", "vvp")
OUTPUT_WIDTHS = {"reg_rdata": 8, "band": 5, "hold": 1, "holdb": 1, "bias_en": 1, "vco_en": 1, "pump_en": 1,
                 "div_rst_n": 1, "locked": 1}
SAMPLES = ("at_assert", "in_reset", "after_release")
SAMPLE_LINE = re.compile(r"^sample (\S+) (.*)$")


class BenchError(RuntimeError):
    pass


def rtl_sources():
    package = RTL / "slake_registers_pkg.sv"
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.is_file() or not others:
        raise BenchError(f"{RTL}: register package or RTL missing")
    return [package] + others


def run(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        done = subprocess.run([str(part) for part in command], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exit code {done.returncode}; see {folder / log_name}")
    return (folder / log_name).read_text(errors="replace")


def unknown_outputs(text):
    """Output bits that read X or Z in any sample of the reset test, counted once each."""
    seen, unknown = set(), set()
    for line in text.splitlines():
        found = SAMPLE_LINE.match(line.strip())
        if not found:
            continue
        sample, fields = found.groups()
        if sample not in SAMPLES or sample in seen:
            raise BenchError(f"reset test: unexpected or repeated sample {sample!r}")
        seen.add(sample)
        values = dict(field.split("=", 1) for field in fields.split() if "=" in field)
        if len(values) != len(fields.split()) or set(values) != set(OUTPUT_WIDTHS):
            raise BenchError(f"reset test: sample {sample} does not list every output: {fields!r}")
        for name, value in values.items():
            if len(value) != OUTPUT_WIDTHS[name] or not re.fullmatch(r"[01xzXZ]+", value):
                raise BenchError(f"reset test: {name}={value!r} in sample {sample}")
            unknown |= {(name, index) for index, bit in enumerate(value) if bit in "xXzZ"}
    if missing := [sample for sample in SAMPLES if sample not in seen]:
        raise BenchError(f"reset test: no sample {', '.join(missing)}")
    return len(unknown)


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() + [HARNESS_FOLDER / "reset_bench.sv"]
    run(["iverilog", "-g2012", "-s", "reset_bench", "-o", "reset.vvp", *sources], folder, "compile.log")
    return unknown_outputs(run(["vvp", "-n", "reset.vvp"], folder, "run.log"))


def closed_loop_cases(folder, cases=None):
    """Runs every cocotb case; returns the results file of the checks and cocotb's results.xml."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)
    runner = get_runner("icarus")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for place in (HARNESS_FOLDER, ROOT, ROOT / "benches"):
        if str(place) not in sys.path:
            sys.path.insert(0, str(place))
    try:
        runner.build(sources=rtl_sources() + [HARNESS_FOLDER / "slake_harness.sv"], hdl_toplevel="slake_harness",
                     build_dir=folder / "build", timescale=("1ns", "1fs"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        results = runner.test(test_module="slake_cases", hdl_toplevel="slake_harness", build_dir=folder / "build",
                              testcase=cases, test_dir=folder, results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
                              extra_env={"SLAKE_LOGIC_RESULTS": str(checks)})
    except SystemExit as error:
        raise BenchError(f"cocotb stopped with {error.code}; see {folder / 'sim.log'}") from error
    return checks, Path(results)


def tally(checks, results):
    """Failed checks over all cases, and their names; a case that never finished counts as one failure."""
    if not results.is_file():
        raise BenchError(f"{results} missing")
    try:
        cases = [case.get("name") for case in ElementTree.parse(results).iter("testcase")]
    except ElementTree.ParseError as error:
        raise BenchError(f"{results}: {error}") from error
    if not cases:
        raise BenchError(f"{results}: no test cases")
    records = []
    if checks.is_file():
        for number, line in enumerate(checks.read_text().splitlines(), start=1):
            try:
                records.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise BenchError(f"{checks}, line {number}: {error.msg}") from error
    failing = [f"{record['case']}: {record['check']}: {record['detail']}".rstrip(": ")
               for record in records if record.get("passed") is False]
    finished = {record["case"] for record in records if record.get("finished")}
    for case in cases:
        if case not in finished:
            failing.append(f"{case}: did not finish")
    return failing


def figures(checks):
    """Figures that the cases recorded, by name; a name recorded twice fails."""
    found = {}
    if checks.is_file():
        for line in checks.read_text().splitlines():
            record = json.loads(line)
            if "figure" not in record:
                continue
            name, value = record["figure"], record.get("value")
            if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)) or name in found:
                raise BenchError(f"{checks}: figure {name!r} garbled or given twice")
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise BenchError(f"{checks}: figure {name} = {value!r} is not a number")
            found[name] = value
    return found


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    unknown = reset_test(folder / "reset")
    # naming cases on the command line runs only those, while working
    checks, results = closed_loop_cases(folder / "cases", sys.argv[1:] or None)
    failing = tally(checks, results)
    values = figures(checks)
    (folder / "failing_cases.txt").write_text("".join(f"{line}\n" for line in failing))
    for line in failing:
        print("failing:", line.replace("=", ":"))
    for name, value in sorted(values.items()):
        print(f"{name} = {value:g}")
    print(f"failures = {len(failing)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        run_bench("logic", main)
    except BenchError as error:
        sys.exit(f"logic: {error}")
