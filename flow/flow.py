#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py   the logic through the stock OpenROAD flow, and its figures
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import processor_minutes  # noqa: E402

FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGES = Path("ihp-sg13g2") / "munsspll_logic" / "base"
CORNERS = ("slow", "fast")

CORNER = re.compile(r"(?m)^corner (\S+)[ \t]*$")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


# ==============================================================================
# Parsing
# ==============================================================================
def number(text):
    """A finite float, or ValueError."""
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not finite: {text!r}")
    return value


def one_line(body, pattern, what):
    """The groups of the single line of a section that matches pattern."""
    found = re.findall(rf"(?m)^{pattern}[ \t]*$", body)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} lines, one expected")
    return found[0]


def parse_corners(text):
    """Worst setup and hold slack (ns) and total power (W) of each corner of 6_corners.rpt."""
    parts = CORNER.split(text)
    if parts[0].strip():
        raise ValueError("text ahead of the first corner")

    corners = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in corners:
            raise ValueError(f"corner {name} repeated")
        setup = one_line(body, r"worst slack max (\S+)", f"{name} setup slack")
        hold = one_line(body, r"worst slack min (\S+)", f"{name} hold slack")
        power = one_line(body, r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", f"{name} power")
        corners[name] = {"setup": number(setup), "hold": number(hold), "power": number(power[3])}

    if sorted(corners) != sorted(CORNERS):
        raise ValueError(f"corners {sorted(corners)}, expected {sorted(CORNERS)}")
    return corners


def metric(data, key, integer=False):
    """One number of a metrics file, or ValueError."""
    if key not in data:
        raise ValueError(f"metric {key} missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"metric {key} is not a number: {value!r}")
    if integer and (value != int(value) or value < 0):
        raise ValueError(f"metric {key} is not a count: {value!r}")
    return int(value) if integer else float(value)


def figures(reports, logs):
    """The bench's printed figures from the final reports and the metrics of each stage."""
    corners = parse_corners((reports / "6_corners.rpt").read_text())
    route = json.loads((logs / "5_2_route.json").read_text())
    finish = json.loads((logs / "6_report.json").read_text())
    return {
        "setup_slack_slow_ns": corners["slow"]["setup"],
        "hold_slack_slow_ns":  corners["slow"]["hold"],
        "setup_slack_fast_ns": corners["fast"]["setup"],
        "hold_slack_fast_ns":  corners["fast"]["hold"],
        "route_violations":    metric(route, "detailedroute__route__drc_errors", integer=True),
        "area_um2":            metric(finish, "finish__design__core__area"),
        "cells":               metric(finish, "finish__design__instance__count__stdcell", integer=True),
        "power_mw":            max(corner["power"] for corner in corners.values()) * 1e3,
    }


# ==============================================================================
# Flow run
# ==============================================================================
def run_flow(work, log_path):
    """The stock flow from synthesis to the final report, in a fresh work folder."""
    if not (FLOW_HOME / "Makefile").is_file():
        raise FileNotFoundError(f"no ORFS Makefile under {FLOW_HOME}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # one job and one thread, whatever make or signoff handed down
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["FLOW_HOME"] = str(FLOW_HOME)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    with open(log_path, "w") as log:
        return subprocess.run(command, cwd=work, env=env, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    log_path = folder / "flow.log"

    try:
        status = run_flow(work, log_path)
    except OSError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    print(f"core_minutes = {processor_minutes():.2f}")
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow failed: make exited with {status}, log in {log_path}", file=sys.stderr)
        return 1

    try:
        values = figures(work / "reports" / STAGES, work / "logs" / STAGES)
    except (OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
