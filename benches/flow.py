"""The flow bench: slake_ctrl through flow/run.sh, and the worst slacks of the slow and fast corners, the violations
left after detailed routing and the logic's size, read from the flow's reports."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from simulate import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGES = Path("sky130hd") / "slake_ctrl" / "base"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")

# OpenSTA gives an infinite slack where no path is constrained
LARGEST_SLACK_NS = 1e3


class FlowError(RuntimeError):
    pass


def corner_slacks(report):
    """Worst setup and hold slack in ns from one corner's timing report."""
    if not report.is_file():
        raise FlowError(f"{report} missing")
    found = {}
    for line in report.read_text(errors="replace").splitlines():
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line.strip())
        if not match:
            raise FlowError(f"{report}: unparsed line {line!r}")
        side, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{report}: slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{report}: {side} slack {text}, so no path is constrained")
        if side in found:
            raise FlowError(f"{report}: {side} slack given twice")
        found[side] = value
    if missing := [side for side in ("max", "min") if side not in found]:
        raise FlowError(f"{report}: no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Least setup and least hold slack over the corners' reports."""
    if not reports:
        raise FlowError("no timing report")
    slacks = [corner_slacks(report) for report in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def metric(path, name):
    if not path.is_file():
        raise FlowError(f"{path} missing")
    try:
        value = json.loads(path.read_text()).get(name)
    except (json.JSONDecodeError, AttributeError) as error:
        raise FlowError(f"{path}: not a metrics record ({error})") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path}: {name} = {value!r}")
    return value


def route_violations(logs):
    """Violations that detailed routing left after its last iteration."""
    value = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise FlowError(f"route violations {value!r}")
    return int(value)


def logic_size(logs):
    """Cells and their area in the final layout, without taps and fillers."""
    record = logs / "6_report.json"
    count = metric(record, "finish__design__instance__count__stdcell") - metric(
        record, "finish__design__instance__count__class:tap_cell")
    area = metric(record, "finish__design__instance__area__stdcell") - metric(
        record, "finish__design__instance__area__class:tap_cell")
    return int(count), area


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "orfs"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh exit code {done.returncode}; see {folder / 'flow.log'}")

    setup, hold = worst_slacks([work / f"timing_{corner}.rpt" for corner in CORNERS])
    logs = work / "logs" / STAGES
    violations = route_violations(logs)
    cells, area = logic_size(logs)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
