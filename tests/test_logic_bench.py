# ------------------------------------------------------------------------------
# test_logic_bench.py   known answers for the logic bench's parsing
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/logic"))

import logic_bench  # noqa: E402

# ==============================================================================
# Case output
# ==============================================================================
CASE = """\
check drift lock_time pass lock after 444 cycles, bound 625
model line that the parser ignores
check drift step_up fail band 8 to 8 at cycle -1, band_slow 1
check drift step_hold pass comp_hi high 126 cycles before the step, rule 125
case drift end 1
"""


def test_case_known():
    assert logic_bench.parse_case(CASE, "drift") == (1, 3, True)


def test_case_without_end():
    text = CASE.replace("case drift end 1\n", "")
    assert logic_bench.parse_case(text, "drift") == (1, 3, False)


@pytest.mark.parametrize("bad", [
    "check drift step_up maybe detail",
    "check drift",
    "case drift end",
    "case drift end 2",
    "check other_case lock_time pass lock",
])
def test_case_garbled(bad):
    with pytest.raises(ValueError):
        logic_bench.parse_case(CASE + bad + "\n", "drift")


def test_case_ended_twice():
    with pytest.raises(ValueError):
        logic_bench.parse_case(CASE + "case drift end 1\n", "drift")


# ==============================================================================
# Yosys log
# ==============================================================================
def test_yosys_clean():
    text = "Build succeeded: 0 errors, 0 warnings\nFound and reported 0 problems.\n"
    assert logic_bench.parse_yosys(text) == 0


def test_yosys_counts_both_tools():
    text = ("rtl/munsspll_logic.sv:12:3: warning: implicit conversion truncates\n"
            "rtl/munsspll_logic.sv:40:9: error: unknown identifier\n"
            "Warning: multiple conflicting drivers for munsspll_logic.band\n"
            "ERROR: Found 1 problems in 'check -assert'.\n")
    assert logic_bench.parse_yosys(text) == 4


# ==============================================================================
# Reset test
# ==============================================================================
def test_reset_known():
    assert logic_bench.parse_reset("unknown band[0] in reset\nreset_unknowns = 4\n") == 4


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 0\nreset_unknowns = 0\n"])
def test_reset_garbled(text):
    with pytest.raises(ValueError):
        logic_bench.parse_reset(text)


# ==============================================================================
# Parameter variants
# ==============================================================================
def test_variant_replaces(tmp_path):
    source = tmp_path / "a.params"
    source.write_text("# fll_dead_zone = 1\ntemp_c = 27\nfll_dead_zone        = 250e-12\n")
    target = tmp_path / "b.params"
    logic_bench.write_variant(source, {"fll_dead_zone": "450e-12"}, target)
    lines = target.read_text().splitlines()
    assert lines[0] == "# fll_dead_zone = 1"
    assert lines[1] == "temp_c = 27"
    assert lines[2].split("=")[1].strip() == "450e-12"


def test_variant_missing_name(tmp_path):
    source = tmp_path / "a.params"
    source.write_text("temp_c = 27\n")
    with pytest.raises(ValueError):
        logic_bench.write_variant(source, {"fll_dead_zone": "450e-12"}, tmp_path / "b.params")


# ==============================================================================
# Case list
# ==============================================================================
def test_cases_use_known_variants():
    names = [name for name, _, _ in logic_bench.CASES]
    assert len(names) == len(set(names))
    assert all(variant in logic_bench.VARIANTS for _, variant, _ in logic_bench.CASES)
    assert all(limit > 0 for _, _, limit in logic_bench.CASES)
