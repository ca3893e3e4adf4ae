# ------------------------------------------------------------------------------
# test_flow.py   known answers for the flow bench's report parsing
# ------------------------------------------------------------------------------
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()


def stage_folders(tmp_path, corners=CORNERS, route=None, finish=None):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corners.rpt").write_text(corners)
    if route is None:
        shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    else:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if finish is None:
        shutil.copy(CASES / "flow_finish.json", logs / "6_report.json")
    else:
        (logs / "6_report.json").write_text(json.dumps(finish))
    return reports, logs


def section(name):
    start = CORNERS.index(f"corner {name}\n")
    others = [CORNERS.index(f"corner {other}\n") for other in flow.CORNERS if other != name]
    ends = [index for index in others if index > start]
    return CORNERS[start:min(ends) if ends else len(CORNERS)]


# ==============================================================================
# Known answers
# ==============================================================================
def test_known_figures(tmp_path):
    values = flow.figures(*stage_folders(tmp_path))
    assert values["setup_slack_slow_ns"] == pytest.approx(0.8163)
    assert values["hold_slack_slow_ns"] == pytest.approx(-0.0125)
    assert values["setup_slack_fast_ns"] == pytest.approx(2.4258)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0493)
    assert values["route_violations"] == 3
    assert values["area_um2"] == pytest.approx(74985.5)
    assert values["cells"] == 1956
    assert values["power_mw"] == pytest.approx(7.145252)


def test_corner_order(tmp_path):
    swapped = section("fast") + section("slow")
    values = flow.figures(*stage_folders(tmp_path, corners=swapped))
    assert values["setup_slack_slow_ns"] == pytest.approx(0.8163)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0493)


@pytest.mark.parametrize("slow_total, fast_total, worst", [
    ("4.649638e-03", "7.145252e-03", 7.145252),
    ("7.145252e-03", "4.649638e-03", 7.145252),
])
def test_power_worst_corner(slow_total, fast_total, worst):
    slow = section("slow").replace("4.649638e-03 100.0%", f"{slow_total} 100.0%")
    fast = section("fast").replace("7.145252e-03 100.0%", f"{fast_total} 100.0%")
    corners = flow.parse_corners(slow + fast)
    assert max(corner["power"] for corner in corners.values()) * 1e3 == pytest.approx(worst)


# ==============================================================================
# Missing and garbled input
# ==============================================================================
@pytest.mark.parametrize("name", ["reports/6_corners.rpt", "logs/5_2_route.json",
                                  "logs/6_report.json"])
def test_missing_report(tmp_path, name):
    stage_folders(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(OSError):
        flow.figures(tmp_path / "reports", tmp_path / "logs")


@pytest.mark.parametrize("text", [
    section("slow"),
    CORNERS.replace("worst slack min 0.0493\n", ""),
    CORNERS.replace("worst slack max 0.8163\n", ""),
    CORNERS.replace("Total                5.652338e-03", "Sum                  5.652338e-03"),
    section("slow") + section("slow"),
    "",
])
def test_missing_section(text):
    with pytest.raises(ValueError):
        flow.parse_corners(text)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.8163", "worst slack max 0.81.63"),
    ("worst slack min 0.0493", "worst slack min INF"),
    ("worst slack min -0.0125", "worst slack min nan"),
    ("worst slack max 2.4258", "worst slack max"),
    ("1.212649e-06 7.145252e-03", "1.212649e-06 7.14525e-0x"),
])
def test_garbled_number(old, new):
    assert old in CORNERS
    with pytest.raises(ValueError):
        flow.parse_corners(CORNERS.replace(old, new))


@pytest.mark.parametrize("route, finish", [
    ({}, None),
    ({"detailedroute__route__drc_errors": "0"}, None),
    ({"detailedroute__route__drc_errors": 2.5}, None),
    ({"detailedroute__route__drc_errors": -1}, None),
    ({"detailedroute__route__drc_errors": float("nan")}, None),
    (None, {"finish__design__instance__count__stdcell": 1956}),
    (None, {"finish__design__core__area": 74985.5}),
    (None, {"finish__design__core__area": None, "finish__design__instance__count__stdcell": 1956}),
])
def test_bad_metrics(tmp_path, route, finish):
    with pytest.raises(ValueError):
        flow.figures(*stage_folders(tmp_path, route=route, finish=finish))
