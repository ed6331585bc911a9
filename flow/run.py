import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path


def fail(reason):
    sys.exit(f"flow: {reason}")


root = Path(__file__).resolve().parent.parent
target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
if not target:
    fail("usage: python3 flow/run.py WORK_HOME (or set SIGNOFF_DIR)")
work = Path(target).resolve()
flow_home = os.environ.get("FLOW_HOME") or fail("FLOW_HOME is not set")

# fresh run, so no stage is taken as up to date
for part in ("logs", "objects", "reports", "results"):
    shutil.rmtree(work / part, ignore_errors=True)
work.mkdir(parents=True, exist_ok=True)

log = work / "flow.log"
with open(log, "w") as handle:
    code = subprocess.run(
        ["make", "-C", flow_home, f"DESIGN_CONFIG={root}/flow/config.mk", f"WORK_HOME={work}"],
        stdout=handle, stderr=subprocess.STDOUT).returncode
if code:
    sys.stderr.writelines(log.read_text(errors="replace").splitlines(True)[-20:])
    fail(f"ORFS exited with {code}, log in {log}")

logs = work / "logs/sky130hd/bd_sinc3/base"


def metric(stage, key):
    path = logs / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError) as error:
        fail(f"{path} unreadable: {error}")
    except KeyError:
        fail(f"{key} absent from {path}")
    # opensta gives 1e30 where nothing was timed
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or abs(value) >= 1e29:
        fail(f"{key} in {path} does not parse: {value!r}")
    return value


def count(stage, key):
    value = metric(stage, key)
    if value != int(value) or value < 0:
        fail(f"{key} is not a count: {value!r}")
    return int(value)


# the finish session must hold both corners, as its slacks are the worst over them
try:
    report_log = (logs / "6_report.log").read_text()
except OSError as error:
    fail(f"final report log unreadable: {error}")
for corner in ("slow", "fast"):
    if f"read_liberty -corner {corner} " not in report_log:
        fail(f"the final report did not load the {corner} corner")

antenna = max(count("5_2_route", "detailedroute__antenna__violating__nets"),
              count("5_2_route", "detailedroute__antenna__violating__pins"))
figures = [
    ("drc_violations", count("5_2_route", "detailedroute__route__drc_errors")),
    ("antenna_violations", antenna),
    ("setup_slack_ns", f"{metric('6_report', 'finish__timing__setup__ws'):.4f}"),
    ("hold_slack_ns", f"{metric('6_report', 'finish__timing__hold__ws'):.4f}"),
]
for name, value in figures:
    print(f"{name} = {value}")
