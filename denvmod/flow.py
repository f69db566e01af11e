"""Flow bench of steer_ctrl: runs the stock OpenROAD flow and reads slack and route violations from its reports."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RUN = ROOT / "flow" / "run.sh"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "steer_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "steer_ctrl" / "base"
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
ROUTE_METRIC = "detailedroute__route__drc_errors"
TIMEOUT_S = 3600


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no flow report {path}")
    return path.read_text()


def parse_slack(text):
    """Worst setup and hold slack of each corner from the report that flow/corner_slack.tcl writes."""
    result = {}
    for name in SLACKS:
        found = re.findall(rf"^{name}\s+(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the slack report holds {len(found)} values of {name}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FlowError(f"{name} is not a number: {found[0]!r}") from error
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{name} = {found[0]}: no path was timed")
        result[name] = value
    return result


def parse_route(text):
    """Detailed-route violations from the metrics of the route step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from error
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route metrics hold no count {ROUTE_METRIC} (found {value!r})")
    return value


def run_flow():
    try:
        run = subprocess.run(["sh", str(RUN)], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=ROOT)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the flow ran past {TIMEOUT_S} s") from error
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"the flow exited with {run.returncode}, see {WORK / 'run.log'}:\n{run.stderr[-2000:]}")


def figures(reports=REPORTS, logs=LOGS):
    result = parse_slack(read(Path(reports) / "6_corner_slack.rpt"))
    result["route_violations"] = parse_route(read(Path(logs) / "5_2_route.json"))
    return result


def main(argv):
    try:
        if "--read" not in argv[1:]:
            run_flow()
        result = figures()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
