"""Take cal_logic through the kit's OpenROAD flow, then read slack and violations from its reports."""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/flow.sh"
DESIGN = Path("ihp-sg13g2/cal_logic/base")
MINUTES = 20


class FlowError(RuntimeError):
    pass


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    began = time.monotonic()
    with log.open("w") as stream:
        try:
            result = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {MINUTES} minutes; see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit code {result.returncode}; see {log}")
    return (time.monotonic() - began) / 60


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} cannot be read: {error}") from None


def metric(values, name, path):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {name}")
    return value


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def slack(work):
    """Worst setup and hold slack of the routed block, over both of the flow's corners."""
    path = work / "logs" / DESIGN / "6_report.json"
    values = read_metrics(path)
    setup = metric(values, "finish__timing__setup__ws", path)
    hold = metric(values, "finish__timing__hold__ws", path)

    # The text report must agree with the metrics, so a stale or partial run is not read.
    report = work / "reports" / DESIGN / "6_finish.rpt"
    found = re.findall(r"(?m)^worst slack max (\S+)$", read_text(report))
    if len(found) != 1:
        raise FlowError(f"{report} has no single worst setup slack")
    if abs(float(found[0]) - setup) > 0.01:
        raise FlowError(f"{report} gives setup slack {found[0]} ns, the metrics {setup} ns")
    return setup, hold, metric(values, "finish__design__instance__area__stdcell", path)


def violations(work):
    """Detailed routing DRC and antenna violations after the router's last pass."""
    path = work / "logs" / DESIGN / "5_2_route.json"
    values = read_metrics(path)
    drc = metric(values, "detailedroute__route__drc_errors", path)
    antenna = metric(values, "detailedroute__antenna__violating__nets", path)

    # Cross-checks against the router's own DRC report and the last antenna check in its log
    report = work / "reports" / DESIGN / "5_route_drc.rpt"
    listed = len(re.findall(r"(?m)^\s*violation type:", read_text(report)))
    if listed != drc:
        raise FlowError(f"{report} lists {listed} violations, the metrics {drc}")
    log = work / "logs" / DESIGN / "5_2_route.log"
    counts = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.$", read_text(log))
    if not counts:
        raise FlowError(f"{log} has no antenna check")
    if int(counts[-1]) != antenna:
        raise FlowError(f"{log} gives {counts[-1]} antenna violations, the metrics {antenna}")
    return int(drc), int(antenna)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder, "flow") if folder else ROOT / "build/flow"
    minutes = run_flow(work)
    setup, hold, area = slack(work)
    drc, antenna = violations(work)
    if not (work / "results" / DESIGN / "6_final.v").is_file():
        raise FlowError("the flow wrote no final netlist")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
