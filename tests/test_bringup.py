# ------------------------------------------------------------------------------
# test_bringup.py   known answers for the bring-up bench's parsing
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/bringup"))

import bringup_bench  # noqa: E402

# ==============================================================================
# Program output
# ==============================================================================
GOOD = """\
scenario cold_start pass lock in 3.76 us (470 cycles), band 8, search count 258, harmonic 128
scenario band_search pass band 8 forced locks in 280 cycles
scenario forced_loss pass relock in 228 cycles through ACQUIRE and 432 through SEARCH
scenario temperature_ramp pass lock held from -40 to 125 C in 1 ms, band 8 to 9
failures = 0
scenarios = 4
"""

ONE_FAILED = GOOD.replace("scenario forced_loss pass relock in 228",
                          "scenario forced_loss fail kick 2: no relock within 625").replace(
                          "failures = 0", "failures = 1")


def test_good_output():
    failed, count, lines = bringup_bench.parse_output(GOOD, 0)
    assert (failed, count) == (0, 4)
    assert lines[3].startswith("scenario temperature_ramp pass")


def test_failed_scenario_counted():
    failed, count, _ = bringup_bench.parse_output(ONE_FAILED, 1)
    assert (failed, count) == (1, 4)


def test_missing_scenario():
    text = GOOD.replace("scenario band_search pass band 8 forced locks in 280 cycles\n", "")
    with pytest.raises(ValueError, match="band_search"):
        bringup_bench.parse_output(text.replace("scenarios = 4", "scenarios = 3"), 0)


@pytest.mark.parametrize("bad", [
    "scenario cold_start passed lock in 3.76 us",
    "scenario cold_start pass",
    "scenario Cold_start pass lock",
    "scenario",
    "failures = one",
    "scenarios=4",
])
def test_garbled_line(bad):
    text = GOOD.replace("scenario cold_start pass lock in 3.76 us (470 cycles), band 8, "
                        "search count 258, harmonic 128", bad)
    with pytest.raises(ValueError):
        bringup_bench.parse_output(text, 0)


def test_failures_disagree_with_lines():
    with pytest.raises(ValueError, match="failures = 0, lines show 1"):
        bringup_bench.parse_output(ONE_FAILED.replace("failures = 1", "failures = 0"), 1)


def test_scenarios_disagree_with_lines():
    with pytest.raises(ValueError, match="scenarios = 5"):
        bringup_bench.parse_output(GOOD.replace("scenarios = 4", "scenarios = 5"), 0)


def test_scenario_twice():
    text = GOOD + "scenario cold_start fail no lock within 625 cycles\n"
    with pytest.raises(ValueError, match="twice"):
        bringup_bench.parse_output(text, 0)


def test_unknown_scenario():
    with pytest.raises(ValueError, match="unknown"):
        bringup_bench.parse_output(GOOD + "scenario warm_start pass lock\n", 0)


@pytest.mark.parametrize("text, exit_code", [(GOOD, 1), (ONE_FAILED, 0), (GOOD, 2), (GOOD, -6)])
def test_exit_code_disagrees(text, exit_code):
    with pytest.raises(ValueError, match="exit"):
        bringup_bench.parse_output(text, exit_code)


@pytest.mark.parametrize("name", ["failures", "scenarios"])
def test_count_missing(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ValueError, match=f"no {name} line"):
        bringup_bench.parse_output(text, 0)


def test_empty_output():
    with pytest.raises(ValueError):
        bringup_bench.parse_output("", 2)
